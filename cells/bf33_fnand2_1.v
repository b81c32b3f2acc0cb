// bf33_fnand2_1
// Specify delays are written by make verilog from lib/bf33_typ_3p3V_25C.lib at input slew 0.174 ns and load 0.0234 pF
`timescale 1ns/1ps
`celldefine
module bf33_fnand2_1 (A, B, C, Y);
  input A;
  input B;
  input C;
  output Y;
  wire nand_out;

  // Y floats while A and B are high and C holds the footer off
  nand (nand_out, A, B);
  bufif0 (Y, nand_out, A & B & !C);

  specify
    (A => Y) = (0.171, 0.168, 0.079, 0.150, 0.079, 0.168);
    (B => Y) = (0.180, 0.163, 0.079, 0.149, 0.079, 0.163);
    (C => Y) = (0.155, 0.155, 0.090, 0.155, 0.090, 0.155);
  endspecify
endmodule
`endcelldefine
