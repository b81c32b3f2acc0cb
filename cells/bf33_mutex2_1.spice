* bf33_mutex2_1 schematic
* Seitz arbiter: a latch of two cross-coupled NAND gates (o1, o2) and a metastability filter on each side.
* f1 rises only once o1 lies a threshold below o2, through XMPF1 from o2, so neither grant shows the
* latch's middle level. Two inverters buffer each grant.
.subckt bf33_mutex2_1 R1 R2 G1 G2 VDD VSS
XMNL1 o1 o2 x1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMNR1 x1 R1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMPR1 o1 R1 VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
XMPL1 o1 o2 VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
XMNL2 o2 o1 x2 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMNR2 x2 R2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMPR2 o2 R2 VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
XMPL2 o2 o1 VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
XMPF1 f1 o1 o2 VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
XMNF1 f1 o1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMPF2 f2 o2 o1 VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
XMNF2 f2 o2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMNB1 h1 f1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMPB1 h1 f1 VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
XMNG1 G1 h1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMPG1 G1 h1 VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
XMNB2 h2 f2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMPB2 h2 f2 VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
XMNG2 G2 h2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMPG2 G2 h2 VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
.ends bf33_mutex2_1
