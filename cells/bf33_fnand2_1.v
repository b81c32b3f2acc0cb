// bf33_fnand2_1
`timescale 1ns/1ps
`celldefine
module bf33_fnand2_1 (A, B, C, Y);
  input A;
  input B;
  input C;
  output Y;

  // frozen: the pull-down is cut while C is low, so Y floats instead of falling
  bufif0 (Y, nand_out, A & B & !C);
  nand (nand_out, A, B);
endmodule
`endcelldefine
