// bf33_tap_1
`timescale 1ns/1ps
`celldefine
module bf33_tap_1 ();
endmodule
`endcelldefine
