`timescale 1ns/1ps

module hublume_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp_out,
  output logic       sample,
  output logic       topsw,
  output logic       en,
  output logic [9:0] d,
  output logic       clkc,
  output logic [5:0] trim,
  output logic       cal,
  output logic [9:0] dout,
  output logic       dvalid,
  output logic       cal_done,
  output logic       sample_out
);

  typedef enum logic [1:0] {WAIT, SEARCH, CONVERT} phase_t;

  localparam logic [4:0] WAIT_LAST = 5'd31;
  localparam logic [9:0] MSB       = 10'b10_0000_0000;

  logic [1:0] reset_sync;
  logic       reset_n;

  phase_t     phase;
  logic [4:0] count;
  logic [9:0] sar;
  logic [9:0] trial;
  logic [9:0] decided;
  logic [5:0] hold;
  logic [3:0] cycle;
  logic [3:0] cycle_next;
  logic       strobe;
  logic       drive;
  logic       drive_late;
  logic       track_late;
  logic       dac_enable;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // successive approximation step
  assign cycle      = count[3:0];
  assign cycle_next = cycle + 4'd1;
  assign decided    = comp_out ? (sar & ~trial) : sar;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase      <= WAIT;
      count      <= '0;
      sar        <= '0;
      trial      <= '0;
      hold       <= '0;
      topsw      <= 1'b1;
      cal        <= 1'b1;
      cal_done   <= 1'b0;
      strobe     <= 1'b0;
      drive      <= 1'b1;
      dac_enable <= 1'b0;
      sample_out <= 1'b0;
      dout       <= '0;
      dvalid     <= 1'b0;
    end else begin
      dvalid <= 1'b0;

      case (phase)
        WAIT: begin
          count <= count + 5'd1;
          if (count == WAIT_LAST) begin
            phase  <= SEARCH;
            topsw  <= 1'b0;
            sar    <= MSB;
            trial  <= MSB;
            strobe <= 1'b1;
          end
        end

        // trim search in sar[9:4]
        // The sixth decision is taken from comp_out straight into hold, because sar has not
        // registered it yet.
        SEARCH: begin
          if (trial[4]) begin
            hold     <= {sar[9:5], ~comp_out};
            cal      <= 1'b0;
            cal_done <= 1'b1;
            strobe   <= 1'b0;
            sar      <= '0;
            trial    <= '0;
            count    <= 5'd15;
            phase    <= CONVERT;
          end else begin
            sar   <= decided | (trial >> 1);
            trial <= trial >> 1;
          end
        end

        CONVERT: begin
          count <= {1'b0, cycle_next};
          case (cycle_next)
            4'd0: begin
              topsw      <= 1'b1;
              sample_out <= 1'b1;
              drive      <= 1'b0;
              dac_enable <= 1'b1;
              sar        <= '0;
            end
            4'd4: topsw <= 1'b0;
            4'd5: begin
              sample_out <= 1'b0;
              drive      <= 1'b1;
              strobe     <= 1'b1;
              sar        <= MSB;
              trial      <= MSB;
            end
            4'd15: begin
              dout   <= {sar[9:1], ~comp_out};
              dvalid <= 1'b1;
              strobe <= 1'b0;
            end
            default: if (cycle_next > 4'd5) begin
              sar   <= decided | (trial >> 1);
              trial <= trial >> 1;
            end
          endcase
        end

        default: phase <= WAIT;
      endcase
    end
  end

  // falling-edge halves of sample and en
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      track_late <= 1'b0;
      drive_late <= 1'b1;
    end else begin
      track_late <= (phase == CONVERT) && (cycle == 4'd15 || cycle <= 4'd3);
      drive_late <= (phase != CONVERT) || (cycle >= 4'd4 && cycle <= 4'd14);
    end
  end

  // Each term pair below never changes in the same half cycle, so the gates cannot glitch.
  assign sample = sample_out & track_late;
  assign en     = drive & drive_late;
  assign clkc   = strobe & ~clk;

  // d is held at 0 through the trim search, and its gate opens a cycle after sar was cleared.
  assign d    = dac_enable ? sar : '0;
  assign trim = cal ? sar[9:4] : hold;

endmodule
