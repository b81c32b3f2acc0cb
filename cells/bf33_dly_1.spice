* bf33_dly_1 schematic
* The slow node X falls through one long NMOS gate, drawn as three series segments of 3.0 um
* that share their gate and fold across the n band. MC is a gate capacitor on X.
* The output pull-down takes the fast inverse B, so Y floats low while X falls and no crowbar
* current flows through the output stage on the slow edge.
.subckt bf33_dly_1 A Y VDD VSS
XMPX X A VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
XMNX1 X A n1 VSS sg13_hv_nmos w=0.3u l=3.0u ng=1 m=1
XMNX2 n1 A n2 VSS sg13_hv_nmos w=0.3u l=3.0u ng=1 m=1
XMNX3 n2 A VSS VSS sg13_hv_nmos w=0.3u l=3.0u ng=1 m=1
XMC VSS X VSS VSS sg13_hv_nmos w=0.8u l=1.0u ng=1 m=1
XMPB B A VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
XMNB B A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMPY Y X VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
XMNY Y B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends bf33_dly_1
