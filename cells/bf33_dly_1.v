// bf33_dly_1
// Specify delays are written by make verilog from lib/bf33_typ_3p3V_25C.lib at input slew 0.174 ns and load 0.0234 pF
`timescale 1ns/1ps
`celldefine
module bf33_dly_1 (A, Y);
  input A;
  output Y;

  buf (Y, A);

  specify
    (A => Y) = (2.092, 0.301);
  endspecify
endmodule
`endcelldefine
