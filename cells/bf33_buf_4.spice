* bf33_buf_4 schematic
* The output stage is four bf33_inv_1 output stages, drawn as four fingers (ng=4, w is the total).
.subckt bf33_buf_4 A Y VDD VSS
XMNA X A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMPA X A VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
XMNY Y X VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=4 m=1
XMPY Y X VDD VDD sg13_hv_pmos w=8.0u l=0.45u ng=4 m=1
.ends bf33_buf_4
