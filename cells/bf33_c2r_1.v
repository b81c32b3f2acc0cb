// bf33_c2r_1
// Specify delays are written by make verilog from lib/bf33_typ_3p3V_25C.lib at input slew 0.174 ns and load 0.0234 pF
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

  specify
    (A => Y) = (0.377, 0.303);
    (B => Y) = (0.351, 0.287);
    (R => Y) = (0.288, 0.146);
  endspecify
endmodule
`endcelldefine
