* bf33_fnand2_1 schematic
* The footer XMNC sits next to the output, so a floating-high output shares no charge with the stack
* The PMOS are 2.5 um wide, half a um over bf33_nand2_1's, because the pull-up also charges the
* footer's drain and, while C is high, the node below it
.subckt bf33_fnand2_1 A B C Y VDD VSS
XMNC Y C n1 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
XMNA n1 A n2 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
XMNB n2 B VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
XMPA Y A VDD VDD sg13_hv_pmos w=2.5u l=0.45u ng=1 m=1
XMPB Y B VDD VDD sg13_hv_pmos w=2.5u l=0.45u ng=1 m=1
.ends bf33_fnand2_1
