* bf33_fnand2_1 frozen high while A and B rise in every order
.option reltol=1e-4 vntol=1e-6 chgtol=1e-17

* A first, B first, then both together, with C held low
.subckt orders y yb vdd vss ramp=31p
va a vss pwl(0 0 1n 0 {1n+ramp} {vdd} 13n {vdd} {13n+ramp} 0 26n 0 {26n+ramp} {vdd} 32n {vdd} {32n+ramp} 0
+ 39n 0 {39n+ramp} {vdd} 45n {vdd} {45n+ramp} 0)
vb b vss pwl(0 0 7n 0 {7n+ramp} {vdd} 13n {vdd} {13n+ramp} 0 20n 0 {20n+ramp} {vdd} 32n {vdd} {32n+ramp} 0
+ 39n 0 {39n+ramp} {vdd} 45n {vdd} {45n+ramp} 0)
vc c vss 0
xdut a b c y vdd vss bf33_fnand2_1
xload y yb vdd vss bf33_inv_1
.ends

* one copy at each slew of the Liberty grid, from 20% to 80%
vvdd vdd 0 {vdd}
vvss vss 0 0
x1 y1 yb1 vdd vss orders ramp={0.0186n/0.6}
x2 y2 yb2 vdd vss orders ramp={0.0966n/0.6}
x3 y3 yb3 vdd vss orders ramp={0.174n/0.6}
x4 y4 yb4 vdd vss orders ramp={0.3294n/0.6}
x5 y5 yb5 vdd vss orders ramp={0.6408n/0.6}
x6 y6 yb6 vdd vss orders ramp={1.263n/0.6}
x7 y7 yb7 vdd vss orders ramp={2.5074n/0.6}

.control
tran 10p 50n

* largest deviations while the inputs rise
meas tran supply avg v(vdd)
let bump = 0
let restored = 0
foreach k 1 2 3 4 5 6 7
let over = abs(v(y$k) - v(vdd))
let load = abs(v(yb$k))
meas tran bump_a_first$k max over from=1n to=13n
meas tran bump_b_first$k max over from=20n to=32n
meas tran bump_together$k max over from=39n to=45n
meas tran load_a_first$k max load from=1n to=13n
meas tran load_b_first$k max load from=20n to=32n
meas tran load_together$k max load from=39n to=45n
let candidate = bump_a_first$k
if candidate > bump
let bump = candidate
end
let candidate = load_a_first$k
if candidate > restored
let restored = candidate
end
let candidate = bump_b_first$k
if candidate > bump
let bump = candidate
end
let candidate = load_b_first$k
if candidate > restored
let restored = candidate
end
let candidate = bump_together$k
if candidate > bump
let bump = candidate
end
let candidate = load_together$k
if candidate > restored
let restored = candidate
end
end

* figures in percent of vdd
let bump_pct = 100 * bump / supply
let restored_pct = 100 * restored / supply
print bump_pct restored_pct
.endc
.end
