bf33_frz16 freezable cluster
============================

bf33_frz16 is not built yet, and this page describes the macro as it will be built.

bf33_frz16 is a macro of 16 bf33 gates that computes the product of two 2-bit numbers and the parity of that product. A 2-bit by 2-bit multiplier is the building block of c6288, the most glitch-prone benchmark of "Glitch Power Minimization by Selective Gate Freezing" (section V, Table I). Eleven of the gates are F-Gates, with bf33_fnand2_1, bf33_fnor2_1 and bf33_faoi21_1 each used at least three times, and five bf33_inv_1 restore the outputs.

The F-Gates at the front of the network have their C input tied high by bf33_tie_1, so they switch freely and glitch. The F-Gates of the last level share one C net and are frozen while their inputs settle. A frozen F-Gate cannot pull its output low, but it still passes a rising glitch (same paper, section III-A). The polarity of each last-level gate is therefore chosen from a unit-delay hazard analysis of the network, so that most hazards reaching the frozen outputs are ones that would pull an output low and back.

The paper derives C from a delayed clock (section III-B). In bf33_frz16, C is released by a self-timed controller instead, and its delay element bf33_dly_1 is the low-overhead delay element of the same section (Fig. 4).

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
   * - y[3:0], par
     - output
     - Restored outputs
   * - fack
     - output
     - High while C is low at the far end of its net
   * - rdy
     - output
     - High once the controller is ready for the next freeze
   * - hgnt
     - output
     - Hold granted
   * - VDD, VSS
     - supply
     -

Controller
----------

The controller contains nine cells.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Signal
     - Cell
     - Function
   * - G1, G2
     - bf33_mutex2_1
     - Grants either frz (G1) or hold (G2, brought out as hgnt)
   * - req_d
     - bf33_dly_1
     - req with its rising edge delayed and its falling edge fast
   * - !G1, !req_d
     - two bf33_inv_1
     - Inputs of the C-element
   * - done_n
     - bf33_c2r_1
     - Muller C-element of !G1 and !req_d, cleared by rst
   * - C
     - bf33_nand2_1
     - Control of the frozen gates
   * - C net
     - bf33_buf_4
     - Drives C to the last-level F-Gates
   * - fack
     - bf33_inv_1
     - Placed at the far end of the C net
   * - rdy
     - bf33_buf_1
     - Buffered copy of done_n

The controller follows these equations, where C(x, y) rises when x and y are both high, falls when both are low and holds otherwise:

.. code-block:: text

   G1, G2  = mutex(frz, hold)        hgnt = G2
   req_d   = dly(req)
   done_n  = C(!G1, !req_d)          done_n = 0 while rst = 1
   C       = !(G1 & done_n)
   fack    = !C                      at the far end of the C net
   rdy     = done_n

rdy is buffered so that the load on the port does not slow done_n, which also drives the NAND that makes C.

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
     - G1 = 0, done_n = 1, C = 1, fack = 0, rdy = 1
   * - Freeze
     - Raises frz while rdy is high
     - G1 rises, C falls, fack rises
   * - Launch
     - Once fack is high, changes a and b and raises req
     - The front gates glitch, and the frozen gates cannot fall
   * - Release
     - Waits for fack to fall
     - req_d rises, done_n and rdy fall, C rises, the frozen gates evaluate once, fack falls
   * - Sample
     - Reads y and par once the output valid time after the fall of fack has passed
     -
   * - Return
     - Lowers frz and req, in either order
     - G1 and req_d fall, done_n and rdy rise, C stays high

C cannot fall again while the handshake returns to zero, because G1 enters both the C-element and the NAND that makes C. In normal operation a freeze lasts from the rise of fack to the release, a few nanoseconds.

rdy falls at the release together with done_n, slightly ahead of the rise of C. Use fack, not rdy, to know when the cluster is released.

Raising frz again
~~~~~~~~~~~~~~~~~

You must wait for rdy to be high before you raise frz again. If frz rises before the fall of req has passed through bf33_dly_1, its inverter and the C-element, the C-element sees !G1 = 0 and !req_d = 1 and keeps done_n low. C then stays high and fack never rises, so the handshake deadlocks. A frz that rises slightly later can catch done_n while it switches and put a runt pulse on C. fack is low from the release on and shows nothing about the return, and no minimum low time of frz is specified. done_n rises only after the falls of both frz and req have passed through the controller, so rdy high is the condition to use.

Reset and hold
~~~~~~~~~~~~~~

While rst is high, done_n is 0, so C is high whatever the mutex grants and no output floats. rdy is low during reset. frz and req must be low when rst falls. done_n then rises, and rdy shows that the controller is ready.

hold and frz are arbitrated by bf33_mutex2_1. A hold that arrives during a freeze waits until frz falls, and a freeze that arrives during a hold waits until hold falls. C therefore never carries a runt pulse from a change of mode. While hold is granted, G1 is low and C stays high, so the cluster works as plain static gates.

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
     - From C at a frozen gate falling through 10% of vdd to the first of that gate's inputs leaving its old rail by 10% of vdd. The sender changes a and b and raises req as fack rises through 50%.
   * - release_margin
     - at least 50 ps
     - From the last input of a frozen gate coming within 10% of vdd of its final rail to C at that gate rising through 10% of vdd. The release is timed from req through bf33_dly_1.
   * - Output valid time
     - datasheet figure
     - From fack falling through 50% to the last of y[3:0] and par coming within 10% of vdd of its final rail

Each figure is the worst case over every frozen gate and every transition of the frozen run of frz16_timing. C is timed at 10% of vdd on both edges because the footer can still conduct well below 50% of vdd. At slow_3p0V_125C, for example, a C edge falling at 12 mV/ps is still at 0.9 V 50 ps after it crosses 1.5 V.

Testbenches
-----------

The four data inputs take 16 values, which give 256 ordered transitions. 240 of these change at least one input.

frz16_timing runs the frozen handshake over all 240 transitions that change an input, and freeze_margin, release_margin and the output valid time are taken from them. Every value is entered and left 15 times, so the 240 transitions can be run as one chain of cycles. The testbench sender raises frz as soon as rdy rises, which is the earliest time the handshake allows. The bench also raises rst while frz is high and requires C high and fack low.

frz16_current runs 64 transitions, drawn once with a fixed seed from all 256, once frozen and once with hold asserted. It counts the output transitions beyond the first of each cycle for glitches_removed (at least 50%) and compares the peak supply current of the two runs for peak_current_ratio (at most 80%, a stretch row).

The margins are checked once against the same bench on the schematic, and the glitch counts against Icarus Verilog on the same vectors.

Layout
------

The macro is tiled in rows of bf33 cells on bf33_site, with a routing channel between every two rows. Every row has its own rails and starts and ends with bf33_tap_1. Cells keep Metal2 free, so a net can reach either channel of its row, and a net that spans rows crosses a row on a Metal2 feedthrough track over the cells. A global step assigns every net to channels and feedthrough tracks. Each channel is then routed by the left-edge algorithm with a vertical constraint graph, and constraint cycles are broken with doglegs. Branches are Metal2 on the 0.48 um grid and trunks are Metal3 on the 0.42 um grid.

ThickGateOx covers the whole macro, channels included, because a channel narrower than 0.86 um would otherwise break TGO.e between the rows. Metal2 straps join the rails at both macro edges and carry the VDD and VSS pins. Signal pins are on Metal2 or Metal3 at the macro boundary.

``make macro`` writes the GDS, the LEF (CLASS BLOCK) and the schematic. The schematic is generated from the macro's structural Verilog, never from the layout. The LEF and the schematic are committed.
