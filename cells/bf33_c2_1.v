// bf33_c2_1
`timescale 1ns/1ps
`celldefine
module bf33_c2_1 (A, B, Y);
  input A;
  input B;
  output Y;
  reg state;

  // Y takes the inputs' level once they agree, and holds it while they differ
  initial state = 1'b0;
  always @(A or B)
    if (A == B) state = A;
  buf (Y, state);
endmodule
`endcelldefine
