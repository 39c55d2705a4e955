  localparam real HALF_PERIOD = 500.0;
  localparam real VREF        = 0.8;
  localparam real LSB         = VREF / 1024.0;
  localparam int  BUDGET      = 64;

  // rising edges after rst_n is released
  localparam int TOPSW_OPEN_EDGE   = 34;
  localparam int CAL_DONE_EDGE     = 40;
  localparam int FIRST_FRAME_EDGE  = 41;
  localparam int FIRST_DVALID_EDGE = 56;

  // controller outputs
  logic       clk = 1'b0;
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

  always #(HALF_PERIOD) clk = ~clk;

  function automatic int ideal_code(input real volts);
    real steps = $floor(volts / LSB);
    if (steps < 0.0)    return 0;
    if (steps > 1023.0) return 1023;
    return int'(steps);
  endfunction

  real pixels[$];
  real sampled[$];
