`timescale 1ns/1ps

module ctrl_tb;

  `include "ctrl_bench.svh"

  localparam real RESOLVE = 100.0;

  logic rst_n    = 1'b0;
  logic comp_out = 1'b0;

  hublume_ctrl dut (.*);

  int failures        = 0;
  int unknown_outputs = 0;

  function automatic void fail(input string what);
    failures++;
    if (failures <= 40) $display("FAIL at %t: %s", $realtime, what);
  endfunction

  // comparator and top plate model
  // VX - VCM is the bottom-plate voltage now less the one at the moment topsw opened, which is
  // DAC - VIN in a frame (DAC = d * VREF / 1024 while en is high) and 0 in the trim search.
  // trip(code, cal) = vos - step * (code - 31.5) + (cal ? step / 2 : 0)
  // comp_out is 1 when VX - VCM exceeds the trip, settles RESOLVE after clkc rises and holds
  // through precharge.
  real vos    = 0.0;
  real step   = 1.0e-3;
  real vin    = 0.0;
  real bottom = 0.0;
  real bottom_at_open = 0.0;
  real residue = 0.0;

  function automatic real trip(input int code, input bit cal_unit);
    return vos - step * (code - 31.5) + (cal_unit ? step / 2.0 : 0.0);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  always @(sample, en, d, vin, topsw) begin
    if (sample === 1'b1)  bottom = vin;
    else if (en === 1'b1) bottom = d * LSB;
    if (topsw !== 1'b0) bottom_at_open = bottom;
    residue = bottom - bottom_at_open;
  end

  always @(posedge clkc) comp_out <= #(RESOLVE) (residue > trip(trim, cal));

  // expected results
  function automatic int right_code();
    int best = 0;
    for (int code = 1; code < 64; code++)
      if (magnitude(trip(code, 1'b0)) < magnitude(trip(best, 1'b0))) best = code;
    return best;
  endfunction

  // pixels, changed by the column as soon as sample_out falls
  always @(negedge sample_out)
    if (rst_n === 1'b1 && pixels.size() > 0) vin = pixels.pop_front();

  always @(negedge sample)
    if (rst_n === 1'b1) sampled.push_back(vin);

  // unknown outputs, from the first clock with rst_n low
  bit armed = 1'b0;

  initial begin
    @(posedge clk);
    armed = 1'b1;
  end

  // Icarus misreads $isunknown of a concatenation inside an if, so the outputs are gathered first.
  logic [33:0] outputs;
  assign outputs = {sample, topsw, en, d, clkc, trim, cal, dout, dvalid, cal_done, sample_out};

  always @(clk) begin
    #1;
    if (armed && $isunknown(outputs)) begin
      unknown_outputs++;
      fail($sformatf("unknown output: %b", outputs));
    end
  end

  // break-before-make and gating
  realtime sample_fall = -1.0e9;
  realtime en_fall     = -1.0e9;

  always @(negedge sample) sample_fall = $realtime;
  always @(negedge en)     en_fall     = $realtime;

  always @(posedge en)
    if (armed && rst_n === 1'b1 && $realtime - sample_fall != HALF_PERIOD)
      fail($sformatf("en rose %0.1f ns after sample fell", $realtime - sample_fall));

  always @(posedge sample)
    if (armed && rst_n === 1'b1 && $realtime - en_fall != HALF_PERIOD)
      fail($sformatf("sample rose %0.1f ns after en fell", $realtime - en_fall));

  // The level checks below wait 10 ps so that outputs updated by one edge are compared together.
  always @(sample, en) begin
    #0.01;
    if (armed && sample === 1'b1 && en === 1'b1) fail("sample and en both high");
  end

  always @(sample, sample_out) begin
    #0.01;
    if (armed && sample === 1'b1 && sample_out !== 1'b1) fail("sample high while sample_out low");
  end

  always @(negedge sample_out)
    if (armed && rst_n === 1'b1 && !(sample === 1'b0 && sample_fall < $realtime))
      fail("sample_out fell before sample");

  always @(clk, clkc) begin
    #0.01;
    if (armed && clkc === 1'b1 && clk !== 1'b0) fail("clkc high while clk high");
  end

  always @(dout) begin
    #0.01;
    if (armed && rst_n === 1'b1 && dvalid !== 1'b1) fail("dout changed without dvalid");
  end

  // sequence checks after each edge
  task automatic expect_outputs(input string where, input bit exp_sample, input bit exp_topsw,
                                input bit exp_en, input bit exp_clkc, input bit exp_cal,
                                input bit exp_cal_done, input bit exp_sample_out,
                                input bit exp_dvalid);
    if ({sample, topsw, en, clkc, cal, cal_done, sample_out, dvalid} !==
        {exp_sample, exp_topsw, exp_en, exp_clkc, exp_cal, exp_cal_done, exp_sample_out, exp_dvalid})
      fail($sformatf("%s: sample topsw en clkc cal cal_done sample_out dvalid = %b%b%b%b%b%b%b%b, expected %b%b%b%b%b%b%b%b",
                     where, sample, topsw, en, clkc, cal, cal_done, sample_out, dvalid,
                     exp_sample, exp_topsw, exp_en, exp_clkc, exp_cal, exp_cal_done,
                     exp_sample_out, exp_dvalid));
  endtask

  task automatic expect_trial(input string where, input int bit_index);
    if (d[bit_index] !== 1'b1 || (d & ((10'd1 << bit_index) - 10'd1)) !== 10'd0)
      fail($sformatf("%s: d = %b has no trial at bit %0d", where, d, bit_index));
  endtask

  int scenario_count   = 0;
  int code_checks      = 0;
  int code_misses      = 0;
  int cal_done_clocks  = 0;
  int dvalid_clocks    = 0;

  task automatic scenario(input string label, input real offset, input real trim_step,
                          input real release_delay, input int extra_cycles);
    int     frames;
    int     last_edge;
    int     held;
    int     expected_trim;
    int     cal_done_edge = 0;
    int     dvalid_edge   = 0;
    int     cycle;
    int     expected;
    int     failures_before = failures;
    real    value;
    string  where;

    scenario_count++;
    vos   = offset;
    step  = trim_step;
    expected_trim = right_code();
    frames    = pixels.size();
    last_edge = FIRST_FRAME_EDGE + 16 * frames - 1 + extra_cycles;

    // reset, asserted 237 ns after a rising edge wherever the previous scenario stopped
    @(posedge clk);
    #237 rst_n = 1'b0;
    sampled.delete();
    vin = pixels.pop_front();
    @(posedge clk);
    #1 expect_outputs({label, ": reset"}, 0, 1, 1, 0, 1, 0, 0, 0);
    if (d !== 10'd0 || dout !== 10'd0) fail({label, ": d or dout not 0 in reset"});
    repeat (3) @(posedge clk);
    #(release_delay) rst_n = 1'b1;

    for (int n = 1; n <= last_edge; n++) begin
      @(posedge clk);
      #1;
      where = $sformatf("%s, edge %0d high", label, n);
      if (cal_done_edge == 0 && cal_done === 1'b1) cal_done_edge = n;
      if (dvalid_edge == 0 && dvalid === 1'b1) dvalid_edge = n;

      if (n < TOPSW_OPEN_EDGE) begin
        expect_outputs(where, 0, 1, 1, 0, 1, 0, 0, 0);
        if (d !== 10'd0) fail({where, ": d not 0"});
      end else if (n < CAL_DONE_EDGE) begin
        expect_outputs(where, 0, 0, 1, 0, 1, 0, 0, 0);
        if (d !== 10'd0) fail({where, ": d not 0 in the trim search"});
        if (trim[CAL_DONE_EDGE - 1 - n] !== 1'b1 ||
            (trim & ((6'd1 << (CAL_DONE_EDGE - 1 - n)) - 6'd1)) !== 6'd0)
          fail($sformatf("%s: trim = %b has no trial at bit %0d", where, trim, CAL_DONE_EDGE - 1 - n));
        if (n == TOPSW_OPEN_EDGE && trim !== 6'b100000) fail({where, ": first trial not 100000"});
      end else if (n == CAL_DONE_EDGE) begin
        expect_outputs(where, 0, 0, 1, 0, 0, 1, 0, 0);
        held = trim;
        if (held != expected_trim)
          fail($sformatf("%s: trim %0d, right code %0d", label, held, expected_trim));
        $display("%s: trim %0d (right code %0d), offset after trim %0.3f mV",
                 label, held, expected_trim, 1.0e3 * trip(held, 1'b0));
      end else begin
        cycle = (n - FIRST_FRAME_EDGE) % 16;
        expect_outputs(where, cycle <= 4, cycle <= 3, cycle >= 5, 0, 0, 1, cycle <= 4, cycle == 15);
        if (trim !== held[5:0]) fail({where, ": trim moved after calibration"});
        if (cycle >= 5 && cycle <= 14) expect_trial(where, 14 - cycle);
        if (cycle == 15 && sampled.size() > 0) begin
          value    = sampled.pop_front();
          expected = ideal_code(value);
          code_checks++;
          if (dout !== expected) begin
            code_misses++;
            fail($sformatf("%s: VIN %0.6f V read %0d, expected %0d", label, value, dout, expected));
          end else begin
            $display("%s: VIN %0.6f V read %0d", label, value, dout);
          end
        end
      end

      @(negedge clk);
      #1;
      where = $sformatf("%s, edge %0d low", label, n);
      if (n < TOPSW_OPEN_EDGE)
        expect_outputs(where, 0, 1, 1, 0, 1, 0, 0, 0);
      else if (n < CAL_DONE_EDGE)
        expect_outputs(where, 0, 0, 1, 1, 1, 0, 0, 0);
      else if (n == CAL_DONE_EDGE)
        expect_outputs(where, 0, 0, 0, 0, 0, 1, 0, 0);
      else begin
        cycle = (n - FIRST_FRAME_EDGE) % 16;
        expect_outputs(where, cycle <= 3, cycle <= 3, cycle >= 5 && cycle <= 14,
                       cycle >= 5 && cycle <= 14, 0, 1, cycle <= 4, cycle == 15);
        if (cycle >= 5 && cycle <= 14) expect_trial(where, 14 - cycle);
      end
    end

    if (cal_done_edge != CAL_DONE_EDGE)
      fail($sformatf("%s: cal_done at edge %0d, expected %0d", label, cal_done_edge, CAL_DONE_EDGE));
    if (dvalid_edge == 0 || dvalid_edge > BUDGET)
      fail($sformatf("%s: first dvalid at edge %0d, budget %0d", label, dvalid_edge, BUDGET));
    if (dvalid_edge != FIRST_DVALID_EDGE)
      fail($sformatf("%s: first dvalid at edge %0d, expected %0d", label, dvalid_edge, FIRST_DVALID_EDGE));
    if (sampled.size() != 0 && extra_cycles < 5)
      fail($sformatf("%s: %0d samples left unconverted", label, sampled.size()));
    cal_done_clocks = cal_done_edge;
    dvalid_clocks   = dvalid_edge;
    $display("%s: cal_done at edge %0d, first dvalid at edge %0d, %s", label, cal_done_edge,
             dvalid_edge, failures == failures_before ? "pass" : "FAIL");
  endtask

  int mid_codes[] = '{1, 255, 383, 640, 1022};

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // exact codes, with a trip of exactly 0 after calibration
    // The steps between 0 V and 0.8 V arrive as sample_out falls, so a plate still tracking
    // VIN at that moment would move a code.
    pixels = '{0.2, 0.4, 0.0, 0.8, 0.0, 0.05, 0.1, 0.123, 0.777};
    foreach (mid_codes[i]) pixels.push_back((mid_codes[i] + 0.5) * LSB);
    scenario("ideal trim 32", 0.5e-3, 1.0e-3, 100.0, 9);

    // right code odd, residual trip +0.25 mV, reset during tracking
    pixels = '{0.2, 0.4, 0.123};
    scenario("odd trim 35", 3.75e-3, 1.0e-3, 700.0, 2);

    // right code even, the LSB of the trim is decided on the load edge
    pixels = '{100.5 * LSB, 700.5 * LSB};
    scenario("even trim 34", 2.3e-3, 1.0e-3, 950.0, 0);

    pixels = '{511.5 * LSB};
    scenario("negative offset, trim 19", -10.2e-3, 0.8e-3, 300.0, 15);

    // offset just below and just above a step boundary
    pixels = '{300.25 * LSB};
    scenario("top of a step, trim 33", 1.999e-3, 1.0e-3, 500.0, 4);
    pixels = '{300.75 * LSB};
    scenario("bottom of a step, trim 34", 2.001e-3, 1.0e-3, 20.0, 11);

    // trim range ends
    pixels = '{0.8};
    scenario("offset above range, trim 63", 40.0e-3, 1.0e-3, 640.0, 0);
    pixels = '{0.0};
    scenario("offset below range, trim 0", -40.0e-3, 1.0e-3, 880.0, 0);

    $display("scenarios = %0d", scenario_count);
    $display("codes = %0d, misses = %0d", code_checks, code_misses);
    $display("cal_done_clocks = %0d", cal_done_clocks);
    $display("first_dvalid_clocks = %0d", dvalid_clocks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "controller bench failed");
    $finish;
  end

endmodule
