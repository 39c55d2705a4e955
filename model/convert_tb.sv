`timescale 1ns/1ps

module convert_tb;

  localparam real HALF_PERIOD = 500.0;
  localparam int  FULL_CODE   = 1023;

  real vin  = 0.0;
  real vref = 0.8;
  real vcm  = 0.65;
  real vdda = 0.0;

  logic       clk = 1'b0;
  logic       out;
  logic       rst_n;
  logic       sample;
  logic       topsw;
  logic       en;
  logic [9:0] d;
  logic       clkc;
  logic [5:0] trim;
  logic       cal;
  logic [9:0] dout;
  logic       dvalid;
  logic       cal_done;
  logic       sample_out;

  hublume_core_model core (
    .vin, .vref, .vcm, .vdda, .sample, .topsw, .en, .d, .clkc, .trim, .cal, .out, .rst_n
  );

  hublume_ctrl ctrl (
    .clk, .rst_n, .comp_out(out), .sample, .topsw, .en, .d, .clkc, .trim, .cal, .dout, .dvalid,
    .cal_done, .sample_out
  );

  always #(HALF_PERIOD) clk = ~clk;

  string mode;
  string output_path;
  int    output_file;

  // one conversion of a dc level, set half a clock after the last dvalid, before the next frame's
  // sample phase
  task automatic convert_next(input real level, output int code);
    @(negedge clk);
    vin = level;
    @(posedge dvalid);
    #1 code = dout;
  endtask

  // transition levels: the lowest input that reads k or more, by bisection, for k = 1 to 1023;
  // the transfer of a sar is monotonic, so each search starts from the level below
  task automatic find_levels(input real resolution);
    real lsb = vref / 1024.0;
    real low;
    real high;
    real middle;
    real previous;
    int  code;

    previous = -4.0 * lsb;
    for (int k = 1; k <= FULL_CODE; k++) begin
      low = previous;
      high = previous + 2.0 * lsb;
      convert_next(high, code);
      while (code < k) begin
        low = high;
        high = high + 2.0 * lsb;
        if (high > vref + 8.0 * lsb) $fatal(1, "no input reads code %0d", k);
        convert_next(high, code);
      end
      while (high - low > resolution) begin
        middle = (low + high) / 2.0;
        convert_next(middle, code);
        if (code >= k) high = middle;
        else           low = middle;
      end
      $fdisplay(output_file, "%0d %.9e", k, (low + high) / 2.0);
      previous = low;
    end
  endtask

  // dc levels from a file, one a line, codes written in order
  task automatic convert_list(input string path);
    int  handle;
    int  count = 0;
    real level;
    int  code;

    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "cannot open input list %s", path);
    while ($fscanf(handle, "%f", level) == 1) begin
      convert_next(level, code);
      $fdisplay(output_file, "%.9e %0d", level, code);
      count++;
    end
    if (!$feof(handle)) $fatal(1, "%s: an input is not a number", path);
    $fclose(handle);
    if (count == 0) $fatal(1, "%s holds no input", path);
  endtask

  // a sine moved every 50 ns, so that the plates track it as they do a column; each dvalid
  // writes the code of the frame just converted
  real amplitude;
  real middle_level;
  real frequency_hz;
  int  samples;
  bit  sine_running = 1'b0;

  always begin
    wait (sine_running);
    #50 vin = middle_level + amplitude * $sin(2.0 * 3.14159265358979 * frequency_hz * $realtime * 1.0e-9);
  end

  task automatic record_sine();
    sine_running = 1'b1;
    for (int n = 0; n < samples; n++) begin
      @(posedge dvalid);
      #1 $fdisplay(output_file, "%0d", dout);
    end
  endtask

  initial begin
    real resolution;
    real supply = 1.2;
    string inputs;

    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode=levels|list|sine");
    if (!$value$plusargs("out=%s", output_path)) $fatal(1, "no +out=FILE");
    void'($value$plusargs("vref=%f", vref));
    void'($value$plusargs("vcm=%f", vcm));
    void'($value$plusargs("vdda=%f", supply));
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "cannot write %s", output_path);

    // power-up: the model's reset releases as vdda passes its trip
    #2000 vdda = supply;
    @(posedge cal_done);

    // Icarus mishandles a case on a string, so the modes are compared one by one
    if (mode == "levels") begin
      if (!$value$plusargs("resolution=%f", resolution)) resolution = 1.0e-7;
      find_levels(resolution);
    end else if (mode == "list") begin
      if (!$value$plusargs("inputs=%s", inputs)) $fatal(1, "no +inputs=FILE");
      convert_list(inputs);
    end else if (mode == "sine") begin
      if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude");
      if (!$value$plusargs("middle=%f", middle_level)) $fatal(1, "no +middle");
      if (!$value$plusargs("frequency=%f", frequency_hz)) $fatal(1, "no +frequency");
      if (!$value$plusargs("samples=%d", samples)) $fatal(1, "no +samples");
      record_sine();
    end else begin
      $fatal(1, "unknown mode %s", mode);
    end

    $fdisplay(output_file, "trim %0d", trim);
    $fclose(output_file);
    $finish;
  end

endmodule
