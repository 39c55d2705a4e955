`timescale 1ns/1ps

module logic_reset_tb;

  `include "ctrl_bench.svh"

  logic rst_n;
  logic comp_out = 1'b0;

  hublume_ctrl dut (.*);

  // comparator stand-in with a fixed decision pattern
  always @(posedge clkc) comp_out <= #100 ~comp_out;

  string names[11] = '{"sample", "topsw", "en", "d", "clkc", "trim", "cal", "dout", "dvalid",
                       "cal_done", "sample_out"};
  bit    unknown[11];
  int    failures = 0;

  function automatic bit any_unknown(input logic [9:0] value);
    return ^value === 1'bx;
  endfunction

  task automatic look(input string when);
    bit now[11];
    now = '{any_unknown(sample), any_unknown(topsw), any_unknown(en), any_unknown(d),
            any_unknown(clkc), any_unknown(trim), any_unknown(cal), any_unknown(dout),
            any_unknown(dvalid), any_unknown(cal_done), any_unknown(sample_out)};
    foreach (now[i])
      if (now[i] && !unknown[i]) begin
        unknown[i] = 1'b1;
        failures++;
        $display("FAIL at %t: %s unknown %s", $realtime, names[i], when);
      end
  endtask

  int count;

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // power-up: registers and rst_n start unknown, and the reset arrives before any clock
    #10 rst_n = 1'b0;
    #1 look("with rst_n asserted before any clock");
    repeat (3) begin
      @(posedge clk) #1 look("in reset after a rising edge");
      @(negedge clk) #1 look("in reset after a falling edge");
    end

    // release between edges, then two frames past the first code
    #230 rst_n = 1'b1;
    repeat (90) begin
      @(posedge clk) #1 look("after release, rising edge");
      @(negedge clk) #1 look("after release, falling edge");
    end

    // reset again mid-frame, asynchronously
    #310 rst_n = 1'b0;
    #1 look("right after an asynchronous reset");
    repeat (2) @(posedge clk) #1 look("in the second reset");

    count = 0;
    foreach (unknown[i]) count += unknown[i];
    $display("unknown_outputs = %0d", count);
    $display("reset_failures = %0d", failures);
    $finish;
  end

endmodule
