// bf33_mutex2_1
// Specify delays are written by make verilog from lib/bf33_typ_3p3V_25C.lib at input slew 0.174 ns and load 0.0234 pF
`timescale 1ns/1ps
`celldefine
module bf33_mutex2_1 (R1, R2, G1, G2);
  input R1;
  input R2;
  output G1;
  output G2;
  reg grant1;
  reg grant2;

  // A grant falls with its request, and a waiting request is granted once the other side's grant has fallen.
  // Requests that rise together are granted to R1 here; the cell may grant either.
  initial begin
    grant1 = 1'b0;
    grant2 = 1'b0;
  end
  always @(R1 or R2) begin
    if (!R1) grant1 = 1'b0;
    if (!R2) grant2 = 1'b0;
    if (R1 && !grant2) grant1 = 1'b1;
    if (R2 && !grant1) grant2 = 1'b1;
  end
  buf (G1, grant1);
  buf (G2, grant2);

  specify
    (R1 => G1) = (0.435, 0.411);
    (R2 => G1) = (0.657, 0.657);
    (R1 => G2) = (0.657, 0.657);
    (R2 => G2) = (0.437, 0.413);
  endspecify
endmodule
`endcelldefine
