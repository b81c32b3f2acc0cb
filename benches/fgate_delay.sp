* bf33_fnand2_1 delay penalty over bf33_nand2_1, each driving one bf33_inv_1 input
.option reltol=1e-4 vntol=1e-6 chgtol=1e-17

* Liberty grid slew of 0.174 ns from 20% to 80% of a straight ramp, and a time step of a twentieth of the ramp
.param slew=0.174n ramp={slew/0.6} rise_at=1n fall_at=5n
.csparam step={slew/0.6/20}

* 50% points of the input, which rises at 1 ns and falls at 5 ns
.csparam half={vdd/2}
.csparam rising={rise_at+ramp/2}
.csparam falling={fall_at+ramp/2}
vvdd vdd 0 {vdd}
vvss vss 0 0
vin in vss pwl(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)

* A moves with B high, then B moves with A high, and C stays high
xfnand2_a in vdd vdd y_fnand2_a vdd vss bf33_fnand2_1
xfnand2_b vdd in vdd y_fnand2_b vdd vss bf33_fnand2_1
xnand2_a in vdd y_nand2_a vdd vss bf33_nand2_1
xnand2_b vdd in y_nand2_b vdd vss bf33_nand2_1

* one bf33_inv_1 input on each output
xload_fnand2_a y_fnand2_a z_fnand2_a vdd vss bf33_inv_1
xload_fnand2_b y_fnand2_b z_fnand2_b vdd vss bf33_inv_1
xload_nand2_a y_nand2_a z_nand2_a vdd vss bf33_inv_1
xload_nand2_b y_nand2_b z_nand2_b vdd vss bf33_inv_1

.control
set num_threads=1
tran $&step 9n 0 $&step

* Each output's last crossing of 50% after the input's, the fall before the input falls. Every
* measure starts from a value that no waveform gives, so a failed measure is seen as a fault.
let faults = 0
foreach pin a b
let out_fall_fnand2_$pin = -1
let out_rise_fnand2_$pin = -1
let out_fall_nand2_$pin = -1
let out_rise_nand2_$pin = -1
meas tran out_fall_fnand2_$pin when v(y_fnand2_$pin)=$&half fall=last from=$&rising to=$&falling
meas tran out_rise_fnand2_$pin when v(y_fnand2_$pin)=$&half rise=last from=$&falling
meas tran out_fall_nand2_$pin when v(y_nand2_$pin)=$&half fall=last from=$&rising to=$&falling
meas tran out_rise_nand2_$pin when v(y_nand2_$pin)=$&half rise=last from=$&falling
let failed = 0
if out_fall_fnand2_$pin < 0
let failed = 1
end
if out_rise_fnand2_$pin < 0
let failed = 1
end
if out_fall_nand2_$pin < 0
let failed = 1
end
if out_rise_nand2_$pin < 0
let failed = 1
end
if failed > 0
let faults = faults + 1
echo fgate_delay: input $pin has a failed measure
end
end

* delays in ps and each input's penalty, then the larger penalty of each output edge
if faults = 0
foreach pin a b
let fall_fnand2_$pin = 1e12 * (out_fall_fnand2_$pin - rising)
let rise_fnand2_$pin = 1e12 * (out_rise_fnand2_$pin - falling)
let fall_nand2_$pin = 1e12 * (out_fall_nand2_$pin - rising)
let rise_nand2_$pin = 1e12 * (out_rise_nand2_$pin - falling)
let penalty_fall_$pin = 100 * (fall_fnand2_$pin / fall_nand2_$pin - 1)
let penalty_rise_$pin = 100 * (rise_fnand2_$pin / rise_nand2_$pin - 1)
print fall_fnand2_$pin fall_nand2_$pin penalty_fall_$pin rise_fnand2_$pin rise_nand2_$pin penalty_rise_$pin
end
let penalty_fall_pct = penalty_fall_a
if penalty_fall_b > penalty_fall_pct
let penalty_fall_pct = penalty_fall_b
end
let penalty_rise_pct = penalty_rise_a
if penalty_rise_b > penalty_rise_pct
let penalty_rise_pct = penalty_rise_b
end
print penalty_fall_pct penalty_rise_pct
else
echo fgate_delay: $&faults inputs refused, so no figure
end
.endc
.end
