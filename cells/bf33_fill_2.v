// bf33_fill_2
// Specify delays are written by make verilog from lib/bf33_typ_3p3V_25C.lib, which has no timing arcs for bf33_fill_2, so there is no specify block
`timescale 1ns/1ps
`celldefine
module bf33_fill_2 ();
endmodule
`endcelldefine
