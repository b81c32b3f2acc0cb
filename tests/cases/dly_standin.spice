* stand-ins for bf33_dly_1 and bf33_inv_1, with known delays and supply charges
* Written for the tests of the dly_ratio bench, which run the bench's deck on them.
*
* Each output follows its input delayed as a whole waveform: for bf33_dly_1 a rising edge of A
* reaches Y rise ns late and a falling edge fall ns late, and bf33_inv_1 does the same with Y
* inverted. An output therefore crosses 50% of vdd exactly its delay after the input does. The
* slow node X of bf33_dly_1 is Y inverted, so it lies at vdd/2 when Y crosses 50%.
*
* Each cell draws charge_rise fC from its VDD on each rise of its output and charge_fall fC on
* each fall, through a current source that takes the current of a 1 pF capacitor which follows
* the output through 50 ohm. The resistor keeps the capacitor's current from ringing from one
* time step to the next, which the rectified copy would count. A is a plain capacitor, so it
* takes its value times vdd from the input.
*
* flip_up ns after the input rises, and flip_down ns after it falls, the output is inverted for
* width ns (0 leaves it alone), to give an output several crossings. y_off and x_off times vdd
* are added to Y and X from 0.5 ns before off_at ns to 0.05 ns after it, to move a node off its
* rail at one of the deck's checks.

* A rising edge leaves the minimum of two delayed copies only once both have risen, and a
* falling edge as soon as either has fallen, so the minimum delays a rise by the longer time
* and the maximum delays a fall by the longer time. No line is shorter than 0.1 ns, because
* lines of 10 ps behind the outputs of other lines stalled the time step of ngspice.
.subckt standin_late IN OUT VSS up=0.1 down=0.1
bsend send VSS v = v(IN, VSS)
tup send VSS byup VSS z0=50 td={up * 1n}
rup byup VSS 50
tdown send VSS bydown VSS z0=50 td={down * 1n}
rdown bydown VSS 50
bout OUT VSS v = up >= down ? min(v(byup, VSS), v(bydown, VSS)) : max(v(byup, VSS), v(bydown, VSS))
.ends standin_late

* Pulse of one after each rise of IN, from flip to flip + width ns. The copy that ends it falls
* more than a ramp after the one that starts it, so no pulse comes from a falling IN.
.subckt standin_flip IN OUT VSS flip=0 width=0.4
xstart IN start VSS standin_late up={max(flip, 0.1)} down=0.1
xend IN end VSS standin_late up={max(flip, 0.1) + width} down=0.7
bout OUT VSS v = flip > 0 ? v(start, VSS) * (1 - v(end, VSS)) : 0
.ends standin_flip

* Output of one cell from its normalized input, with its supply charge, flips and offset. Its
* flips have names of their own, because ngspice sets the parameters of an instance line in turn
* and a swap of two same-named parameters gave both the same value.
.subckt standin_cell IN Y VDD VSS rise=0.1 fall=0.1 charge_rise=10 charge_fall=2 after_rise=0 after_fall=0
+ width=0.4 y_off=0 off_at=0
xlate IN base VSS standin_late up={rise} down={fall}
bnot not VSS v = 1 - v(IN, VSS)
xup IN pulse_up VSS standin_flip flip={after_rise} width={width}
xdown not pulse_down VSS standin_flip flip={after_fall} width={width}
bwindow window VSS v = min(1, max(0, (time - (off_at - 0.5) * 1n) / 10p)) * min(1, max(0, ((off_at + 0.05) * 1n - time) / 10p))
bflip flip VSS v = v(pulse_up, VSS) + v(pulse_down, VSS)
by Y VSS v = v(VDD, VSS) * (v(base, VSS) + v(flip, VSS) - 2 * v(base, VSS) * v(flip, VSS) + y_off * v(window, VSS))
bcopy copy VSS v = v(base, VSS)
vcopy copy sensed 0
rcopy sensed charged 50
ccopy charged VSS 1p
bsupply VDD VSS i = 1m * (charge_rise * max(0, i(vcopy)) + charge_fall * max(0, -i(vcopy)))
.ends standin_cell

.subckt bf33_dly_1 A Y VDD VSS rise=1.9 fall=0.12 charge_rise=18 charge_fall=8 flip_up=0 flip_down=0 width=0.4 y_off=0 x_off=0 off_at=0
bin in VSS v = min(1, max(0, v(A, VSS) / v(VDD, VSS)))
xcell in Y VDD VSS standin_cell rise={rise} fall={fall} charge_rise={charge_rise} charge_fall={charge_fall}
+ after_rise={flip_up} after_fall={flip_down} width={width} y_off={y_off} off_at={off_at}
xlate in base VSS standin_late up={rise} down={fall}
bwindow window VSS v = min(1, max(0, (time - (off_at - 0.5) * 1n) / 10p)) * min(1, max(0, ((off_at + 0.05) * 1n - time) / 10p))
bx X VSS v = v(VDD, VSS) * (1 - v(base, VSS) + x_off * v(window, VSS))
ca A VSS 18f
.ends bf33_dly_1

.subckt bf33_inv_1 A Y VDD VSS rise=0.1 fall=0.13 charge_rise=10 charge_fall=2 flip_up=0 flip_down=0 width=0.4 y_off=0 off_at=0
bin in VSS v = 1 - min(1, max(0, v(A, VSS) / v(VDD, VSS)))
xcell in Y VDD VSS standin_cell rise={rise} fall={fall} charge_rise={charge_rise} charge_fall={charge_fall}
+ after_rise={flip_down} after_fall={flip_up} width={width} y_off={y_off} off_at={off_at}
ca A VSS 6f
.ends bf33_inv_1
