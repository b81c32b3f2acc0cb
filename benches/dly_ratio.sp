* bf33_dly_1 rising delay and energy over bf33_inv_1, each driving one bf33_inv_1 input
.option reltol=1e-4 vntol=1e-6 chgtol=1e-17

* Liberty grid slew of 0.174 ns from 20% to 80% of a straight ramp, and a time step of a twentieth
* of the ramp (14.5 ps), kept over the whole run. The input stays high for 30 ns because the slow
* node of bf33_dly_1 reached 1% of vdd 11.8 ns after the rise on the schematic at slow_3p0V_125C,
* with 3.0 ns of delay. It stays low for 20 ns. The inner nodes n1 and n2 of the cell are pulled
* below VSS by the fall and creep back, so the supply still draws about 0.1% of the cycle's charge
* in the last 10 ns.
.param slew=0.174n ramp={slew/0.6} rise_at=1n fall_at=31n stop_at=51n
.csparam step={slew/0.6/20}
.csparam stop={stop_at}

* 50% points of the input, the check times, and the input level at each check
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam rising={rise_at+ramp/2}
.csparam falling={fall_at+ramp/2}
.csparam at_rise={rise_at}
.csparam at_fall={fall_at}
.csparam at_end={stop_at}
.csparam input_rise=0
.csparam input_fall=1
.csparam input_end=0

* own supplies of the cells under test, and one for the loads
vdly vdd_dly 0 {vdd}
vinv vdd_inv 0 {vdd}
vvdd vdd 0 {vdd}
vvss vss 0 0

* one input, through a zero-volt source to each cell, so that each input charge is seen
vin in vss pwl(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)
vsense_dly in a_dly 0
vsense_inv in a_inv 0
xdly a_dly y_dly vdd_dly vss bf33_dly_1
xinv a_inv y_inv vdd_inv vss bf33_inv_1

* one bf33_inv_1 input on each output
xload_dly y_dly z_dly vdd vss bf33_inv_1
xload_inv y_inv z_inv vdd vss bf33_inv_1

.control
set num_threads=1
tran $&step $&stop 0 $&step

* Every measure starts from a value that no waveform gives, so a failed measure is seen as a fault
let faults = 0

* settled levels of both outputs and the slow node before each input edge and at the end
foreach when rise fall end
let moment = at_$when
let high = input_$when
let y_dly_$when = -1e3
let y_inv_$when = -1e3
let x_$when = -1e3
meas tran y_dly_$when find v(y_dly) at=$&moment
meas tran y_inv_$when find v(y_inv) at=$&moment
meas tran x_$when find v(xdly.x) at=$&moment
if abs(y_dly_$when - supply * high) > supply / 100
let faults = faults + 1
echo dly_ratio: y_dly is off its rail at the $when check
end
if abs(y_inv_$when - supply * (1 - high)) > supply / 100
let faults = faults + 1
echo dly_ratio: y_inv is off its rail at the $when check
end
if abs(x_$when - supply * (1 - high)) > supply / 100
let faults = faults + 1
echo dly_ratio: x of bf33_dly_1 is off its rail at the $when check
end
end

* each output's last 50% crossing after the input's, and the rise of Y through 20% and 80%
let out_rise_dly = -1
let out_fall_dly = -1
let out_rise_inv = -1
let out_fall_inv = -1
let low_dly = -1
let high_dly = -1
let low_level = 0.2 * supply
let high_level = 0.8 * supply
meas tran out_rise_dly when v(y_dly)=$&half rise=last from=$&rising to=$&falling
meas tran out_fall_dly when v(y_dly)=$&half fall=last from=$&falling
meas tran out_fall_inv when v(y_inv)=$&half fall=last from=$&rising to=$&falling
meas tran out_rise_inv when v(y_inv)=$&half rise=last from=$&falling
meas tran low_dly when v(y_dly)=$&low_level rise=last from=$&rising to=$&falling
meas tran high_dly when v(y_dly)=$&high_level rise=last from=$&rising to=$&falling
foreach name out_rise_dly out_fall_dly out_rise_inv out_fall_inv low_dly high_dly
if $name < 0
let faults = faults + 1
echo dly_ratio: $name has a failed measure
end
end

* charge from each supply and from the input, over the cycle and over the input's high time
let charge_dly = 1
let charge_inv = 1
let input_dly = 1
let input_inv = 1
meas tran charge_dly integ i(vdly) from=0 to=$&stop
meas tran charge_inv integ i(vinv) from=0 to=$&stop
meas tran input_dly integ i(vsense_dly) from=0 to=$&at_fall
meas tran input_inv integ i(vsense_inv) from=0 to=$&at_fall
foreach name charge_dly charge_inv input_dly input_inv
if abs($name) > 0.5
let faults = faults + 1
echo dly_ratio: $name has a failed measure
end
end

* level of the slow node as Y crosses 50%
let x_at_switch = -1e3
if out_rise_dly > 0
meas tran x_at_switch find v(xdly.x) at=$&out_rise_dly
end
if x_at_switch < -100
let faults = faults + 1
echo dly_ratio: x_at_switch has a failed measure
end

* delays in ps, energies in fJ, input charges in fC, then both ratios
if faults = 0
let rise_dly_ps = 1e12 * (out_rise_dly - rising)
let fall_dly_ps = 1e12 * (out_fall_dly - falling)
let rise_inv_ps = 1e12 * (out_rise_inv - falling)
let fall_inv_ps = 1e12 * (out_fall_inv - rising)
let slew_dly_ps = 1e12 * (high_dly - low_dly)
let energy_dly_fj = -1e15 * supply * charge_dly
let energy_inv_fj = -1e15 * supply * charge_inv
let charge_in_dly_fc = 1e15 * input_dly
let charge_in_inv_fc = 1e15 * input_inv
let x_switch_v = x_at_switch
print rise_dly_ps fall_dly_ps rise_inv_ps fall_inv_ps slew_dly_ps x_switch_v
print energy_dly_fj energy_inv_fj charge_in_dly_fc charge_in_inv_fc
let delay_x = rise_dly_ps / rise_inv_ps
let energy_x = energy_dly_fj / energy_inv_fj
print delay_x energy_x
else
echo dly_ratio: $&faults checks refused so no figure
end
.endc
.end
