// bf33_faoi21_1
// Specify delays are written by make verilog from lib/bf33_typ_3p3V_25C.lib at input slew 0.174 ns and load 0.0234 pF
`timescale 1ns/1ps
`celldefine
module bf33_faoi21_1 (A1, A2, B, C, Y);
  input A1;
  input A2;
  input B;
  input C;
  output Y;
  wire aoi_out;

  // Y floats while A1 and A2, or B, are high and C holds the footer off
  assign aoi_out = !(A1 & A2 | B);
  bufif0 (Y, aoi_out, (A1 & A2 | B) & !C);

  specify
    (A1 => Y) = (0.322, 0.188, 0.106, 0.269, 0.106, 0.188);
    (A2 => Y) = (0.347, 0.183, 0.106, 0.269, 0.106, 0.183);
    (B => Y) = (0.343, 0.142, 0.093, 0.258, 0.093, 0.142);
    (C => Y) = (0.172, 0.172, 0.087, 0.172, 0.087, 0.172);
  endspecify
endmodule
`endcelldefine
