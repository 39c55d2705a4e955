`timescale 1ns/1ps

module hublume_core_model (
  input  real        vin, vref, vcm, vdda,
  input  logic       sample, topsw, en,
  input  logic [9:0] d,
  input  logic       clkc,
  input  logic [5:0] trim,
  input  logic       cal,
  output logic       out,
  output logic       rst_n
);

  localparam real BOLTZMANN = 1.380649e-23;

  // parameters, ideal by default; names and units as the parameter run prints them
  real weight_d0 = 1.0 / 1024.0;
  real weight_d1 = 2.0 / 1024.0;
  real weight_d2 = 4.0 / 1024.0;
  real weight_d3 = 8.0 / 1024.0;
  real weight_d4 = 16.0 / 1024.0;
  real weight_d5 = 32.0 / 1024.0;
  real weight_d6 = 64.0 / 1024.0;
  real weight_d7 = 128.0 / 1024.0;
  real weight_d8 = 256.0 / 1024.0;
  real weight_d9 = 512.0 / 1024.0;
  real weight_total       = 1.0;
  real tau_ns             = 1.0;
  real top_capacitance_pf = 6.5;
  real temperature_c      = 27.0;
  real offset_v           = 0.0;
  real trim_step_mv       = 1.0;
  real cal_shift_mv       = 0.5;
  real noise_uv_rms       = 0.0;
  real ktc_on             = 0.0;
  real resolve_ns         = 100.0;
  real por_trip_v         = 0.9;

  int noise_on = 0;
  int seed     = 1;

  // state
  real     track        = 0.0;
  real     vin_held     = 0.0;
  real     dac          = 0.0;
  real     dac_at_open  = 0.0;
  real     ktc          = 0.0;
  real     vx_minus_vcm = 0.0;
  realtime last_update  = 0.0;
  logic    sample_before = 1'b0;
  logic    topsw_before  = 1'b1;

  // one draw of a unit Gaussian, from the model's own seed
  function real gaussian();
    gaussian = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // parameter file
  task automatic load(input string path);
    int    handle;
    int    line_number = 0;
    string line;
    string name;
    real   value;

    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "hublume_core_model: cannot open parameter file %s", path);
    while (!$feof(handle)) begin
      line = "";
      if ($fgets(line, handle) == 0) break;
      line_number++;
      if (line.len() == 0 || line == "\n" || line.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%s = %f", name, value) != 2)
        $fatal(1, "%s, line %0d: not a 'name = number' line: %s", path, line_number, line);
      // Icarus mishandles a case on a string, so the names are compared one by one
      if (name == "weight_d0") weight_d0 = value;
      else if (name == "weight_d1") weight_d1 = value;
      else if (name == "weight_d2") weight_d2 = value;
      else if (name == "weight_d3") weight_d3 = value;
      else if (name == "weight_d4") weight_d4 = value;
      else if (name == "weight_d5") weight_d5 = value;
      else if (name == "weight_d6") weight_d6 = value;
      else if (name == "weight_d7") weight_d7 = value;
      else if (name == "weight_d8") weight_d8 = value;
      else if (name == "weight_d9") weight_d9 = value;
      else if (name == "weight_total") weight_total = value;
      else if (name == "tau_ns") tau_ns = value;
      else if (name == "top_capacitance_pf") top_capacitance_pf = value;
      else if (name == "temperature_c") temperature_c = value;
      else if (name == "offset_v") offset_v = value;
      else if (name == "trim_step_mv") trim_step_mv = value;
      else if (name == "cal_shift_mv") cal_shift_mv = value;
      else if (name == "noise_uv_rms") noise_uv_rms = value;
      else if (name == "ktc_on") ktc_on = value;
      else if (name == "resolve_ns") resolve_ns = value;
      else if (name == "por_trip_v") por_trip_v = value;
      else $fatal(1, "%s, line %0d: unknown parameter %s", path, line_number, name);
    end
    $fclose(handle);
  endtask

  initial begin
    string path;
    if ($value$plusargs("params=%s", path)) load(path);
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("noise=%d", noise_on));
    if (noise_on != 0) ktc_on = 1.0;
  end

  // dac: bottom plates at d * vref while en is high, tracking vin while sample is high, floating
  // otherwise
  function real driven();
    driven = vref * ((d[0] ? weight_d0 : 0.0) + (d[1] ? weight_d1 : 0.0) + (d[2] ? weight_d2 : 0.0)
                   + (d[3] ? weight_d3 : 0.0) + (d[4] ? weight_d4 : 0.0) + (d[5] ? weight_d5 : 0.0)
                   + (d[6] ? weight_d6 : 0.0) + (d[7] ? weight_d7 : 0.0) + (d[8] ? weight_d8 : 0.0)
                   + (d[9] ? weight_d9 : 0.0));
  endfunction

  function real ktc_draw();
    if (noise_on == 0 || ktc_on == 0.0) ktc_draw = 0.0;
    else ktc_draw = gaussian() * $sqrt(BOLTZMANN * (temperature_c + 273.15) / (top_capacitance_pf * 1.0e-12));
  endfunction

  // The plates settle toward the vin of the interval just ended, so vin is best held constant
  // between events, as a bench's steps are.
  real elapsed;

  task update();
    elapsed = $realtime - last_update;
    if (sample_before === 1'b1 && elapsed > 0.0)
      track = vin_held + (track - vin_held) * $exp(-elapsed / tau_ns);
    if (sample === 1'b1 && sample_before !== 1'b1)
      track = dac / weight_total;
    last_update = $realtime;
    vin_held = vin;
    sample_before = sample;

    if (en === 1'b1)          dac = driven();
    else if (sample === 1'b1) dac = weight_total * track;

    // top plate: charge held from the opening of the top switch, kT/C_T added there
    if (topsw === 1'b0 && topsw_before !== 1'b0) begin
      dac_at_open = dac;
      ktc = ktc_draw();
    end
    topsw_before = topsw;
    vx_minus_vcm = (topsw === 1'b0) ? dac - dac_at_open + ktc : 0.0;
  endtask

  always @(vin, vref, sample, topsw, en, d) update();

  // comparator: decides on the rising clock, the nor latch holds out until the next decision
  function real trim_v(input logic [5:0] code, input logic cal_unit);
    trim_v = 1.0e-3 * (trim_step_mv * (real'(code) - 32.0) - (cal_unit ? cal_shift_mv : 0.0));
  endfunction

  real draw;
  logic decision;

  initial out = 1'b0;

  always @(posedge clkc) begin
    update();
    draw = (noise_on != 0) ? gaussian() * noise_uv_rms * 1.0e-6 : 0.0;
    decision = (vx_minus_vcm - offset_v + trim_v(trim, cal) + draw) > 0.0;
    out <= #(resolve_ns) decision;
  end

  // power-on reset
  assign rst_n = vdda > por_trip_v;

endmodule
