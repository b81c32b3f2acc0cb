bf33_dly_1
==========

bf33_dly_1 is a delay element. Y follows A, with the rising edge delayed by about twenty inverter delays and the falling edge passed in about three. It is the low-overhead delay element of "Glitch Power Minimization by Selective Gate Freezing" (section III-B, Fig. 4), which limits the current into one node with a long-channel device and restores the edge with a minimum-length stage. In bf33_frz16 it delays req into req_d, so the release of C waits for the data that req bundles, and the return to zero is not slowed.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - A
     - input
     - data in
   * - Y
     - output
     - A, its rising edge delayed
   * - VDD, VSS
     - supply
     - 3.3 V and ground

Circuit
-------

A rising A turns XMPX off and the long NMOS chain on, and the chain discharges the slow node X. A fast inverter makes B = !A, which turns the output pull-down XMNY off at once. Y therefore floats low until X has fallen far enough for the output PMOS XMPY to pull it up. A falling A raises B, and XMNY pulls Y down within a few inverter delays, while XMPX recharges X.

.. list-table::
   :header-rows: 1

   * - devices
     - gate
     - between
     - W (um)
     - L (um)
   * - XMNX1, XMNX2, XMNX3
     - A
     - X and VSS, in series through n1 and n2
     - 0.30
     - 3.00 each
   * - XMC
     - X
     - VSS on both sides
     - 0.80
     - 1.00
   * - XMPX
     - A
     - X and VDD
     - 2.00
     - 0.45
   * - XMPB, XMNB
     - A
     - B and the rails
     - 0.60, 0.30
     - 0.45
   * - XMPY
     - X
     - Y and VDD
     - 2.00
     - 0.45
   * - XMNY
     - B
     - Y and VSS
     - 0.50
     - 0.45

The choices below were made on the schematic with ngspice at both corners, with the cell and bf33_inv_1 each driving one bf33_inv_1 input and the input ramp of the dly_ratio bench. Those sizing runs are not kept in the repository. The figures of the drawn cell are in the section Figures.

The output pull-down takes B, not X. With an ordinary inverter on X, both output devices conduct for the whole slow fall of X, and that cell took 3.91 times the energy of bf33_inv_1 at typ_3p3V_25C and 4.03 times at slow_3p0V_125C, against 2.18 and 2.21 times with the pull-down on B. The price is that Y floats low while X falls, for at most the rising delay, because the pull-down has let go before the pull-up takes over.

The long device is one gate line over three rows of Activ, so its 9 um of channel take 3.0 um of the cell's width. The three segments are three series devices to the extractor and to LVS, with n1 and n2 as bare diffusion. They delay the edge more than one 9 um device, because the channel must fill with charge from VSS before X can fall: one straight device of 9 um gave 16.2 inverter delays, and the fold gives 19.0. XMC adds gate capacitance to X at a smaller cost in width than a longer chain. It is in inversion while X is high, which is where the delay is made.

XMPX is 2 um wide, so that X is back at VDD before XMNY turns on. With 0.5 um the falling edge found XMPY still on, and the cell took 2.85 times the energy of bf33_inv_1 at typ_3p3V_25C.

Layout
------

The cell is 14 sites wide (6.72 by 6.30 um, 42.336 um2), 4.67 times the area of bf33_inv_1. The three rows of the chain sit under one GatPoly rectangle in the n band, 0.25 um apart, because the kit's Gat.b1 holds between them and joined by Activ bridges at alternate ends. X is contacted at the free end of the top row and VSS where the bottom row leaves the fold. The bottom row runs on under XMC to XMNB. XMC and XMNY hang from the top of the n band, and XMPX and XMPB take their gates from columns of the chain's poly. All wiring is Metal1 and GatPoly, and Metal2 stays free. bide/cells.py draws the cell from the schematic's sizes and refuses a chain that does not fold into three equal segments on one gate net.

Figures
-------

The dly_ratio bench (benches/dly_ratio.sp) drives bf33_dly_1 and bf33_inv_1 from one ramp with the 0.174 ns slew of the Liberty grid. Each cell has its own supply source and drives one bf33_inv_1 input. The input rises at 1 ns and falls at 31 ns, and the run ends at 51 ns. Before each edge and at the end, Y of both cells and X of the delay element must lie within 1% of vdd of their rails, or the bench prints no figure.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - delay_x
     - the rising delay of bf33_dly_1 (A's 50% point to Y's last 50% crossing) over the rising delay of bf33_inv_1
   * - energy_x
     - the charge drawn from each cell's own supply over the whole cycle, times vdd, bf33_dly_1 over bf33_inv_1

.. list-table::
   :header-rows: 1

   * - corner
     - delay_x
     - energy_x
     - rise / fall of bf33_dly_1 (ps)
     - rise / fall of bf33_inv_1 (ps)
     - energy, bf33_dly_1 / bf33_inv_1 (fJ)
     - input charge, bf33_dly_1 / bf33_inv_1 (fC)
   * - typ_3p3V_25C
     - 19.22
     - 2.311
     - 1766.1 / 180.5
     - 91.90 / 58.90
     - 280.2 / 121.3
     - 62.15 / 19.65
   * - slow_3p0V_125C
     - 25.58
     - 2.532
     - 2877.1 / 246.3
     - 112.48 / 84.77
     - 216.8 / 85.6
     - 54.48 / 17.12

The figures are from `signoff run signoff/bf33.toml` on the extracted netlists on 2026-12-20. Both stretch rows are met at both corners (at least 16 inverter delays, at most 3 inverter energies), beside the paper's 16 and 3. The area ratio of 4.67 stands beside the paper's 4.

The input charge is not in energy_x, because it comes from the driver. The long gates make the input 3.1 times as heavy as that of bf33_inv_1 (18.5 fF against 5.95 fF in the typical Liberty), so a driver spends 205 fJ a cycle on it at typ_3p3V_25C against 65 fJ for the inverter. Counted with the cells' own energy, the ratio is 2.6. The rising output slew is 309 ps at typ_3p3V_25C and 498 ps at slow_3p0V_125C in the bench. At one bf33_inv_1 input the typical Liberty gives 244 ps against 67.5 ps for bf33_inv_1, because Y follows XMPY as X falls, and the cell that Y drives draws its own short-circuit current for that time.

The bench measures one cycle from a DC start. A second cycle, in a one-off run on the schematic that is not kept, rose 3% sooner at typ_3p3V_25C and 1.1% sooner at slow_3p0V_125C, and the energy differed by less than 0.05%. n1 and n2 are pulled below VSS by the fall of A and creep back slowly, which may account for it. The cause was not run down.

Cross-checks
------------

tests/test_dly_ratio.py runs the deck through bide/bench.py at both corners and compares its figures with second calculations.

.. list-table::
   :header-rows: 1

   * - figure
     - compared with
     - typ / slow
     - bound
   * - rise of bf33_dly_1
     - the integral of C_X dV / I(V) from vdd down to the level of X as Y crosses 50%, with I(V) from a DC sweep of X with A high and C_X from the gates, junctions, overlaps and wires on X
     - 1.353 / 1.292
     - 0.8 to 1.25
   * - rise of bf33_dly_1
     - the same integral plus R C / 2 of the chain's channel, with R from the slope of the same sweep below 0.1 V and C the chain's gate capacitance
     - 0.922 / 0.886
     - 0.8 to 1.25
   * - delay_x
     - the same two sums over the rise of bf33_inv_1 that the typical and slow Liberty give at one bf33_inv_1 input
     - 1.263 / 1.231 for the integral alone, 0.861 / 0.845 with RC/2
     - 0.8 to 1.25
   * - energy of bf33_dly_1
     - the sum of C V^2 over X, B and Y with its load, each C from gates, junctions, overlaps and wires, with the overlaps and wires to a net that moves the other way counted twice
     - 1.024 / 0.959
     - 0.8 to 1.25
   * - energy of bf33_inv_1
     - C V^2 of its output and its load
     - 1.084 / 0.926
     - 0.8 to 1.25

The integral alone misses the rise at both corners and delay_x at typ_3p3V_25C, and those three cases stay in tests/misses. It leaves out the time for the chain's channel to fill, during which X gives charge to the channel instead of falling. A probe of the schematic showed A's rise push X to 3.6 V and n1 to 4.4 V before the discharge began. With the chain's RC/2 added, the rise lies inside the bound at both corners. The rise of bf33_inv_1 in the bench is also held to the rise that the Liberty gives it at one bf33_inv_1 input (1.072 / 1.049), and its fall lies outside that bound (0.687 / 0.791). The sum with RC/2 alone could not tell the inverter's edges apart at slow_3p0V_125C, where they differ by a factor of 1.33. The same module checks that delay_x taken with either falling delay in place of a rising one lies outside the bound of the integral alone, and it runs the deck on stand-ins with known delays and energies (tests/cases/dly_standin.spice) to test its measures, its last-crossing rule in both orders and each of its refusals.
