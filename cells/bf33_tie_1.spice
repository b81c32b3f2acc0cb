* bf33_tie_1 schematic
* Each gate is driven by the other device's drain and never by a rail, so a spike on a rail reaches
* no gate oxide except through a channel. The only DC solution is HI = VDD and LO = VSS, and both
* devices then sit with no voltage across their channels.
.subckt bf33_tie_1 HI LO VDD VSS
XMP HI LO VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
XMN LO HI VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ends bf33_tie_1
