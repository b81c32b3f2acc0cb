Design review
=============

The tables below hold the findings of three reviews of the plan of the bf33 library and its macro bf33_frz16: the case that fails, its severity, the fix or the reason for none, and the test or run that will check it. Every cell of the first release is built: bf33_inv_1, bf33_buf_1, bf33_buf_4, bf33_nand2_1, bf33_tie_1, bf33_fnand2_1, bf33_fnor2_1, bf33_faoi21_1, bf33_c2_1, bf33_c2r_1, bf33_mutex2_1, bf33_dly_1, bf33_tap_1, bf33_fill_1 and bf33_fill_2. They pass the signoff drc, abutment, lvs, pex, lef, original, logic, liberty, rebuilt and faults checks at both corners, and the routed check on a block of all fifteen (`.ci/run` on a clean clone, 2026-12-20, commit 6b56fab). The arcs check passes for every table but one of bf33_mutex2_1 (R1 to G1 under !R2, rising), which stands in signoff/pending with a second simulation in its place. The benches frozen_bump, frozen_hold, mutex_race, fgate_delay and dly_ratio have been run on the extracted netlists at both corners, and the macro's benches are not written yet. Where a test does not exist yet, the table gives the key under which signoff/pending lists it. The figures of the first review come from its schematic-level ngspice runs of sg13_hv devices without extraction. The cases of the second review were worked out from the controller equations and by arithmetic. Only case 1 was simulated, on a behavioural Icarus Verilog model of the controller equations that is not kept in the repository, because the cells it needs are not drawn yet. The third review covered the macro's function, its fack output, its channels and the cost of its benches, and its first case was worked by mapping the function with Yosys and ABC and the others by ngspice and Icarus Verilog runs that are not kept in the repository.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 24 7 25 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The F-Gate Liberty had no three-state arcs from the data pins.
     - While C is low on bf33_fnand2_1, A and B move Y into and out of Z, and the signoff liberty check reports those arcs as missing.
     - high
     - Every input that appears in ``three_state`` gets a ``three_state_enable`` and a ``three_state_disable`` arc. The arcs are characterised and carried into the Verilog specify block.
     - signoff liberty and arcs on every F-Gate. They pass on bf33_fnand2_1, whose Liberty holds both arcs from A, B and C and whose specify block gives Verilog's six delays for each. signoff does not simulate three_state_disable, so tests/test_crosscheck.py holds the disable delay of C against a DC sweep. bf33_fnor2_1 and bf33_faoi21_1 carry the same arcs from every input of their ``three_state`` conditions (A, B and C, and A1, A2, B and C), and pass liberty and arcs at both corners in `.ci/run` on a clean clone on 2026-12-20 (commit 72302a3).
   * - 2
     - The routed block needed every cell, but CI runs it second.
     - A block made from the bf33_frz16 netlist cannot exist before bf33_fnor2_1, bf33_faoi21_1, bf33_mutex2_1, bf33_dly_1 and the macro are built.
     - high
     - The block's netlist is generated from the cell list and grows with it. Once bf33_frz16 exists, the block is the macro plus one instance of each row cell that the macro does not use.
     - signoff routed on every landing. bide/block.py writes the block's netlist from the cell list, with six copies of every cell with signal pins, and the flow places the tap and fill cells. tests/test_block.py holds that every row cell of the configuration is instantiated or placed by the flow and that no input floats. In `.ci/run` on a clean clone on 2026-12-20 (commit 72302a3) the block of all fourteen cells passed the routed check. The macro is not built yet, so the block is not made from its netlist (brief:macro:bf33_frz16).
   * - 3
     - restored_level could not pass on a floating-low output.
     - On a frozen bf33_fnand2_1 whose output floats low, any input move turns on a pull-up. A 50 ps input pulse at tt left the output at 2.3 V and fully switched the inverter it drives.
     - high
     - frozen_bump and restored_level bound the floating-high state only. The datasheet states that a floating-low output passes a rising glitch ("Glitch Power Minimization by Selective Gate Freezing", section III-A).
     - frozen_bump bench and the datasheet. The bench raises A and B into the pull-down condition in every order at the 7 input slews of the Liberty grid. At typ_3p3V_25C and slow_3p0V_125C the inverter's output stayed within 1.63% and 2.26% of vdd of VSS (restored_level, at most 10%), and the floating output rose 21.64% and 22.99% of vdd above VDD (frozen_bump, a stretch row of at most 25%), in `signoff run signoff/bf33.toml` in `.ci/run` on 2026-12-20 (commit 72302a3), with the PMOS of bf33_fnand2_1 widened from 2.0 to 2.5 um for the rise penalty. With 2.0 um they were 1.52%, 2.12%, 20.70% and 21.88% on 2026-12-19. doc/datasheet.rst states under Frozen outputs that a floating-low output passes a rising glitch.
   * - 4
     - A hold_time of 100 us failed at slow_3p0V_125C with the footer in either place.
     - A floating-low output reached 10% of vdd after 52 to 63 us with the footer next to the output. With the footer at VSS it took 95 to 136 us, but a floating-high output then dropped by 31% when the inputs rose.
     - high
     - The footer is placed next to the output. The self-timed release and rst bound a freeze to nanoseconds, so hold_time asks for 10 us on the floating-low state.
     - frozen_hold bench and its leakage cross-check. With no load on the output and C falling at the slowest slew of the grid, the output left 10% of vdd after 15.2 us at slow_3p0V_125C and 2943 us at typ_3p3V_25C (hold_time, at least 10 us), in `signoff run signoff/bf33.toml` in `.ci/run` on 2026-12-20 (commit 72302a3), with the 2.5 um PMOS of bf33_fnand2_1 (17.0 us and 3292 us with 2.0 um on 2026-12-19). The sum of C dV / I over a DC sweep of the held output agrees within 1% at both corners (tests/test_frozen.py). The review's 52 to 63 us did not name a load. A one-off run at slow_3p0V_125C with one bf33_inv_1 on the output and 2.0 um PMOS, not kept in the repository, gave 41.6 us.
   * - 5
     - rst froze the cluster instead of clearing it.
     - With frz high during reset, done = 0 gave C = !G1 = 0 for the whole reset, and fack told the sender to launch.
     - high
     - bf33_c2r_1 holds done_n and rst clears it. C = !(G1 & done_n) is then high during reset whatever the mutex grants.
     - Reset case of frz16_timing (rst raised while frz is high, C high and fack low required). bf33_c2r_1 is built, and the signoff logic check at both corners takes its extracted netlist through every input state, R high among them, against its Verilog model and Liberty ``statetable`` (R high gives Y = 0 whatever A and B hold). The bench case is not built yet, listed in signoff/pending as brief:bench:frz16_timing and brief:macro:bf33_frz16.
   * - 6
     - The channel router could not reach both rows of a flipped pair.
     - Two rows that share a VDD rail face different channels, so a net between them has no route.
     - high
     - A channel lies between every two rows. Cells keep Metal2 free, and a global step assigns each net to channels and to Metal2 feedthrough tracks over the cells.
     - Router tests on cases of several rows, signoff drc and lvs on the macro. Not built yet, listed in signoff/pending as brief:macro:bf33_frz16.
   * - 7
     - Layout-only faults were refused or made harmless.
     - The generator takes its sizes from the schematic, so a patch to the layout description alone is refused or redrawn, and the fault never reaches the layout that signoff checks.
     - medium
     - A build step damages the built GDS instead. It deletes the footer's GatPoly, or it exchanges the A and C labels, and either fault must fail lvs:bf33_fnand2_1. Each fault names its item, so only that item is run again.
     - signoff faults. The four faults of bf33_fnand2_1 are [[fault]] entries in signoff/bf33.toml, and each failed its named item in `.ci/run` on 2026-12-19: the two layout faults failed lvs:bf33_fnand2_1, and the two schematic faults failed logic:bf33_fnand2_1.
   * - 8
     - Bench figures had no second check, and one bench could not fail.
     - A floating-high output never decays, so a hold bench on that state passes whatever the cell does.
     - medium
     - frozen_hold measures the floating-low state. Each bench figure is compared once with an independent estimate: hold_us with a leakage calculation from a DC run, the bump with charge sharing between the output and the stack, the margins with the same bench on the schematic, and the glitch counts with Icarus on the same vectors.
     - Cross-check tests. tests/test_frozen.py compares the floating-high bump with the charge that one edge pushes into the held output over the output's capacitance (ratio 0.854 at typ_3p3V_25C, 0.893 at slow_3p0V_125C), the restored level with R C dV/dt of the inverter (0.888 and 0.788, the second a miss listed in tests/misses) and hold_us with the off-current sum (1.018 and 1.017), each within 0.8 to 1.25. frozen_hold measures the floating-low state. The frz16 benches are not written yet, listed in signoff/pending as brief:bench:frz16_timing, brief:bench:frz16_current and brief:crosscheck:benches.
   * - 9
     - A narrow channel broke TGO.e.
     - A channel of one or two trunks leaves 0.42 or 0.84 um between the ThickGateOx of its two rows, less than the 0.86 um that TGO.e asks for.
     - low
     - ThickGateOx covers the whole macro, channels included.
     - signoff drc on the macro. Not built yet, listed in signoff/pending as brief:macro:bf33_frz16.
   * - 10
     - CI could not end within 60 minutes on 2 cores.
     - Plain 40 ns transients at 49 grid points for 28 arcs at 2 corners cost about 80 core-minutes, and every fault ran whole checks again.
     - high
     - Characterisation gets a budget of 20 core-minutes, with each transient sized from its own arc. Faults run only the item they name, the macro benches run a fixed number of cycles, and the budget has a column for 2 cores.
     - Step times in the CI log, and the core-minutes that ``make lib`` prints. The characteriser sizes each transient from its arc and took 0.12 core-minutes for bf33_inv_1 and bf33_tap_1 at both corners in ``.ci/run`` on a clean clone on 2026-12-19, which projects to 3.4 core-minutes for about 28 arcs at two corners. The three-state and statetable arcs and the block are built since. A fast input ramp held a step of 1.55 ps over every edge of its sequence, so the step now follows the output's time constant and is held to a twentieth of the ramp only along a measured ramp. The characterisation of bf33_inv_1, bf33_fnand2_1, bf33_c2_1, bf33_c2r_1, bf33_mutex2_1, the tap and the fills at both corners then took 11.39 core-minutes in ``.ci/run`` on a clean clone on 2026-12-20 (commit aaf3e56, 64 edges, 111 s on 8 workers), where the two new cells alone had taken 23.9 core-minutes with the old step on their schematics in a run on 3 workers the same day. With bf33_buf_1, bf33_buf_4, bf33_nand2_1, bf33_tie_1, bf33_fnor2_1 and bf33_faoi21_1 added, the whole library took 10.45 core-minutes in ``.ci/run`` on a clean clone on 2026-12-20 (commit 72302a3). Each sequence now starts from the operating point of its state in place of a walk from power-up, and the sequences run at reltol 1e-3, so the fifteen cells took 8.38 core-minutes on 8 workers on a quiet host (``make views`` at commit 5ca8b7f on 2026-12-20) against 13.57 for commit 7ad886f on the same host just before. The make log gives each cell's retried points, simulated time and time points beside its core-minutes, and the pool takes one worker for each core that the build may run on. The macro is not built yet (brief:macro:bf33_frz16). The budget counts two corners and must be worked out again when brief:corner:fast is added. The frozen run of frz16_timing grows from 64 to 240 cycles (second review, case 2), and the macro step must still fit.
   * - 11
     - freeze_margin and release_margin measured the sender, not the macro.
     - With the delay started from fack, a sender that launched 1.2 ns late saw C released in the middle of a glitch, and one that launched at once had only 28 to 44 ps of freeze margin.
     - medium
     - bf33_dly_1 starts from req, so the data are bundled with req. freeze_margin is taken with the sender launching as fack crosses 50%. The levels and the set of transitions were changed again by cases 2 and 3 of the second review.
     - frz16_timing bench. Not built yet, listed in signoff/pending as brief:bench:frz16_timing. bf33_dly_1 is built.
   * - 12
     - glitches_removed had no support in the design.
     - A frozen gate removes only the hazards that pull its output low and back. A 0-1-0 hazard passes through, only delayed.
     - medium
     - The polarity of each last-level gate is chosen from a unit-delay hazard analysis of the network. frz16_current runs 64 transitions drawn once with a fixed seed.
     - The unit-delay hazard analysis of bide/hazard.py chose the network among the 400 that fit the cluster, and in that analysis freezing removes 71 of the 80 transitions beyond the first at its last level (88.8%) over the 240 changes. With real delays glitches_removed fails on this network (page "bf33_frz16 freezable cluster", section Network). tests/test_frz16_hazard.py runs the search again in ``make test`` and tests the analysis on hand-worked changes, and tests/test_frz16_hazard_icarus.py repeats the counts gate by gate in Icarus Verilog. The frz16_current bench, which counts glitches with real delays on the extracted macro, is not built yet, listed in signoff/pending as brief:bench:frz16_current.
   * - 13
     - Smaller points.
     - Five outputs had four restoring inverters, the load of the delay element was not named, and done rose before C was released.
     - low
     - Five bf33_inv_1 restore the outputs, and every ratio is taken at one bf33_inv_1 input. done_n stays internal, and the sender samples only after fack falls. Its buffered copy rdy is now a port that starts the next cycle (second review, case 1). The parity output was dropped in the third review (finding 17), so four bf33_inv_1 now restore y[3:0].
     - The dly_ratio bench, whose ratios are taken at one bf33_inv_1 input. tests/test_frz16_handshake.py samples y only after fack falls and raises frz again as soon as rdy rises, in Icarus Verilog. signoff logic on bf33_frz16 is not built yet, listed in signoff/pending as brief:macro:bf33_frz16.

One point of the first review is left as it is. peak_current_ratio may sit near 100%, because the launch spike of the front gates is the same in the frozen and the held run. It stays a stretch row, and the figure is reported as measured.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 24 7 25 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Raising frz again too soon deadlocks the controller, and no port shows when the controller is ready.
     - After a release, G1 = 1, req_d = 1 and done_n = 0. If the sender lowers frz and req and raises frz again before the fall of req has passed through bf33_dly_1, the inverter and the C-element, the C-element sees !G1 = 0 and !req_d = 1 and holds done_n = 0. C stays high, fack never rises, and the sender waits for ever. A slightly later frz can catch done_n mid-switch and put a runt on C. fack has been low since the release, so it cannot show that the return is complete. A behavioural Icarus Verilog model of the controller equations (ideal mutex, 1 ns rising and 0.3 ns falling delay in bf33_dly_1, 50 to 60 ps gate delays) was run once with frz raised again 30 ps after the release returned. done_n stayed low, C high and fack low to the end of the run. The model is not kept, because it tests no built part.
     - high
     - A new output rdy, buffered from done_n, is high once the controller is ready for the next freeze. The sender raises frz only while rdy is high.
     - rdy is a port of the macro's netlist, and tests/test_frz16_handshake.py raises frz as soon as rdy rises in all 240 cycles of its Icarus Verilog run, with no deadlock. frz16_timing, which does the same on the extracted macro, is not built yet, listed in signoff/pending as brief:review2:1 and brief:bench:frz16_timing.
   * - 2
     - release_margin was taken on 64 of the 256 transitions, so the slowest arrival can be missed.
     - If four transitions excite the slowest path, a draw of 64 from 256 misses all four with a probability of (192 x 191 x 190 x 189) / (256 x 255 x 254 x 253), about 31%. The fixed seed repeats the omission on every run.
     - medium
     - The frozen run of frz16_timing takes all 240 transitions that change an input, and freeze_margin, release_margin and the output valid time are taken from them. frz16_current keeps the 64 drawn transitions.
     - frz16_timing bench. Not built yet, listed in signoff/pending as brief:review2:2 and brief:bench:frz16_timing.
   * - 3
     - Both timing margins had no voltage levels, so they can pass while the footer conducts.
     - At slow_3p0V_125C, a C edge falling at 12 mV/ps is still at 0.9 V 50 ps after it crosses 1.5 V (50% of vdd), and the footer can still conduct at that gate voltage. A margin timed at 50% would then pass while a frozen output can still be pulled down.
     - medium
     - C is timed at 10% of vdd on both edges. For freeze_margin an input is timed when it first leaves its old rail by 10% of vdd, and for release_margin when it last comes within 10% of vdd of its final rail.
     - frz16_timing bench. Not built yet, listed in signoff/pending as brief:review2:3 and brief:bench:frz16_timing.

Third review
------------

The cases of the third review are numbered on from the sixteen findings before them.

.. list-table::
   :header-rows: 1
   :widths: 4 16 24 7 25 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 17
     - The multiplier with a parity output did not fit in the 16 gates of the cluster.
     - Yosys and ABC map the 2-bit by 2-bit multiplier and the parity of its product onto NAND2, NOR2 and AOI21 in 13 gates and 2 inverters. Five restoring inverters would leave only 11 of the 16 places for F-Gates.
     - high
     - The parity output is dropped. The macro computes y[3:0] = a * b with twelve F-Gates and four restoring bf33_inv_1.
     - The macro's netlist, with twelve F-Gates and four bf33_inv_1, whose gate counts are tested in tests/test_frz16_hazard.py. The Icarus Verilog handshake testbench tests/test_frz16_handshake.py checks y = a * b after every one of the 240 changes of a and b. Both tests are run by ``make test``.
   * - 18
     - freeze_margin depended on the load on fack.
     - A single bf33_inv_1 that makes fack from C switches near 50% of vdd, and at slow_3p0V_125C C takes another 93 to 97 ps to fall from 50% to 10% of vdd. With 1, 5, 10 and 23 fF on fack, freeze_margin came out at -33, 6, 43 and 130 ps.
     - high
     - fack is made from C at the far end of its net through three inverting stages (far_inv, a bf33_inv_1, and fack_buf, a bf33_buf_1). They are sized for fack to cross 50% of vdd at least 50 ps after C reaches 10% of vdd with no load on fack. More load only adds to the margin, so frz16_timing runs with fack unloaded.
     - frz16_timing bench with no load on fack. Not built yet, listed in signoff/pending as brief:review3:18.
   * - 19
     - Icarus Verilog could not count the glitches of a frozen run.
     - Icarus Verilog on this machine refuses trireg nets, so a frozen F-Gate output is z and its restoring inverter gives x. A bf33_fnand2_1 frozen with its output low and then pulsed low on A gave 1, x, 0, x, 1 on the inverter's output, where the circuit's output falls once and stays low until the release. A one-off run with the cells' Verilog models, not kept in the repository, gave the same sequence.
     - medium
     - The macro's Verilog keeps the z and the x, its vectors mark the frozen steps as not judged, and every testbench samples y after fack falls. The glitch count of a frozen run is cross-checked against a model in which a frozen gate may rise but otherwise holds its level, and that model is tested on the pulse case above.
     - tests/test_frz16_handshake.py samples y after fack falls and is run by ``make test``. The cross-check of the frozen glitch count with that model, and its test on the pulse case, are not built yet, listed in signoff/pending as brief:review3:19.
   * - 20
     - Nothing limited how long the outputs could float.
     - A sender that stalls after raising frz keeps C low for as long as it stalls, and hold waits in the mutex behind the freeze. At slow_3p0V_125C a floating-low output leaked to 10% of vdd in 17 us with no load and in 42 us with one bf33_inv_1 input.
     - medium
     - Lowering frz without raising req aborts the freeze and releases C. frz may stay high without a launch for at most hold_time. The page "bf33_frz16 freezable cluster" states that hold cannot end a freeze.
     - The abort case and rst raised while frz is high are run in Icarus Verilog by tests/test_frz16_handshake.py, which ``make test`` runs. The abort case of frz16_timing on the extracted macro is not built yet, listed in signoff/pending as brief:review3:20.
   * - 21
     - A channel of one trunk shorted VDD to VSS.
     - Each rail reaches 0.22 um into the channel, so a 0.42 um channel between a VDD and a VSS rail overlaps them by 0.02 um. Facing rails of different nets need a channel of 0.62 um.
     - medium
     - The rows alternate in orientation, so the rails that face each other across a channel carry the same net. A channel either merges the facing rails and NWells or keeps them apart by M1.b and NW.b.
     - Router tests, and signoff drc and lvs on the macro. Not built yet, listed in signoff/pending as brief:review3:21.
   * - 22
     - The 2-core CI budget had no line for the macro benches.
     - A stand-in macro of 144 devices took 0.65 to 2.1 s of one core for each cycle at slow_3p0V_125C, so the 240 cycles of one chain cost 2.6 to 8.5 core-minutes for each corner, before extraction.
     - medium
     - The budget gets a line for the macro benches, with slack in its 2-core column. frz16_timing runs its chains from reset in parallel as a command bench, and the schematic cross-check runs only the transitions that set each margin.
     - The step times in the CI log, once frz16_timing exists. Not built yet, listed in signoff/pending as brief:review3:22.
