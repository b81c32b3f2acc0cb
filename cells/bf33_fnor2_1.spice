* bf33_fnor2_1 schematic
* The footer XMNC sits next to the output, as in bf33_fnand2_1, so a floating-high output shares no
* charge with the node below it. The pull-down is widened 1.5 times over a plain NOR2 of bf33_inv_1's
* sizes, as the gate-freezing paper widens its F-Gate (section VI).
.subckt bf33_fnor2_1 A B C Y VDD VSS
XMNC Y C n1 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
XMNA n1 A VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
XMNB n1 B VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
XMPA p1 A VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
XMPB Y B p1 VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
.ends bf33_fnor2_1
