// bf33_fnand2_1
// Specify delays are written by make verilog from lib/bf33_typ_3p3V_25C.lib, which has no timing arcs for bf33_fnand2_1, so there is no specify block
`timescale 1ns/1ps
`celldefine
module bf33_fnand2_1 (A, B, C, Y);
  input A;
  input B;
  input C;
  output Y;
  wire nand_out, drive;

  // Y floats while A and B are high and C holds the footer off
  nand (nand_out, A, B);
  or (drive, nand_out, C);
  bufif1 (Y, nand_out, drive);
endmodule
`endcelldefine
