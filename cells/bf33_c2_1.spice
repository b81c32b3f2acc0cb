* bf33_c2_1 schematic
.subckt bf33_c2_1 A B Y VDD VSS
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
XMPO Y X VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
.ends bf33_c2_1
