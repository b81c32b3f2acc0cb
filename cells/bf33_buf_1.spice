* bf33_buf_1 schematic
* The first stage is half the size of the bf33_inv_1 output stage.
.subckt bf33_buf_1 A Y VDD VSS
XMNA X A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMPA X A VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1 m=1
XMNY Y X VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMPY Y X VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
.ends bf33_buf_1
