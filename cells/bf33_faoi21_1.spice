* bf33_faoi21_1 schematic
* The footer XMNC sits next to the output, as in bf33_fnand2_1. The pull-down is widened 1.5 times
* over a plain AOI21 of bf33_inv_1's sizes, as the gate-freezing paper widens its F-Gate (section VI).
.subckt bf33_faoi21_1 A1 A2 B C Y VDD VSS
XMNC Y C n1 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
XMNA1 n1 A1 n2 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
XMNA2 n2 A2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
XMNB n1 B VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
XMPA1 p1 A1 VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
XMPA2 p1 A2 VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
XMPB Y B p1 VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
.ends bf33_faoi21_1
