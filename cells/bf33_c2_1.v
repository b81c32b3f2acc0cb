// bf33_c2_1
// Specify delays are written by make verilog from lib/bf33_typ_3p3V_25C.lib at input slew 0.174 ns and load 0.0234 pF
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

  specify
    (A => Y) = (0.257, 0.290);
    (B => Y) = (0.232, 0.274);
  endspecify
endmodule
`endcelldefine
