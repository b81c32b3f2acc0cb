* stand-ins for bf33_mutex2_1 and its bf33_inv_1 loads, with known grants
* Written for the tests of the mutex_race bench, which run the bench's deck on them.
*
* The grant to the first request rises linearly over edge ns, starting delay_a (R1 first) or
* delay_b (R2 first) ns after the later request crosses 50% of vdd at a skew of 1 ps, and
* tau ns earlier for each factor e of skew. It ends at top times vdd. The other grant carries
* a flat-topped pulse of runt_a or runt_b times vdd around that start and ends at rest times
* vdd. Below a skew of swap_below ps the later request wins instead. Both grants fall as soon
* as either request falls below 50%, or as it falls from 95% to 90% once it has been high for
* 2.3 ns: the skew is worked out from ramps that rise, so it shrinks while the requests fall, and
* the grant must not change hands then. The slowest request of the bench has an integral of 1.9
* at 95% of its rise and of 2.9 when the requests fall at 6 ns, so 2.3 tells a fall from a rise
* at every slew. A grant that dropped in one step stopped a run with KLU on a time step too small,
* so it falls over that 5% of the request's fall. With held=1, G1 sits at vdd throughout.
.subckt bf33_mutex2_1 R1 R2 G1 G2 VDD VSS delay_a=0.6 delay_b=0.6 tau=0.05 edge=0.1 runt_a=0.01 runt_b=0.01 top=1 rest=0 swap_below=0 held=0

* integral of each request's level, 1 V for each ns at vdd
b1 VSS i1 i = 1m * min(1, max(0, v(R1, VSS) / v(VDD, VSS)))
c1 i1 VSS 1p
r1 i1 VSS 1e15
b2 VSS i2 i = 1m * min(1, max(0, v(R2, VSS) / v(VDD, VSS)))
c2 i2 VSS 1p
r2 i2 VSS 1e15

* time since each request crossed 50% of vdd, in ns
* While a straight ramp from 0 rises, its integral i and its level u give 2 i (u - 0.5) / u^2.
bu1 u1 VSS v = min(1, max(0.1, v(R1, VSS) / v(VDD, VSS)))
bu2 u2 VSS v = min(1, max(0.1, v(R2, VSS) / v(VDD, VSS)))
bt1 t1 VSS v = 2 * v(i1, VSS) * (v(u1, VSS) - 0.5) / v(u1, VSS)^2
bt2 t2 VSS v = 2 * v(i2, VSS) * (v(u2, VSS) - 0.5) / v(u2, VSS)^2

* skew in ps, time since the later request, 1 when R1 came first, 1 when G1 wins
bskew skew VSS v = 1000 * abs(v(t1, VSS) - v(t2, VSS))
blater later VSS v = min(v(t1, VSS), v(t2, VSS))
bfirst first VSS v = v(t1, VSS) > v(t2, VSS) ? 1 : 0
bwin win VSS v = v(skew, VSS) < swap_below ? 1 - v(first, VSS) : v(first, VSS)

* start of the grant, the grant's ramp to top, and the pulse or rest level on the other grant
bstart start VSS v = (v(first, VSS) > 0.5 ? delay_a : delay_b) + tau * ln(1 / max(v(skew, VSS), 1e-3))
bramp ramp VSS v = min(1, max(0, (v(later, VSS) - v(start, VSS)) / edge))
bsize size VSS v = v(first, VSS) > 0.5 ? runt_a : runt_b
bpulse pulse VSS v = v(size, VSS) * min(1, max(0, (0.15 - abs(v(later, VSS) - v(start, VSS))) / 0.05))
bboth both VSS v = (v(R1, VSS) > 0.5 * v(VDD, VSS)) * (v(R2, VSS) > 0.5 * v(VDD, VSS))
+ * (1 - (v(i1, VSS) > 2.3) * min(1, max(0, (0.95 - v(u1, VSS)) / 0.05)))
+ * (1 - (v(i2, VSS) > 2.3) * min(1, max(0, (0.95 - v(u2, VSS)) / 0.05)))
bgiven given VSS v = top * v(ramp, VSS)
brefused refused VSS v = max(v(pulse, VSS), rest * v(ramp, VSS))

* outputs
bg1 G1 VSS v = v(VDD, VSS) * max(held, v(both, VSS) * (v(win, VSS) > 0.5 ? v(given, VSS) : v(refused, VSS)))
bg2 G2 VSS v = v(VDD, VSS) * v(both, VSS) * (v(win, VSS) > 0.5 ? v(refused, VSS) : v(given, VSS))
.ends bf33_mutex2_1

.subckt bf33_inv_1 A Y VDD VSS
ca A VSS 5f
ry Y VSS 1k
.ends bf33_inv_1
