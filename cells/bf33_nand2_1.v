// bf33_nand2_1
// Specify delays are written by make verilog from lib/bf33_typ_3p3V_25C.lib at input slew 0.174 ns and load 0.0234 pF
`timescale 1ns/1ps
`celldefine
module bf33_nand2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  nand (Y, A, B);

  specify
    (A => Y) = (0.175, 0.182);
    (B => Y) = (0.183, 0.174);
  endspecify
endmodule
`endcelldefine
