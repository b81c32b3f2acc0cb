// bf33_mutex2_1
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
endmodule
`endcelldefine
