// bf33_tie_1
// Specify delays are written by make verilog from lib/bf33_typ_3p3V_25C.lib, which has no timing arcs for bf33_tie_1, so there is no specify block
`timescale 1ns/1ps
`celldefine
module bf33_tie_1 (HI, LO);
  output HI;
  output LO;

  buf (HI, 1'b1);
  buf (LO, 1'b0);
endmodule
`endcelldefine
