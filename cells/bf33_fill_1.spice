* bf33_fill_1 schematic
* A fill only carries the rails, wells, pSD and ThickGateOx across a gap in a row, so the cell holds no device.
.subckt bf33_fill_1 VDD VSS
.ends bf33_fill_1
