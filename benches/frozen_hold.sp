* bf33_fnand2_1 frozen low, how long its floating output holds
.option reltol=1e-4 vntol=1e-6 chgtol=1e-17

* A and B high, C falls and the output floats low with no load
.subckt frozen_low c y vdd vss ramp=31p
va a vss {vdd}
vb b vss {vdd}
vc c vss pwl(0 {vdd} 1n {vdd} {1n+ramp} 0)
xdut a b c y vdd vss bf33_fnand2_1
.ends

* one copy at each slew of the Liberty grid, from 20% to 80%
vvdd vdd 0 {vdd}
vvss vss 0 0
x1 c1 y1 vdd vss frozen_low ramp={0.0186n/0.6}
x2 c2 y2 vdd vss frozen_low ramp={0.0966n/0.6}
x3 c3 y3 vdd vss frozen_low ramp={0.174n/0.6}
x4 c4 y4 vdd vss frozen_low ramp={0.3294n/0.6}
x5 c5 y5 vdd vss frozen_low ramp={0.6408n/0.6}
x6 c6 y6 vdd vss frozen_low ramp={1.263n/0.6}
x7 c7 y7 vdd vss frozen_low ramp={2.5074n/0.6}

.control
tran 10p 10m 0 0.5u

* from C at 50% until the output rises through 10% of vdd
meas tran supply avg v(vdd)
let half = 0.5 * supply
let level = 0.1 * supply
let hold = 1
foreach k 1 2 3 4 5 6 7
meas tran freeze$k when v(c$k)=$&half fall=1
meas tran leave$k when v(y$k)=$&level rise=1
meas tran lowest$k min v(y$k)
let candidate = leave$k - freeze$k
if candidate < hold
let hold = candidate
end
end
let hold_us = hold * 1e6
print hold_us
.endc
.end
