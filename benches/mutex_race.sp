* bf33_mutex2_1 race between R1 and R2 at request skews of 1 to 20 ps
* KLU factors the one matrix of all 70 cases about three times faster than Sparse 1.3.
.option reltol=1e-4 vntol=1e-6 klu

* Both requests rise, the later one by late1 or late2, and fall together at 6 ns. The later request
* of the slowest slew crosses 50% at 3.11 ns, so a grant inside the 2 ns limit is full by 5.11 ns,
* before the sample at 5.9 ns.
.subckt race r1 r2 g1 g2 vdd vss ramp=31p late1=0 late2=0
v1 r1 vss pwl(0 0 {1n+late1} 0 {1n+late1+ramp} {vdd} 6n {vdd} {6n+ramp} 0)
v2 r2 vss pwl(0 0 {1n+late2} 0 {1n+late2+ramp} {vdd} 6n {vdd} {6n+ramp} 0)
xdut r1 r2 g1 g2 vdd vss bf33_mutex2_1
xload1 g1 y1 vdd vss bf33_inv_1
xload2 g2 y2 vdd vss bf33_inv_1
.ends

* R1 first (a) and R2 first (b) at each skew
.subckt skews vdd vss ramp=31p
xa1 r1a1 r2a1 g1a1 g2a1 vdd vss race ramp={ramp} late2=1p
xa2 r1a2 r2a2 g1a2 g2a2 vdd vss race ramp={ramp} late2=2p
xa3 r1a3 r2a3 g1a3 g2a3 vdd vss race ramp={ramp} late2=5p
xa4 r1a4 r2a4 g1a4 g2a4 vdd vss race ramp={ramp} late2=10p
xa5 r1a5 r2a5 g1a5 g2a5 vdd vss race ramp={ramp} late2=20p
xb1 r1b1 r2b1 g1b1 g2b1 vdd vss race ramp={ramp} late1=1p
xb2 r1b2 r2b2 g1b2 g2b2 vdd vss race ramp={ramp} late1=2p
xb3 r1b3 r2b3 g1b3 g2b3 vdd vss race ramp={ramp} late1=5p
xb4 r1b4 r2b4 g1b4 g2b4 vdd vss race ramp={ramp} late1=10p
xb5 r1b5 r2b5 g1b5 g2b5 vdd vss race ramp={ramp} late1=20p
.ends

* one set at each slew of the Liberty grid, from 20% to 80%
vvdd vdd 0 {vdd}
vvss vss 0 0
x1 vdd vss skews ramp={0.0186n/0.6}
x2 vdd vss skews ramp={0.0966n/0.6}
x3 vdd vss skews ramp={0.174n/0.6}
x4 vdd vss skews ramp={0.3294n/0.6}
x5 vdd vss skews ramp={0.6408n/0.6}
x6 vdd vss skews ramp={1.263n/0.6}
x7 vdd vss skews ramp={2.5074n/0.6}

.control
* keep only the requests, the grants and the supply
save v(vdd) v(vss)
foreach k 1 2 3 4 5 6 7
foreach o a b
foreach j 1 2 3 4 5
save v(x$k[0].r1$o$j) v(x$k[0].r2$o$j) v(x$k[0].g1$o$j) v(x$k[0].g2$o$j)
end
end
end
tran 10p 12n

* levels, and the instant at which each case must have decided
meas tran supply avg v(vdd)
let half = 0.5 * supply
let full = 0.9 * supply
let refused = 0.1 * supply
let sample = 5.9e-9
let runt = 0
let resolve = 0
let faults = 0

* Cases are named by order, slew and skew: a43 is R1 first at the fourth slew and the third skew.
* Every measure starts from a value that no waveform gives, so a failed measure is seen as a fault.
* $k[0] ends the name of the slew's variable before the dot of a probe, which $k alone would take in.
foreach k 1 2 3 4 5 6 7
foreach o a b
foreach j 1 2 3 4 5
let cross1_$o$k$j = -1
let cross2_$o$k$j = -1
let level1_$o$k$j = -1e9
let level2_$o$k$j = -1e9
let peak1_$o$k$j = -1
let peak2_$o$k$j = -1
let full_$o$k$j = -1
let away1 = abs(v(x$k[0].g1$o$j) - v(vss))
let away2 = abs(v(x$k[0].g2$o$j) - v(vss))
meas tran cross1_$o$k$j when v(x$k[0].r1$o$j)=$&half rise=1
meas tran cross2_$o$k$j when v(x$k[0].r2$o$j)=$&half rise=1
meas tran level1_$o$k$j find v(x$k[0].g1$o$j) at=$&sample
meas tran level2_$o$k$j find v(x$k[0].g2$o$j) at=$&sample
meas tran peak1_$o$k$j max away1
meas tran peak2_$o$k$j max away2

* the given grant is above 90% of vdd and the other below 10% before the requests fall
let given = 0
if level1_$o$k$j > full
if level2_$o$k$j < refused
let given = 1
meas tran full_$o$k$j when v(x$k[0].g1$o$j)=$&full rise=last to=$&sample
let runt_$o$k$j = 100 * peak2_$o$k$j / supply
end
end
if level2_$o$k$j > full
if level1_$o$k$j < refused
let given = 2
meas tran full_$o$k$j when v(x$k[0].g2$o$j)=$&full rise=last to=$&sample
let runt_$o$k$j = 100 * peak1_$o$k$j / supply
end
end
let given_$o$k$j = given

* from the later request's 50% point to 90% of vdd on the given grant
let later = cross1_$o$k$j
let leader = 1
if cross2_$o$k$j > later
let later = cross2_$o$k$j
else
let leader = 2
end
let resolve_$o$k$j = 1e9 * (full_$o$k$j - later)

* Refuse a failed measure, no single grant, or a grant to the later request at 10 or 20 ps. The extracted
* cell favours R1 by 2 to 5 ps at slow_3p0V_125C, so the order of the smaller skews is printed, not judged.
let skew = abs(cross1_$o$k$j - cross2_$o$k$j)
let fault = 0
let failed = 0
if cross1_$o$k$j < 0
let failed = 1
end
if cross2_$o$k$j < 0
let failed = 1
end
if level1_$o$k$j < -1e8
let failed = 1
end
if level2_$o$k$j < -1e8
let failed = 1
end
if peak1_$o$k$j < 0
let failed = 1
end
if peak2_$o$k$j < 0
let failed = 1
end
if given = 0
let fault = 1
echo mutex_race: case $o$k$j gives no single grant
else
if full_$o$k$j < 0
let failed = 1
end
if skew > 7.5e-12
if given <> leader
let fault = 1
echo mutex_race: case $o$k$j grants the later request
end
end
end
if failed > 0
let fault = 1
echo mutex_race: case $o$k$j has a failed measure
end
if fault > 0
let faults = faults + 1
else
print given_$o$k$j resolve_$o$k$j runt_$o$k$j
if resolve_$o$k$j > resolve
let resolve = resolve_$o$k$j
end
if runt_$o$k$j > runt
let runt = runt_$o$k$j
end
end
end
end
end

* figures only when every case decided cleanly
if faults = 0
let runt_pct = runt
let resolve_ns = resolve
print runt_pct resolve_ns
else
echo mutex_race: $&faults cases refused, so no figure
end
.endc
.end
