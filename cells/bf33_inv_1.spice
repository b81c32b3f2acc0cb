* bf33_inv_1 schematic
.subckt bf33_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP Y A VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
.ends bf33_inv_1
