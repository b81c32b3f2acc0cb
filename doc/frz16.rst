bf33_frz16 freezable cluster
============================

bide/frz16.py describes the netlist of bf33_frz16, and ``make macro`` writes its structural Verilog (cells/bf33_frz16.v) and its schematic (cells/bf33_frz16.spice). Its layout, placer, channel router and benches are not built yet.

bf33_frz16 is a macro whose cluster of 16 bf33 gates computes the product of two 2-bit numbers, y[3:0] = a * b. A 2-bit by 2-bit multiplier is the building block of c6288, the most glitch-prone benchmark of "Glitch Power Minimization by Selective Gate Freezing" (section V, Table I). Twelve of the gates are F-Gates, with bf33_fnand2_1, bf33_fnor2_1 and bf33_faoi21_1 each used at least three times, and four bf33_inv_1 restore the outputs.

The F-Gates at the front of the network have their C input tied high by bf33_tie_1, so they switch freely and glitch. The four F-Gates of the last level share the control net c and are frozen while their inputs settle, and each drives one restoring inverter. A last-level gate takes only primary inputs and front-gate outputs, never another frozen output, because two frozen gates in series would release into a glitch.

A frozen F-Gate cannot pull its output low, but it still passes a rising glitch (same paper, section III-A). It therefore removes only the hazards that would pull its output low and back, and a last-level gate computes the complement of its port. The network, and with it the polarity of each last-level gate, is therefore chosen to bring as many hazards of that kind as it can to the frozen outputs (see Network).

The paper derives C from a delayed clock (section III-B). In bf33_frz16, c is released by a self-timed controller instead, and its delay element bf33_dly_1 is the low-overhead delay element of the same section (Fig. 4).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - a[1:0], b[1:0]
     - input
     - Data, bundled with req
   * - frz
     - input
     - Freeze request, four-phase. Raise it only while rdy is high.
   * - req
     - input
     - Raised when the sender launches new data, four-phase
   * - hold
     - input
     - Keeps the cluster released, for a stopped clock or a long idle period
   * - rst
     - input
     - Puts the controller in its released state, active high
   * - y[3:0]
     - output
     - Restored outputs, y = a * b
   * - fack
     - output
     - High while c is low at the far end of its net
   * - rdy
     - output
     - High once the controller is ready for the next freeze
   * - hgnt
     - output
     - Hold granted
   * - VDD, VSS
     - supply
     -

Network
-------

The network was chosen by a unit-delay hazard analysis (bide/hazard.py). Every gate takes the value of its cell function one unit after its inputs, and each of the 240 changes of a and b starts from the network at rest. For every gate output the analysis counts the transitions beyond the first. At each frozen gate it runs the change again with c held low until the network is at rest, so that the gate may rise but otherwise holds, and then raises c. The transitions beyond the first that are left in that run are passed by freezing (an output that rises and falls back, whose fall waits for the release), and the others are removed (an output pulled low and back). The cell functions come from the same cell logic that the Liberty and the signoff logic check use.

bide/decompose.py searched the networks that fit the cluster:

- eight front F-Gates with C tied high and four last-level F-Gates on c, bf33_fnand2_1, bf33_fnor2_1 and bf33_faoi21_1 each used at least three times
- front gates of one level over a and b, or of two levels where the second takes at least one gate of the first
- last-level gates that take only a, b and front gates, and give the complement of their bit of y
- no gate input that could be tied to 0 or 1 without changing that gate's function, no front gate that repeats the function of an input or of another front gate, and every front gate read

400 networks fit, and the search took 44 s of one core. The network with the largest share of removed transitions at the last level was taken, with ties broken by the count removed, then by the fewest extra transitions at the front gates, then by the order of the netlists' text. The two best networks are mirror images under the exchange of a and b.

.. list-table::
   :header-rows: 1
   :widths: 14 18 36 32

   * - Gate
     - Cell
     - Inputs
     - Output
   * - front0
     - bf33_faoi21_1
     - A1 = a[0], A2 = b[1], B = a[1]
     - f0
   * - front1
     - bf33_fnand2_1
     - a[0], b[1]
     - f1 = !(a[0] & b[1])
   * - front2
     - bf33_fnand2_1
     - a[1], b[1]
     - f2 = !(a[1] & b[1])
   * - front3
     - bf33_fnor2_1
     - a[0], f0
     - f3
   * - front4
     - bf33_fnor2_1
     - b[0], f2
     - f4
   * - front5
     - bf33_fnor2_1
     - f1, f2
     - f5
   * - front6
     - bf33_faoi21_1
     - A1 = a[0], A2 = b[1], B = f0
     - f6
   * - front7
     - bf33_faoi21_1
     - A1 = a[1], A2 = b[0], B = f1
     - f7
   * - last0
     - bf33_fnand2_1
     - a[0], b[0]
     - y0_n, restored to y[0]
   * - last1
     - bf33_faoi21_1
     - A1 = f6, A2 = b[0], B = f7
     - y1_n, restored to y[1]
   * - last2
     - bf33_faoi21_1
     - A1 = f3, A2 = b[1], B = f4
     - y2_n, restored to y[2]
   * - last3
     - bf33_fnand2_1
     - f5, b[0]
     - y3_n, restored to y[3]

In the unit-delay analysis of bide/hazard.py, the last level of this network makes 80 transitions beyond the first over the 240 changes. Freezing removes 71 of them (88.8%) and passes 9, all at last1. last0 sees none, last2 37, all removed, and last3 7, all removed. The front gates make 69. These counts come from ``python -m bide.decompose --out doc/frz16_candidates.rst`` at commit c21404e on 2026-12-20, and ``make test`` runs the search again and requires the same page (tests/test_frz16_hazard.py). A second simulation in Icarus Verilog, with the cells' own models and a transport delay of one unit on every gate, gives the same counts gate by gate (tests/test_frz16_hazard_icarus.py). With real delays the hazards that a released last1 passes are runts of y1_n that its restoring inverter filters, while a frozen last1 holds y1_n high until the release and y[1] makes a full pulse, so glitches_removed fails on this network.

.. include:: frz16_candidates.rst

Controller
----------

The controller contains ten cells. The signals below carry the net names of the macro's netlist.

.. list-table::
   :header-rows: 1
   :widths: 16 14 18 52

   * - Signal
     - Instance
     - Cell
     - Function
   * - grant, hgnt
     - mutex
     - bf33_mutex2_1
     - Grants either frz (G1, net grant) or hold (G2, brought out as hgnt)
   * - req_d
     - delay
     - bf33_dly_1
     - req with its rising edge delayed and its falling edge fast
   * - grant_n, req_d_n
     - grant_inv, req_inv
     - two bf33_inv_1
     - Inputs of the C-element
   * - done_n
     - done
     - bf33_c2r_1
     - Muller C-element of grant_n and req_d_n, cleared by rst
   * - c_drive
     - control
     - bf33_nand2_1
     - NAND of grant and done_n
   * - c
     - driver
     - bf33_buf_4
     - Drives the C inputs of the four last-level F-Gates
   * - far_n
     - far_inv
     - bf33_inv_1
     - First inverting stage of fack, placed at the far end of the c net
   * - fack
     - fack_buf
     - bf33_buf_1
     - Second and third inverting stages of fack
   * - rdy
     - rdy_buf
     - bf33_buf_1
     - Buffered copy of done_n

The controller follows these equations, where muller(x, y) rises when x and y are both high, falls when both are low and holds otherwise:

.. code-block:: text

   grant, hgnt = mutex(frz, hold)
   req_d       = dly(req)
   done_n      = muller(!grant, !req_d)     done_n = 0 while rst = 1
   c           = !(grant & done_n)
   fack        = !c                         at the far end of the c net
   rdy         = done_n

rdy is buffered so that the load on the port does not slow done_n, which also drives the NAND that makes c.

fack is made from c at the far end of its net through three inverting stages, a bf33_inv_1 and a bf33_buf_1. A single inverter would switch near 50% of vdd, while c at slow_3p0V_125C still takes 93 to 97 ps to fall from 50% to 10% of vdd, the level at which the footers are off. freeze_margin would then be set by the load that your sender hangs on fack. The third review of the plan found -33 ps with 1 fF on fack and 130 ps with 23 fF ("Design review", section Third review). The three stages must make fack cross 50% of vdd at least 50 ps after c reaches 10% of vdd at the farthest footer, with no load on fack and at both corners. More load on fack only delays its rise, which adds to the margin.

Operation
---------

Your sender drives frz, req and the data in a four-phase handshake.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Step
     - Sender
     - Macro
   * - Idle
     - frz = 0, req = 0
     - grant = 0, done_n = 1, c = 1, fack = 0, rdy = 1
   * - Freeze
     - Raises frz while rdy is high
     - grant rises, c falls, fack rises
   * - Launch
     - Once fack is high, changes a and b and raises req
     - The front gates glitch, and the frozen gates cannot fall
   * - Release
     - Waits for fack to fall
     - req_d rises, done_n and rdy fall, c rises, the frozen gates evaluate once, fack falls
   * - Sample
     - Reads y[3:0] once the output valid time after the fall of fack has passed
     -
   * - Return
     - Lowers frz and req, in either order
     - grant and req_d fall, done_n and rdy rise, c stays high

The control net c cannot fall again while the handshake returns to zero, because grant enters both the C-element and the NAND that makes c. In normal operation a freeze lasts from the rise of fack to the release, a few nanoseconds.

rdy falls at the release together with done_n, slightly ahead of the rise of c. Use fack, not rdy, to know when the cluster is released.

Raising frz again
~~~~~~~~~~~~~~~~~

You must wait for rdy to be high before you raise frz again. If frz rises before the fall of req has passed through bf33_dly_1, req_inv and the C-element, the C-element sees grant_n = 0 and req_d_n = 1 and keeps done_n low. The net c then stays high and fack never rises, so the handshake deadlocks. A frz that rises slightly later can catch done_n while it switches and put a runt pulse on c. fack is low from the release on and shows nothing about the return, and no minimum low time of frz is specified. done_n rises only after the falls of both frz and req have passed through the controller, so rdy high is the condition to use.

Aborting a freeze
~~~~~~~~~~~~~~~~~

If your sender stalls after raising frz, it must lower frz without raising req. grant then falls while done_n stays high, so c rises at once and rdy stays high. frz must not stay high without a launch for longer than hold_time (10 us), because a frozen output that floats low leaks toward VDD ("Frozen outputs of bf33_fnand2_1", section Floating low).

Reset and hold
~~~~~~~~~~~~~~

While rst is high, done_n is 0, so c is high whatever the mutex grants and no output floats. rst raised during a freeze therefore releases the cluster. rdy is low during reset. frz and req must be low when rst falls. done_n then rises, and rdy shows that the controller is ready.

hold and frz are arbitrated by bf33_mutex2_1. A hold that arrives during a freeze waits until frz falls, and a freeze that arrives during a hold waits until hold falls. The net c therefore never carries a runt pulse from a change of mode. hold cannot end a freeze, so only the release, an abort or rst ends one. While hold is granted, grant is low and c stays high, so the cluster works as plain static gates.

Verilog model
-------------

In the macro's structural Verilog a frozen F-Gate drives z, and its restoring inverter drives x on its bit of y until the release. A trireg net would hold the last level, but Icarus Verilog on this machine does not support trireg nets, so the Verilog keeps the x. Sample y only after fack falls, as every testbench of the macro must. The vectors of the signoff logic check on the macro will mark the frozen steps as not judged.

The Verilog therefore cannot count the glitches of a frozen run. In Icarus with the cells' models, a bf33_fnand2_1 frozen with its output low and then pulsed low on A gives 1, x, 0, x, 1 on the output of its restoring inverter, where the circuit's output falls once and stays low until the release. Glitch counts of a frozen run come from a separate model in which a frozen gate may rise but otherwise holds its level.

Timing
------

Three relative-timing conditions are measured on the extracted macro rather than assumed.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Figure
     - Bound
     - Measurement
   * - freeze_margin
     - at least 50 ps
     - From c at a frozen gate falling through 10% of vdd to the first of that gate's inputs leaving its old rail by 10% of vdd. The sender changes a and b and raises req as fack rises through 50%.
   * - release_margin
     - at least 50 ps
     - From the last input of a frozen gate coming within 10% of vdd of its final rail to c at that gate rising through 10% of vdd. The release is timed from req through bf33_dly_1.
   * - Output valid time
     - datasheet figure
     - From fack falling through 50% to the last of y[3:0] coming within 10% of vdd of its final rail

Each figure is the worst case over every frozen gate and every transition of the frozen run of frz16_timing. The net c is timed at 10% of vdd on both edges because the footer can still conduct well below 50% of vdd. At slow_3p0V_125C, for example, a c edge falling at 12 mV/ps is still at 0.9 V 50 ps after it crosses 1.5 V.

Testbenches
-----------

The four data inputs take 16 values, which give 256 ordered transitions. 240 of these change at least one input.

frz16_timing runs the frozen handshake over all 240 transitions that change an input, and freeze_margin, release_margin and the output valid time are taken from them. Every value is entered and left 15 times, so the 240 transitions form one closed chain of cycles. The bench splits it into shorter chains that each start from reset and runs them in parallel as a command bench. fack has no load, the worst case for freeze_margin. The testbench sender raises frz as soon as rdy rises, which is the earliest time the handshake allows. The bench also has a reset case, which raises rst while frz is high and requires c high and fack low, and an abort case, which lowers frz without raising req and requires c to rise and rdy to stay high.

frz16_current runs 64 transitions, drawn once with a fixed seed from all 256, once frozen and once with hold asserted. It counts the output transitions beyond the first of each cycle for glitches_removed (at least 50%) and compares the peak supply current of the two runs for peak_current_ratio (at most 80%, a stretch row).

The margins are checked once against the same bench on the schematic, run only on the transitions that set each margin. The glitch counts are checked against the model in which a frozen gate may rise but otherwise holds, on the same vectors.

Layout
------

The macro is tiled in rows of bf33 cells on bf33_site, with a routing channel between every two rows. Every row has its own rails and starts and ends with bf33_tap_1. The rows alternate in orientation, so the two rails that face each other across a channel carry the same net and the wells that face each other are of the same kind. Each rail reaches 0.22 um into the channel, so a channel either lets the facing rails and NWells merge or keeps them apart by M1.b and NW.b. Channel heights between the two are not used.

Cells keep Metal2 free, so a net can reach either channel of its row, and a net that spans rows crosses a row on a Metal2 feedthrough track over the cells. A global step assigns every net to channels and feedthrough tracks. Each channel is then routed by the left-edge algorithm with a vertical constraint graph, and constraint cycles are broken with doglegs. Branches are Metal2 on the 0.48 um grid and trunks are Metal3 on the 0.42 um grid.

ThickGateOx covers the whole macro, channels included, because a channel narrower than 0.86 um would otherwise break TGO.e between the rows. Metal2 straps join the rails at both macro edges and carry the VDD and VSS pins. Signal pins are on Metal2 or Metal3 at the macro boundary.

``make macro`` writes the structural Verilog from bide/frz16.py and then the schematic, cells/bf33_frz16.spice, from that Verilog file with the cells' own subcircuits, never from the layout. Both are committed. The GDS and the LEF (CLASS BLOCK) are not built yet.
