`timescale 1ns / 1ps

// The d_cosim shims for Icarus and Verilator pass at most 32 bits a port, so the 56 outputs
// are split into two 28-bit halves. Ports of one width class keep their order in Verilator.
// Give the adc_bridge one threshold (in_low equal to in_high), because the unknown state between
// two thresholds reaches Icarus as a second posedge on every clock edge.
//
// A d_cosim instance lists every port from its highest bit down:
//
//   | port           | bits  | signals                              |
//   |----------------|-------|--------------------------------------|
//   | din (input)    | 12    | clk                                  |
//   |                | 11    | en                                   |
//   |                | 10:3  | code[7:0]                            |
//   |                | 2     | mute                                 |
//   |                | 1     | recal                                |
//   |                | 0     | dec                                  |
//   | dout_high      | 27:0  | sel[44:17]                           |
//   | dout_low       | 27:11 | sel[16:0]                            |
//   |                | 10:4  | trim[6:0]                            |
//   |                | 3     | steer                                |
//   |                | 2     | swap                                 |
//   |                | 1     | cclk                                 |
//   |                | 0     | ready                                |
//
// so an instance reads [clk en code7 .. code0 mute recal dec]
// [sel44 .. sel0 trim6 .. trim0 steer swap cclk ready].
module duffel_ctrl_cosim (
  input  logic [12:0] din,
  output logic [27:0] dout_high,
  output logic [27:0] dout_low
);

  duffel_ctrl controller (
    .clk  (din[12]),
    .en   (din[11]),
    .code (din[10:3]),
    .mute (din[2]),
    .recal(din[1]),
    .dec  (din[0]),
    .sel  ({dout_high, dout_low[27:11]}),
    .trim (dout_low[10:4]),
    .steer(dout_low[3]),
    .swap (dout_low[2]),
    .cclk (dout_low[1]),
    .ready(dout_low[0])
  );

endmodule
