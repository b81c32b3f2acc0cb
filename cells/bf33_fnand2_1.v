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
    (A => Y) = (0.195, 0.165, 0.080, 0.169, 0.080, 0.165);
    (B => Y) = (0.207, 0.159, 0.079, 0.169, 0.079, 0.159);
    (C => Y) = (0.154, 0.154, 0.089, 0.154, 0.089, 0.154);
  endspecify
endmodule
`endcelldefine
