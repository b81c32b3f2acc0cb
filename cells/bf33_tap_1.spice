* bf33_tap_1 schematic
* The well and substrate ties are wires, so the cell holds no device.
.subckt bf33_tap_1 VDD VSS
.ends bf33_tap_1
