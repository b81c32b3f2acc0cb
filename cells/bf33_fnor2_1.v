// bf33_fnor2_1
// Specify delays are written by make verilog from lib/bf33_typ_3p3V_25C.lib at input slew 0.174 ns and load 0.0234 pF
`timescale 1ns/1ps
`celldefine
module bf33_fnor2_1 (A, B, C, Y);
  input A;
  input B;
  input C;
  output Y;
  wire nor_out;

  // Y floats while A or B is high and C holds the footer off
  nor (nor_out, A, B);
  bufif0 (Y, nor_out, (A | B) & !C);

  specify
    (A => Y) = (0.312, 0.142, 0.097, 0.257, 0.097, 0.142);
    (B => Y) = (0.316, 0.132, 0.092, 0.258, 0.092, 0.132);
    (C => Y) = (0.138, 0.138, 0.080, 0.138, 0.080, 0.138);
  endspecify
endmodule
`endcelldefine
