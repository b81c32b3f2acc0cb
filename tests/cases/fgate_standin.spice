* stand-ins for bf33_fnand2_1, bf33_nand2_1 and their bf33_inv_1 loads, with known delays
* Written for the tests of the fgate_delay bench, which run the bench's deck on them.
*
* Each gate drives vdd times one less the product of its input levels, each input first delayed
* by standin_late: a rising edge of A reaches the product fall_a ns late and a falling edge
* rise_a ns late, and B likewise. With the other inputs high, the output therefore crosses 50%
* of vdd exactly fall_a (or rise_a) ns after A does, for delays shorter than the time between the
* input's edges. The output is held at VSS before wake ns and from sleep ns on.

* A rising edge leaves the minimum of two delayed copies only once both have risen, and a
* falling edge as soon as either has fallen, so the minimum gives the longer time to a rise
* and the maximum the longer time to a fall.
.subckt standin_late IN OUT VSS fall=0.1 rise=0.1
bsend send VSS v = v(IN, VSS)
tfall send VSS byfall VSS z0=50 td={fall * 1n}
rfall byfall VSS 50
trise send VSS byrise VSS z0=50 td={rise * 1n}
rrise byrise VSS 50
bout OUT VSS v = fall >= rise ? min(v(byfall, VSS), v(byrise, VSS)) : max(v(byfall, VSS), v(byrise, VSS))
.ends standin_late

.subckt bf33_fnand2_1 A B C Y VDD VSS fall_a=0.1 rise_a=0.1 fall_b=0.1 rise_b=0.1 wake=0 sleep=100
xa A la VSS standin_late fall={fall_a} rise={rise_a}
xb B lb VSS standin_late fall={fall_b} rise={rise_b}
bon on VSS v = min(1, max(0, (time - wake * 1n) / 10p)) * min(1, max(0, (sleep * 1n - time) / 10p))
by Y VSS v = v(VDD, VSS) * v(on, VSS) * (1 - min(1, max(0, v(la, VSS) / v(VDD, VSS)))
+ * min(1, max(0, v(lb, VSS) / v(VDD, VSS))) * min(1, max(0, v(C, VSS) / v(VDD, VSS))))
ca A VSS 5f
cb B VSS 5f
cc C VSS 3f
.ends bf33_fnand2_1

.subckt bf33_nand2_1 A B Y VDD VSS fall_a=0.1 rise_a=0.1 fall_b=0.1 rise_b=0.1 wake=0 sleep=100
xa A la VSS standin_late fall={fall_a} rise={rise_a}
xb B lb VSS standin_late fall={fall_b} rise={rise_b}
bon on VSS v = min(1, max(0, (time - wake * 1n) / 10p)) * min(1, max(0, (sleep * 1n - time) / 10p))
by Y VSS v = v(VDD, VSS) * v(on, VSS) * (1 - min(1, max(0, v(la, VSS) / v(VDD, VSS)))
+ * min(1, max(0, v(lb, VSS) / v(VDD, VSS))))
ca A VSS 5f
cb B VSS 5f
.ends bf33_nand2_1

.subckt bf33_inv_1 A Y VDD VSS
ca A VSS 5f
ry Y VSS 1k
.ends bf33_inv_1
