`timescale 1ns/1ps

module hublume_cosim (
  input  logic [2:0]   in,
  output logic [33:24] out_code,
  output logic [23:0]  out
);

  // ivlng carries at most 32 bits in one port, so the code goes out on a port of its own.
  // d_cosim lists the ports in declaration order and each port from its highest bit, so the
  // two ports read as one vector out[33:0].
  hublume_ctrl ctrl (
    .clk        (in[0]),
    .rst_n      (in[1]),
    .comp_out   (in[2]),
    .sample     (out[0]),
    .topsw      (out[1]),
    .en         (out[2]),
    .clkc       (out[3]),
    .cal        (out[4]),
    .cal_done   (out[5]),
    .dvalid     (out[6]),
    .sample_out (out[7]),
    .d          (out[17:8]),
    .trim       (out[23:18]),
    .dout       (out_code[33:24])
  );

endmodule
