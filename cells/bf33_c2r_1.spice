* bf33_c2r_1 schematic
* The C-element of bf33_c2_1 with its output inverter made a NOR of X and R, so R high forces Y low
* whatever A and B hold; while R is high X still follows A and B, so Y takes their level once R falls.
* The pull-up runs VDD, XMPO, p3, XMPR, Y, so that Y ends the p strip beside the n strip's Y and the
* X lines between the strips cross no terminal of Y.
.subckt bf33_c2r_1 A B R Y VDD VSS
XMNB2 n2 B VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMPB2 p2 B VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XMNA2 n2 A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMPA2 p2 A VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XMNY X Y n2 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMPY X Y p2 VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XMNA1 X A n1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMPA1 X A p1 VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
XMNB1 n1 B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMPB1 p1 B VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
XMNO Y X VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMNR Y R VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMPO p3 X VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
XMPR Y R p3 VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
.ends bf33_c2r_1
