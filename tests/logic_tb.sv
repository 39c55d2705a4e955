`timescale 1ns/1ps

module logic_tb;

  `include "ctrl_bench.svh"

  localparam real VCM   = 0.65;
  localparam real VDDA  = 1.2;
  localparam int  FRAME = 16;

  logic release_n = 1'b0;
  logic por_n;
  logic rst_n;
  logic comp_out;

  real vin  = 0.0;
  real vref = VREF;
  real vcm  = VCM;
  real vdda = VDDA;

  hublume_core_model core (
    .vin, .vref, .vcm, .vdda, .sample, .topsw, .en, .d, .clkc, .trim, .cal,
    .out(comp_out), .rst_n(por_n)
  );

  // the bench holds the controller in reset between cases on top of the model's power-on reset
  assign rst_n = por_n & release_n;

  hublume_ctrl dut (.*);

  int failures = 0;

  function automatic void fail(input string what);
    failures++;
    if (failures <= 60) $display("FAIL at %t: %s", $realtime, what);
  endfunction

  // trim law of the model
  // The comparator decides (VX - VCM - offset + trim_volts(code, cal)) > 0.
  function automatic real trim_volts(input int code, input bit cal_unit);
    return 1.0e-3 * (core.trim_step_mv * (code - 32) - (cal_unit ? core.cal_shift_mv : 0.0));
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // the trim code nearest to the offset, the lower one on a tie
  function automatic int right_trim(input real offset);
    int best = 0;
    for (int code = 1; code < 64; code++)
      if (magnitude(trim_volts(code, 1'b0) - offset) < magnitude(trim_volts(best, 1'b0) - offset))
        best = code;
    return best;
  endfunction

  // inputs, stepped as soon as sample_out falls
  always @(negedge sample_out)
    if (rst_n === 1'b1) begin
      sampled.push_back(vin);
      if (pixels.size() > 0) vin = pixels.pop_front();
    end

  int case_count  = 0;
  int code_checks = 0;
  int trim_checks = 0;

  // one power-up case: reset, calibration against offset, then the queued inputs
  task automatic run_case(input string label, input real offset, input int expected_trim,
                          input real release_delay);
    int      frames;
    int      last_edge;
    int      topsw_edge    = 0;
    int      cal_done_edge = 0;
    int      frame_edge    = 0;
    int      dvalid_edge   = 0;
    int      cycle;
    int      held;
    int      expected;
    int      failures_before = failures;
    logic    decision;
    logic    expected_lsb;
    real     residual;
    real     value;
    string   where;

    case_count++;
    core.offset_v = offset;

    @(posedge clk);
    #237 release_n = 1'b0;
    sampled.delete();
    vin = pixels.pop_front();
    frames    = pixels.size() + 1;
    last_edge = FIRST_FRAME_EDGE + FRAME * frames;
    repeat (3) @(posedge clk);
    if (por_n !== 1'b1) begin
      fork
        wait (por_n === 1'b1);
        #1.0e6;
      join_any
      disable fork;
      if (por_n !== 1'b1) begin
        fail({label, ": the model's rst_n stays low"});
        $display("failures = %0d", failures);
        $finish;
      end
      @(posedge clk);
    end
    #(release_delay) release_n = 1'b1;

    for (int n = 1; n <= last_edge; n++) begin
      @(posedge clk);
      decision     = comp_out;
      expected_lsb = ~comp_out;
      #1;
      where = $sformatf("%s, edge %0d", label, n);

      if (topsw_edge == 0 && topsw === 1'b0) topsw_edge = n;
      if (cal_done_edge == 0 && cal_done === 1'b1) cal_done_edge = n;
      if (frame_edge == 0 && sample_out === 1'b1) frame_edge = n;
      if (dvalid_edge == 0 && dvalid === 1'b1) dvalid_edge = n;

      if (n < CAL_DONE_EDGE) begin
        if ({cal_done, sample_out, dvalid} !== 3'b000)
          fail($sformatf("%s: cal_done sample_out dvalid = %b%b%b before calibration ends",
                         where, cal_done, sample_out, dvalid));
        if (cal !== 1'b1) fail({where, ": cal low during the wait or the search"});
      end else if (n == CAL_DONE_EDGE) begin
        held = trim;
        trim_checks++;
        if (held != expected_trim)
          fail($sformatf("%s: trim %0d, expected %0d", label, held, expected_trim));
        if (held != right_trim(offset))
          fail($sformatf("%s: trim %0d, nearest to the offset %0d", label, held, right_trim(offset)));
        residual = trim_volts(held, 1'b0) - offset;
        $display("%s: trim %0d (expected %0d), residual %0.4f mV", label, held, expected_trim,
                 1.0e3 * residual);
      end else begin
        cycle = (n - FIRST_FRAME_EDGE) % FRAME;
        if ({cal_done, cal} !== 2'b10) fail({where, ": cal_done or cal moved after calibration"});
        if (trim !== held[5:0]) fail({where, ": trim moved after calibration"});
        if (sample_out !== (cycle <= 4)) fail($sformatf("%s: sample_out %b in cycle %0d", where, sample_out, cycle));
        if (dvalid !== (cycle == 15)) fail($sformatf("%s: dvalid %b in cycle %0d", where, dvalid, cycle));
        if (cycle == 15) begin
          if (dout[0] !== expected_lsb)
            fail($sformatf("%s: dout[0] %b, not the inverse of the last decision %b", where, dout[0], decision));
          if (sampled.size() == 0) begin
            fail({where, ": dvalid with no input sampled"});
          end else begin
            value    = sampled.pop_front();
            // the trim residual adds to the comparator's trip
            expected = ideal_code(value - residual);
            code_checks++;
            if (dout !== expected)
              fail($sformatf("%s: VIN %0.6f V read %0d, expected %0d", label, value, dout, expected));
            else
              $display("%s: VIN %0.6f V read %0d", label, value, dout);
          end
        end
      end
    end

    if (topsw_edge != TOPSW_OPEN_EDGE)
      fail($sformatf("%s: topsw opened at edge %0d, expected %0d", label, topsw_edge, TOPSW_OPEN_EDGE));
    if (cal_done_edge != CAL_DONE_EDGE)
      fail($sformatf("%s: cal_done at edge %0d, expected %0d", label, cal_done_edge, CAL_DONE_EDGE));
    if (frame_edge != FIRST_FRAME_EDGE)
      fail($sformatf("%s: first sample_out at edge %0d, expected %0d", label, frame_edge, FIRST_FRAME_EDGE));
    if (dvalid_edge != FIRST_DVALID_EDGE)
      fail($sformatf("%s: first dvalid at edge %0d, expected %0d", label, dvalid_edge, FIRST_DVALID_EDGE));
    if (dvalid_edge == 0 || dvalid_edge > BUDGET)
      fail($sformatf("%s: first code at edge %0d, budget %0d", label, dvalid_edge, BUDGET));
    if (sampled.size() != 0 || pixels.size() != 0)
      fail($sformatf("%s: %0d inputs left unconverted", label, sampled.size() + pixels.size()));
    $display("%s: topsw open at edge %0d, cal_done %0d, first frame %0d, first dvalid %0d, %s", label,
             topsw_edge, cal_done_edge, frame_edge, dvalid_edge,
             failures == failures_before ? "pass" : "FAIL");
  endtask

  int  edge_codes[] = '{0, 1, 2, 255, 256, 257, 510, 511, 512, 513, 767, 768, 1021, 1022, 1023};
  real step;
  real boundary;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    step = 1.0e-3 * core.trim_step_mv;

    // exact codes on the ideal model, odd and even last bits, both ends and beyond them
    // The pixel levels 0.2 V and 0.4 V sit exactly on the transitions to 256 and 512, where the
    // decision falls to rounding error, so they are read 0.01 LSB either side.
    pixels = '{0.2 + 0.01 * LSB, 0.4 + 0.01 * LSB, 0.2 - 0.01 * LSB, 0.4 - 0.01 * LSB,
               0.0, VREF, -0.05, VREF + 0.05};
    foreach (edge_codes[i]) pixels.push_back((edge_codes[i] + 0.5) * LSB);
    run_case("ideal model", core.offset_v, right_trim(core.offset_v), 100.0);

    // offsets near the middle of a step round to the nearer code, thanks to the CAL unit
    boundary = 0.5 * (trim_volts(40, 1'b0) + trim_volts(41, 1'b0));
    pixels = '{100.5 * LSB, 700.5 * LSB};
    run_case("just below a step's middle, trim 40", boundary - 0.02 * step, 40, 700.0);
    pixels = '{300.5 * LSB};
    run_case("just above a step's middle, trim 41", boundary + 0.02 * step, 41, 950.0);

    // just inside the top of a step, where a truncating search would keep the code below
    pixels = '{511.5 * LSB};
    run_case("top of a step, trim 22", trim_volts(22, 1'b0) - 0.01 * step, 22, 300.0);
    pixels = '{512.5 * LSB};
    run_case("bottom of a step, trim 22", trim_volts(22, 1'b0) + 0.01 * step, 22, 500.0);

    // odd and even codes with the last bit decided either way
    pixels = '{0.123};
    run_case("odd trim 35", trim_volts(35, 1'b0) + 0.3 * step, 35, 20.0);
    pixels = '{0.777};
    run_case("even trim 34", trim_volts(34, 1'b0) - 0.3 * step, 34, 640.0);
    pixels = '{0.5};
    run_case("even trim 8", trim_volts(8, 1'b0) + 0.1 * step, 8, 880.0);

    // range ends
    pixels = '{VREF};
    run_case("offset above the range, trim 63", trim_volts(63, 1'b0) + 5.0 * step, 63, 420.0);
    pixels = '{0.0};
    run_case("offset below the range, trim 0", trim_volts(0, 1'b0) - 5.0 * step, 0, 160.0);

    $display("cases = %0d, trim checks = %0d, code checks = %0d", case_count, trim_checks, code_checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
