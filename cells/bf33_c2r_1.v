// bf33_c2r_1
`timescale 1ns/1ps
`celldefine
module bf33_c2r_1 (A, B, R, Y);
  input A;
  input B;
  input R;
  output Y;
  reg state;

  // R clears Y; otherwise Y takes the inputs' level once they agree, and holds it while they differ
  initial state = 1'b0;
  always @(A or B or R)
    if (R) state = 1'b0;
    else if (A == B) state = A;
  buf (Y, state);
endmodule
`endcelldefine
