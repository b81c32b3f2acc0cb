* bf33_nand2_1 schematic
* The plain NAND2 against which the F-Gate delay penalty is measured. Its pull-down is the F-NAND2's
* divided by about 1.5, the factor by which the gate-freezing paper widens the F-Gate (section VI).
.subckt bf33_nand2_1 A B Y VDD VSS
XMNA Y A n1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMNB n1 B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMPA Y A VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
XMPB Y B VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
.ends bf33_nand2_1
