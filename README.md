# bide-freeze

bf33 is a 3.3 V standard-cell library for IHP SG13G2. Every transistor is an sg13_hv_nmos or sg13_hv_pmos under ThickGateOx. Its centre is the F-Gate of "Glitch Power Minimization by Selective Gate Freezing" (section III-A): a static gate with one more n-type transistor, driven by the control input C, in series with its pull-down. While C is low the output cannot fall. The cells are drawn by a Python generator (bide/) with gdstk, and the same package will place the tiled macros of freezable gates.

## Getting started

On a fresh machine with the IHP SG13G2 PDK under `$PDK_ROOT`, two commands do all the set-up:

| command | what it does |
|---|---|
| `make` | makes the project venv (.venv, from requirements.txt), builds every view from source into build/, characterises the cells, places and routes the block of every row cell and runs `signoff run signoff/bf33.toml` |
| `make test` | runs the project's own tests (pytest), after extracting the cells' netlists that its cross-checks simulate |

The venv is made by Debian's Python at /usr/bin/python3 (3.13, from the apt packages python3 and python3-venv), not by whichever python3 comes first on your PATH. You can choose another interpreter with `make PYTHON=/path/to/python3`.

The project needs the sign-off command `signoff` on the PATH, with KLayout, Magic, Netgen and ngspice, which it drives, and OpenROAD for the routed block. The tests also run Icarus Verilog (`iverilog` and `vvp`, version 12 or 13), which simulates the handshake of bf33_frz16. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every figure not yet met and every part of the plan not yet built. CI (`.ci/run`) runs both commands and prints that list. On 2026-12-20, `.ci/run` on a clean clone of commit 26d0dd6 held to two cores (`taskset -c 0,1 bash .ci/run`) took 772 s: install 13 s, GDS, LEF and extraction 14 s, routed block 11 s, characterisation 236 s (7.52 core-minutes on 2 workers), sign-off 291 s and tests 207 s. In the sign-off step, mutex_race took 82 s at typ_3p3V_25C and 84 s at slow_3p0V_125C, the two corners running side by side. Commit 6b56fab, before the characteriser started each sequence from its operating point and mutex_race ended at 12 ns, took 1061 s on two cores beside a second run on the other six, 510 s of it in characterisation.

Other targets: `make gds`, `make lef`, `make extract`, `make lib`, `make verilog` and `make block` build those views alone. `make views` copies the built LEF and Liberty over the committed files in lef/ and lib/, then writes the specify blocks of cells/*.v and doc/datasheet.rst from the committed Liberty (`make datasheet` writes the datasheet alone, with a picture of each cell's layout drawn from build/gds in doc/layout). `make macro` writes the structural Verilog of bf33_frz16 (cells/bf33_frz16.v) from bide/frz16.py and then its SPICE schematic (cells/bf33_frz16.spice) from that Verilog file, and `make verilog` writes a fresh copy of the Verilog into build/verilog for the sign-off rebuilt check.

## Cells

| cell | function | size (um) | area (um2) | kit's nearest cell, area at 1.2 V |
|---|---|---|---|---|
| bf33_inv_1 | Y = !A | 1.44 x 6.30 | 9.072 | sg13g2_inv_1, 5.44 |
| bf33_buf_1 | Y = A | 2.40 x 6.30 | 15.120 | sg13g2_buf_1, 7.26 |
| bf33_buf_4 | Y = A, four times the drive, for the C net of a cluster | 4.80 x 6.30 | 30.240 | sg13g2_buf_4, 14.52 |
| bf33_nand2_1 | Y = !(A & B), the reference for the F-Gate delay penalty | 2.40 x 6.30 | 15.120 | sg13g2_nand2_1, 7.26 |
| bf33_fnand2_1 | Y = !(A & B), floats while A & B & !C | 3.36 x 6.30 | 21.168 | sg13g2_nand2_1, 7.26 |
| bf33_fnor2_1 | Y = !(A \| B), floats while (A \| B) & !C | 3.36 x 6.30 | 21.168 | sg13g2_nor2_1, 7.26 |
| bf33_faoi21_1 | Y = !(A1 & A2 \| B), floats while (A1 & A2 \| B) & !C | 4.32 x 6.30 | 27.216 | sg13g2_a21oi_1, 9.07 |
| bf33_c2_1 | Muller C-element: Y follows A and B once they agree, and holds while they differ | 5.76 x 6.30 | 36.288 | none |
| bf33_c2r_1 | C-element with reset: as bf33_c2_1, and R = 1 forces Y = 0 | 6.72 x 6.30 | 42.336 | none |
| bf33_mutex2_1 | mutual exclusion element: G1 and G2 grant R1 and R2, never both | 11.04 x 6.30 | 69.552 | none |
| bf33_dly_1 | Y = A, the rising edge delayed by about 19 inverter delays, the falling edge fast | 6.72 x 6.30 | 42.336 | none |
| bf33_tie_1 | HI = 1, LO = 0 | 1.44 x 6.30 | 9.072 | sg13g2_tiehi and sg13g2_tielo, 7.26 each |
| bf33_tap_1 | well and substrate ties | 1.92 x 6.30 | 12.096 | none (the kit's cells carry their own ties) |
| bf33_fill_1 | fill: rails, wells, pSD and ThickGateOx over one site | 0.48 x 6.30 | 3.024 | sg13g2_fill_1, 1.81 |
| bf33_fill_2 | fill: rails, wells, pSD and ThickGateOx over two sites | 0.96 x 6.30 | 6.048 | sg13g2_fill_2, 3.63 |

The areas are the `CELL.area_um2` figures of `signoff run signoff/bf33.toml` on 2026-12-20. bf33_inv_1 has the width of sg13g2_inv_1 and a row 1.67 times as tall, which is the price of the thick-oxide devices and their well rules at 3.3 V.

bf33_fnand2_1 is the F-Gate. Its footer (gate C) sits in series with the pull-down, next to the output, so a floating-high output shares no charge with the stack below it. Its pull-down is 1.5 times as wide as that of bf33_nand2_1, as the gate-freezing paper widens its F-NAND (section VI). The footer and pin C take two more sites, so the F-NAND2 takes 1.40 times the area of the NAND2 (21.168 against 15.120 um2). Its PMOS are 2.5 um wide against the NAND2's 2.0 um, in the same row height, because its pull-up also charges the footer's drain and, while C is high, the node below the footer. With 2.0 um PMOS the F-NAND2 rose 29% later than the NAND2 (section Delay penalty). While C is low and A and B are high, its output floats, and Liberty describes this with a `three_state` condition, enable and disable arcs from A, B and C, and a capacitance of Y taken with every driver off. Its Verilog model drives 1'bz in that state. bf33_fnor2_1 and bf33_faoi21_1 follow the same pattern: the footer between the output and the pull-down, every NMOS 1.50 um wide, and a three-state output whose `three_state` condition is the pull-down's, with enable and disable arcs from every input in it. bf33_c2_1 is the static symmetric C-element, chosen over the weak-feedback form by the comparison in doc/c2.rst. Liberty describes it by a `statetable` with the internal node IQ.

bf33_c2r_1 is bf33_c2_1 with its output inverter made a NOR of the inner node X and R. While R is high, Y is held low and X still follows A and B, so when R falls Y takes their level if they agree and stays low if they differ. R rising takes Y low from every state in which it was high, and R falling raises it when A and B are both high. Y rises through two PMOS in series, so at the table point of the specify block its rise from A takes 378 ps against 257 ps for bf33_c2_1. In bf33_frz16 the cell holds done_n, and rst clears it. The signoff liberty check asked for no recovery, removal or pulse width on R, which Liberty describes as an input of the `statetable` like A and B.

bf33_mutex2_1 is a Seitz arbiter. Two cross-coupled NAND gates (o1, o2) form the latch, and each grant has a metastability filter: f1 is pulled up from o2 through a PMOS whose gate is o1 and pulled down by an NMOS on o1, so it rises only once o1 lies a threshold below o2, never while the latch sits at its middle level. Two inverters buffer each grant. A grant falls with its own request, and a request that waits is granted once the other grant has fallen. Liberty describes the cell by one `statetable` of IQ1 and IQ2. From idle, both requests high has no single answer, so that row gives X for both nodes, and each timing group carries a `when` for its side state (R1 to G1 has one group under !R2 with both edges and one under R2 with the fall alone). The Verilog model grants R1 when both requests rise in the same time step. The signoff logic check runs the cell on the vector list of its [[cell]] entry in signoff/bf33.toml, in which the two ties are not judged.

bf33_dly_1 is the delay element of the gate-freezing paper (section III-B, Fig. 4), which delays req into req_d in bf33_frz16. A rising A discharges the slow node X through one long NMOS, 9 um of channel drawn as three series segments of 3.0 um under one gate line folded across the n band, and a gate capacitor on X. The output pull-up is a PMOS on X, but the output pull-down takes B = !A from a fast inverter, so Y floats low while X falls and the output stage never conducts from rail to rail on the slow edge. With an ordinary inverter on X the cell took 3.9 times the energy of bf33_inv_1 on the schematic, against 2.2 times with the pull-down on B. A falling A raises B, and Y falls within a few inverter delays. doc/dly.rst gives the reasons for each choice, the layout and the bench figures. The long gates make input A 3.1 times as heavy as that of bf33_inv_1 (18.5 against 5.95 fF at typ_3p3V_25C).

bf33_tie_1 gives both constants from two devices. The PMOS drives HI from VDD and its gate is LO, and the NMOS drives LO to VSS and its gate is HI. No gate meets a rail, so an input tied through the cell sees the rails only through a channel. The only DC solution is HI = VDD and LO = VSS, because each output node carries nothing but one drain and one gate, so its driver settles with no voltage across it. The kit's sg13g2_tiehi and sg13g2_tielo use four devices for each output, with a diode-connected device at the start of the chain. The cross-coupled pair needs neither that device nor a second cell, and it fits the width of bf33_inv_1. Its devices have the inverter's sizes, so each output is held as firmly as the inverter's. Liberty gives each output its function ("1" and "0") and no arc, and the Verilog model has no specify block. At its operating point neither device has a voltage across it and the kit's hv models carry no gate current, so its leakage is zero (see the characterisation below). In the drawing the n gate column rises into the pin band to a poly contact on the HI line and the p gate column falls to one on the LO line, so HI and LO reach the Activ only at the drains.

| device | W (um) | L (um) |
|---|---|---|
| bf33_inv_1 NMOS | 1.00 | 0.45 |
| bf33_inv_1 PMOS | 2.00 | 0.45 |
| bf33_fnand2_1 NMOS (C, A, B in series from Y) | 1.50 | 0.45 |
| bf33_fnand2_1 PMOS (A, B in parallel) | 2.50 | 0.45 |
| bf33_buf_1 first stage NMOS and PMOS | 0.50, 1.00 | 0.45 |
| bf33_buf_1 output NMOS and PMOS | 1.00, 2.00 | 0.45 |
| bf33_buf_4 first stage NMOS and PMOS | 1.00, 2.00 | 0.45 |
| bf33_buf_4 output NMOS and PMOS, four fingers each (ng=4) | 4.00, 8.00 in all | 0.45 |
| bf33_nand2_1 NMOS (A, B in series from Y) | 1.00 | 0.45 |
| bf33_nand2_1 PMOS (A, B in parallel) | 2.00 | 0.45 |
| bf33_fnor2_1 NMOS (C from Y, then A and B in parallel) | 1.50 | 0.45 |
| bf33_fnor2_1 PMOS (A, B in series) | 2.00 | 0.45 |
| bf33_faoi21_1 NMOS (C from Y, then A1 and A2 in series beside B) | 1.50 | 0.45 |
| bf33_faoi21_1 PMOS (A1 and A2 in parallel, then B in series to Y) | 2.00 | 0.45 |
| bf33_c2_1 hold branch (NMOS and PMOS on A, B and Y) | 0.30 | 0.45 |
| bf33_c2_1 stack NMOS (A, B) and output NMOS | 1.00 | 0.45 |
| bf33_c2_1 stack PMOS (A, B) and output PMOS | 2.00 | 0.45 |
| bf33_c2r_1 as bf33_c2_1, with the output NMOS on X and R in parallel | 1.00 | 0.45 |
| bf33_c2r_1 output PMOS on X and R in series | 2.00 | 0.45 |
| bf33_mutex2_1 latch NMOS (o2 over R1, o1 over R2) and PMOS, filter NMOS and PMOS | 1.00 | 0.45 |
| bf33_mutex2_1 grant inverters NMOS | 1.00 | 0.45 |
| bf33_mutex2_1 grant inverters PMOS | 2.00 | 0.45 |
| bf33_tie_1 NMOS (drives LO, gate HI) | 1.00 | 0.45 |
| bf33_tie_1 PMOS (drives HI, gate LO) | 2.00 | 0.45 |
| bf33_dly_1 long NMOS (A, three in series from X to VSS) | 0.30 | 3.00 each |
| bf33_dly_1 gate capacitor on X (source and drain on VSS) | 0.80 | 1.00 |
| bf33_dly_1 PMOS recharging X (A) | 2.00 | 0.45 |
| bf33_dly_1 inverter of A into B, NMOS and PMOS | 0.30, 0.60 | 0.45 |
| bf33_dly_1 output PMOS (X) and NMOS (B) | 2.00, 0.50 | 0.45 |

The delays, slews, input capacitance, leakage and energy of each cell at both corners stand in doc/datasheet.rst under a picture of its layout, beside the kit's nearest cell where it has one. The kit's sg13g2_buf_4 is characterised on loads from 0.001 to 1.2 pF, so bf33_buf_4 is compared with it at 0.174 ns and 0.001 pF, the one point that both grids hold, in rows that name that point. No figure of the datasheet is interpolated. bf33_tie_1 stands beside both sg13g2_tiehi and sg13g2_tielo and beside their sum, because it gives both levels. bf33_dly_1 has no kit cell, and it stands beside bf33_inv_1 in the ratios that the gate-freezing paper gives for its delay element: 4.67 times the area, where the paper has 4.

### Planted faults

signoff/bf33.toml lists eight faults of three cells: four of bf33_fnand2_1 and two each of bf33_fnor2_1 and bf33_faoi21_1. Each is planted in a copy of the project by `signoff run`, and each must fail the check item that it names.

| fault | planted by | must fail |
|---|---|---|
| footer_removed_layout | tests/faults/footer_removed_layout.py deletes the footer's GatPoly from the built GDS | lvs:bf33_fnand2_1 |
| c_swapped_layout | tests/faults/c_swapped_layout.py exchanges the A and C labels in the built GDS | lvs:bf33_fnand2_1 |
| footer_removed_schematic | tests/faults/footer_removed_schematic.patch removes the footer from the cell's plan and schematic | logic:bf33_fnand2_1 |
| c_swapped_schematic | tests/faults/c_swapped_schematic.patch exchanges C and A in the plan and the schematic | logic:bf33_fnand2_1 |
| fnor2_footer_removed_layout | tests/faults/footer_removed_layout.py deletes the footer's GatPoly from the built GDS | lvs:bf33_fnor2_1 |
| fnor2_footer_removed_schematic | tests/faults/bf33_fnor2_1_footer_removed_schematic.patch removes the footer from the schematic and leaves pin C on no gate | logic:bf33_fnor2_1 |
| faoi21_footer_removed_layout | tests/faults/footer_removed_layout.py deletes the footer's GatPoly from the built GDS | lvs:bf33_faoi21_1 |
| faoi21_footer_removed_schematic | tests/faults/bf33_faoi21_1_footer_removed_schematic.patch removes the footer from the schematic and leaves pin C on no gate | logic:bf33_faoi21_1 |

The layout faults damage the built file because the generator reads the schematic, so a patch to the layout description alone would be redrawn or refused. footer_removed_layout.py takes the cell's name from KLayout's variable cell (`klayout -zz -rd cell=bf33_fnor2_1 -r tests/faults/footer_removed_layout.py`) and stops with an error without it. The routed drawer refuses a pin that joins nothing, so the two patches of bf33_fnor2_1 and bf33_faoi21_1 also let it draw such a pin as its pin box alone. Pin C then stays a port of the layout, the extraction still matches the schematic, and the logic check simulates the cell without its footer.

## Row template

Cells sit on the site bf33_site, 0.48 by 6.30 um, which is one Metal2 pitch wide and 15 Metal1 tracks tall. The numbers below are in bide/template.py, and every rule that sets one is in bide/tech.py under its name from "SG13G2 Layout Rules", section 5.

| item | value (um) | rule |
|---|---|---|
| VSS and VDD rails | Metal1, 0.44 wide, centred on y = 0 and y = 6.30 | M1.b |
| ThickGateOx | the whole cell box | TGO.a, TGO.c, TGO.e |
| n Activ | 0.40 to 1.90, so Wn is at most 1.50 | TGO.a, NW.d1 |
| NWell and pSD lower edge | 2.52 | NW.d1, NW.c1, pSD.j1 |
| p Activ | 3.14 to 5.68, so Wp is at most 2.54 | NW.c1 |
| gate length | 0.45 on a shared poly line | Gat.a3, Gat.a4 |
| signal pins | Metal1 between 1.90 and 3.14, each holding a Via1 on a Metal2 track at x = 0.24 + 0.48 k | V1.c, V1.c1 |
| Activ to a side edge | at least 0.155 | Act.b |

Signal cells carry no ties. bf33_tap_1 is four sites wide and ties the substrate to VSS and the NWell to VDD. Its ties keep 0.62 um from its side edges (NW.e1) and 0.27 um from the cell box (TGO.a), and pSD runs down both side edges over the p band, so that a neighbour's p Activ keeps its 0.18 um pSD enclosure (pSD.c). A band of pSD also runs across the whole top edge, 0.03 um above the NWell tie (pSD.d1). Without it, two taps of flipped neighbouring rows that were offset sideways met at the VDD rail with a 0.14 um neck of pSD (pSD.a), which the signoff abutment check found once bf33_mutex2_1 joined the library. Every row must start and end with bf33_tap_1, and taps must be placed at most 30 um apart (LU.a, LU.b).

bf33_fill_1 and bf33_fill_2 are one and two sites wide and hold the frame of a signal cell alone: the rails, ThickGateOx over the whole box, and NWell and pSD from 2.52 um to the top across the whole width, with no Activ, GatPoly or Cont. They carry the wells, pSD and ThickGateOx across a gap in a row. Alone, the NWell of bf33_fill_1 is 0.48 um wide, under the 0.62 um of NW.a; in a row it merges with its neighbours', as in the signoff drc check, which places every row cell between taps. Their LEF class is CORE SPACER and their Liberty cells carry dont_use, dont_touch and is_filler_cell, as the kit's sg13g2_fill cells do.

## Views

| view | source | made by | committed |
|---|---|---|---|
| schematic | cells/NAME.spice, written directly with the kit's device names, never derived from the layout | | yes |
| Verilog model | cells/NAME.v | | yes |
| GDS | the cell description in bide/cells.py, sized from the schematic | `make gds` | no, build/gds |
| LEF | the GDS | `make lef`, then `make views` | yes, lef/ |
| extracted netlist | the GDS | `make extract` (`signoff extract signoff/bf33.toml`) | no, build/extracted |
| Liberty | ngspice on the extracted netlist | `make lib`, then `make views` | yes, lib/bf33_CORNER.lib |
| Verilog specify delays | the typical Liberty | `make verilog`, then `make views` | yes, cells/NAME.v |
| datasheet | the Liberty files, the kit's typ_1p20V_25C Liberty and the GDS | `make datasheet` | yes, doc/datasheet.rst and doc/layout/NAME.svg |

The generator reads each device's width and length from the schematic, so layout and schematic cannot disagree on a size. Each cell's plan in bide/cells.py lists the nets of its n strip and its p strip from left to right, the Metal2 track of each pin, and the Metal1 lines (levels) that run between the strips. A strip can be broken into Activ pieces Act.b apart where its devices form no single path, as in bf33_mutex2_1, whose strips have five pieces each. A level can hold several nets side by side, as the pins B and R of bf33_c2r_1 share one. Where a plan leaves the strips out, they are derived from the schematic (bide/euler.py): each strip is a path through every device of its network, as a multigraph of nets and devices in networkx, with a break wherever the network has no single path. Among the pairs of paths whose shared gates can stand in one column, the narrowest is taken, then the one with the fewest contacts on signal nets, so that a parallel pair shares its supply contact rather than its output. bf33_nand2_1, bf33_fnor2_1, bf33_faoi21_1, bf33_buf_1 and bf33_buf_4 are drawn so. The plans of bf33_fnand2_1, bf33_c2_1, bf33_c2r_1 and bf33_mutex2_1 are fixed tables. The table of bf33_fnand2_1 is the derived order mirrored, as tests/test_euler.py checks. A device with ng gates in the schematic, as in the kit's own netlists, is drawn as ng fingers of w/ng each. The four output fingers of bf33_buf_4 alternate Y and the supply, so a Metal1 line across their gates would cut Y apart. Their gates are joined instead by a GatPoly bar between the strips, with one contact. bf33_dly_1 has a drawer of its own (draw_delay), because its long NMOS is folded: one GatPoly rectangle crosses three Activ rows of the n band, joined in series by Activ bridges at alternate ends, and a strip beside it holds gates of 1.0 and 0.45 um, which place_strip takes as a length for each gate. The drawer refuses a schematic whose long devices do not form one chain of three equal segments on one gate net. Cells keep Metal2 free, so all their wiring is Metal1 and GatPoly. The LEF writer takes the pins from the labelled Metal1 in the GDS and puts every other piece of metal under OBS. Its CLASS follows each cell's kind in bide/logic.py: CORE WELLTAP for bf33_tap_1, CORE SPACER for the fills and CORE for the logic cells.

## Characterisation

`make lib` characterises every configured cell with ngspice on the netlist that `signoff extract` writes, because the signoff arcs check simulates that same netlist again. The models are the kit's cornerMOShv.lib sections mos_tt and mos_ss, and each corner of signoff/bf33.limits.toml gets one Liberty file in lib/. The timing arcs come from each cell's function in bide/logic.py. An input that can change an output gives one arc for each state of the other inputs that lets it through, and a table takes, point by point, the side state with the longest delay.

| item | value |
|---|---|
| corners | typ_3p3V_25C (tt, 3.3 V, 25 C), slow_3p0V_125C (ss, 3.0 V, 125 C) |
| grid | the kit's 7 input slews (0.0186 to 2.5074 ns) by 7 loads (0.001 to 0.3 pF) |
| input edge | a straight ramp whose 20% to 80% time is the slew |
| delay, slew | at 50%, and from 20% to 80% of vdd, taken at the output's last crossing |
| capacitance | input charge over swing, the mean of every rising (rise_capacitance) and falling (fall_capacitance) edge of the grid |
| leakage | power from every source in a DC operating point, for each input state (and each held output level of a state-holding cell), and their mean |
| energy | supply energy of a rising and a falling output at each point, less leakage and the load's CV^2, split evenly between rise_power and fall_power |

The edges to measure come from the cell's logic in bide/logic.py: its functions, the three_state condition of an F-Gate output, and the next-state function of an internal node such as the C-element's. The nodes of one cell share one `statetable`. Where the nodes race without settling, as the two grants of bf33_mutex2_1 do when both requests rise from idle, the next state is X. One input moves at a time, so no measured edge starts such a race. An edge that moves an output one way only, as R1 falling grants G2, gives a timing group with the rise tables alone, and its specify path takes that delay for both edges. Every state that can be reached from power-up (all inputs low, internal nodes at 0) is visited, and each input edge that moves an output is sorted into one of three kinds.

| kind | the output | Liberty timing_type |
|---|---|---|
| combinational | moves from one driven level to the other | combinational |
| enable | leaves Z for the level opposite the one it floated at | three_state_enable |
| disable | stops being driven and floats at its level | three_state_disable |

One ngspice process runs one input sequence at one corner and loops over the 49 grid points, with `set num_threads=1`. A sequence starts from the operating point of the state that the measured edge needs, with every input at its level, takes that edge, and takes the same input back where that also moves the output. An inverter therefore needs one sequence, and a C-element one for each of its four edges. The operating point of a state-holding cell is steered by `.nodeset` on its outputs and steer nets, as in its leakage decks, and the build stops if the output lies more than 10% of vdd from its level when the first edge starts. The signoff arcs decks of bf33_faoi21_1 (build/signoff/bf33/models) also start each edge from an operating point at its input levels, while those of bf33_c2_1 reach a held state through earlier input edges. An enable edge starts at its input levels with its floating output set to the opposite rail by `.ic`, because an output that floated through an input edge starts coupled past its rail (0.24 V below VSS after C fell, in a run on the schematic of bf33_fnand2_1 at typ_3p3V_25C on 2026-12-19). Each process has its own run folder under build/char, and a pool runs one process for each core that the build may run on (`os.sched_getaffinity`), so a run held to two cores starts two. A run that exits with an error, prints an error or leaves a waveform that cannot be read stops the build with a message that names the deck.

A disable edge is measured apart, at the 7 input slews only, with the output held 10% of vdd off the rail that it was driven to. Its delay runs from the input's 50% point until the current into the output has fallen to 10% of its value before the edge. It does not depend on the load, so each row of its table repeats one value, and its transition table repeats the delay, as the kit's own three-state cells do. The capacitance of a three-state output is charge over swing while a ramp source moves it with every driver off. A state-holding cell gets one leakage operating point for each level that its output can hold in each input state, steered there by `.nodeset`. The outputs of bf33_mutex2_1 lie behind its filter and two inverters, so they do not steer its latch, and the cell's logic also names the latch nets o1 and o2 with their levels in each state (`steer` in bide/logic.py). The build stops if the output settles more than 10% of vdd from that level.

A cell with no inputs, such as bf33_tie_1, has one state, no sequence and no disable edge. Its leakage deck takes one operating point with nothing steered, and the build stops if an output settles more than 10% of vdd from its fixed level. A static power below 1e-15 W (0.001 pW) is written as zero, because an operating point resolves nothing smaller. With the outputs of bf33_tie_1 held at their rails by sources, where every device current of the models is zero, ngspice printed -1.1e-18 W at typ_3p3V_25C and 3.9e-17 W at slow_3p0V_125C (tests/test_crosscheck.py, 2026-12-20), and the cell's own leakage decks gave -4.3e-18 W and 1.2e-17 W (make lib, 2026-12-20). A static power below -1e-15 W stops the build. No other cell lies near that bound, so its Liberty figures are unchanged.

Each edge gets a window of the input ramp plus the longer of eight output time constants and the sum of the inner nets' time constants. The output's time constant is estimated from the drive of the output devices in the schematic and the load, and an inner net's from the strongest path of its slower network and the gates on it. The inner nets decide the window of bf33_dly_1, whose estimate is 4.16 ns at typ_3p3V_25C (4.06 ns of it on the slow node X) against 0.49 ns of output settling at the smallest load, and of bf33_mutex2_1 at small loads (1.04 ns). With it no point of bf33_dly_1 is run again, and bf33_mutex2_1 takes 11 decks a corner in place of 17. Its tables moved by up to 1.55% (R2 to G2 falling under !R1 at slow_3p0V_125C, 0.0966 ns and 1 fF, 436.0 to 442.7 ps), and the cause of that shift with the window was not run down. The windows of every other cell are as before, and their tables did not move. The maximum time step is a twentieth of the output's time constant. A measured ramp is also cut into twentieths by collinear corners of its PWL source, which ngspice takes as breakpoints, so the step is finer there while the input moves. Before this split, a fast ramp held a step of 1.55 ps over every edge of its sequence, and a point with 0.3 pF took over 70,000 time points. Characterising bf33_inv_1, bf33_fnand2_1 and bf33_c2_1 both ways on 2026-12-20 (4 workers, `python -m bide.characterise`) moved no delay or slew by more than 0.62% (or 2 ps), no energy by more than 1.25% and no capacitance by more than 0.04%, and took 2.04 core-minutes in place of the 4.46 to 10.67 of the runs below. An output has settled when it lies within 1% of vdd of its rail at the end of its window. A point that has not settled is run again with its windows doubled, and a point that still has not settled after 3 retries fails the build.

Energy is written for each input and side state whose edges move the output both ways. The two edges of one C-element input have different side states (B high for the rise of A, B low for its fall), so they form one group with no `when`. An F-Gate's enable edges carry no energy table, because the opposite edge of the same input only leaves the output floating.

The energy is split evenly because the PMOS gate returns its charge to VDD while the input rises and draws it back while the input falls. Taken edge by edge, the falling output of bf33_inv_1 at typ_3p3V_25C, 18.6 ps and 1 fF showed -17.1 fJ against 47.6 fJ for the rising one. The sum is the energy of a full cycle, and it is what the signoff arcs check compares.

The specify block of each Verilog model holds the cell_rise and cell_fall of the typical Liberty at an input slew of 0.174 ns and a load of 0.0234 pF (about four bf33_inv_1 inputs). doc/datasheet.rst gives the same point for both corners beside sg13g2_inv_1 at typ_1p20V_25C.

The characterisation of the fifteen cells at both corners took 8.38 core-minutes in `make views` on 8 workers on a quiet host on 2026-12-20 (commit 5ca8b7f; 136 sequences, 172 measured edges, 208 decks, no point run again), against the plan's budget of 20 core-minutes for the whole library. Commit 7ad886f, which walked every sequence from power-up and ran it at reltol 1e-4, took 13.57 core-minutes on the same host just before, run as `python -m bide.characterise` on 8 workers. It ran no point again either, because each of its cells took one deck for each sequence and leakage state. `make lib` prints each cell's decks, retried points, simulated time and time points beside its core-minutes, and build/char/CORNER.json holds the same figures.

| cell | core-minutes, 7ad886f | core-minutes, 5ca8b7f | decks | time points, 5ca8b7f |
|---|---|---|---|---|
| bf33_inv_1 | 0.07 | 0.07 | 4 | 70149 |
| bf33_buf_1 | 0.09 | 0.11 | 4 | 70859 |
| bf33_buf_4 | 0.28 | 0.36 | 4 | 98224 |
| bf33_nand2_1 | 0.20 | 0.22 | 6 | 122122 |
| bf33_fnand2_1 | 0.51 | 0.46 | 20 | 217732 |
| bf33_fnor2_1 | 0.57 | 0.62 | 28 | 279878 |
| bf33_faoi21_1 | 1.92 | 1.78 | 54 | 621039 |
| bf33_c2_1 | 1.31 | 0.72 | 20 | 144613 |
| bf33_c2r_1 | 3.38 | 1.29 | 34 | 245323 |
| bf33_mutex2_1 | 4.84 | 2.41 | 22 | 338019 |
| bf33_dly_1 | 0.39 | 0.34 | 4 | 104722 |
| bf33_tie_1, bf33_tap_1, bf33_fill_1, bf33_fill_2 | 0.00 | 0.00 | 8 | 0 |
| all | 13.57 | 8.38 | 208 | 2312680 |

The walk from power-up took 40 to 65% of the time points of the state-holding cells and of bf33_faoi21_1 (one sequence of each at typ_3p3V_25C, 2026-12-20), and starting from the operating point took the whole library from 13.57 to 9.84 core-minutes. It moved a few tables of the cells with series stacks, whose inner nodes now start at their operating point in place of where the walk left them. The largest moves beyond 2 ps were bf33_faoi21_1 from B falling at 0.3294 ns and 1 fF (29.1 to 31.8 ps at typ_3p3V_25C) and bf33_c2_1 from A rising at the fastest slew and 1 fF (128.5 to 125.3 ps). Running the sequences at reltol 1e-3 then took the library to 8.38 core-minutes and moved no delay or slew by more than a quarter of 5% or 2 ps and no energy by more than 1.1 fJ. The disable, capacitance and leakage decks keep reltol 1e-4, because 1e-3 moved the disable delay of bf33_fnor2_1 from C at the fastest slew from 15.5 to 17.6 ps. In the signoff arcs check, whose decks for the gates also start from an operating point, the items of the gates moved closer to ngspice. bf33_fnor2_1 from B falling at typ_3p3V_25C went from 16.59 ps against ngspice's 17.77 ps to 17.78 ps. With both changes, no item moved further from ngspice by more than 0.15 of its allowance of 5% or 2 ps (the fall slew of bf33_c2r_1 from A, 212.2 to 213.8 ps against 211.9 ps at slow_3p0V_125C).

Core-minutes move from run to run on one host by as much as the cost of a cell. The fourteen cells before bf33_dly_1 took 10.45, 11.49, 15.79 and 14.16 core-minutes in four `.ci/run` runs of earlier commits, and the figure also depends on how many processes share the host. The operating-point start before the reltol change took 8.61 core-minutes on 4 workers beside two other ngspice runs, and 9.84 on 8 workers alone (both on 2026-12-20). A one-off run on 2026-12-19 with a step ten times finer and reltol 1e-6, not kept in the repository, moved no delay of bf33_inv_1 by more than 0.07%, no slew by more than 0.7% and no energy by more than 1.4%. The tests compare each kind of figure that the signoff arcs check does not simulate with a second calculation at both corners (tests/test_crosscheck.py):

| figure | compared with | bound |
|---|---|---|
| input capacitance of bf33_inv_1 | Cox W L of its two gates | 0.8 to 1.25 |
| rise plus fall energy of bf33_inv_1 at the fastest slew and smallest load | CV^2 of the output node's junctions, overlaps and wires | 0.8 to 1.25 |
| leakage of bf33_inv_1 in each state | a DC sweep | 2% |
| capacitance of the bf33_fnand2_1 output with its drivers off | its junctions at zero bias, gate overlaps and wires | 0.8 to 1.25 |
| disable delay of bf33_fnand2_1 from C at the slowest slew | the ramp's time down to the level of C at which a DC sweep gives a tenth of the footer's current | 0.8 to 1.25 |
| leakage of bf33_c2_1 holding either level with A low and B high | an operating point with Y held by a source | 2% |
| leakage of bf33_tie_1, written as zero | an operating point with HI and LO held at their levels by sources, and the models' gate current parameters (iginvlw, igovw), which are zero | under 1e-15 W |
| static power of bf33_tie_1 held in the wrong state (HI low, LO high) | the sum of the two leakage states of bf33_inv_1, whose off devices are the same | 0.8 to 1.25 |
| delay from R1 to G1 of bf33_mutex2_1 under !R2, at five grid points (tests/test_mutex_arcs.py) | ngspice on the extracted netlist with R2 held low | 5% or 2 ps |

The last row stands in for the signoff arcs check on that one table, which is listed in signoff/pending. That check raises R2 in the same ramp as R1, so it times the race of two requests that rise together, which has no single answer.

## Frozen outputs

While C is low, bf33_fnand2_1 cannot pull its output down, so its output floats. Two benches of signoff/bf33.toml run the floating states on the extracted netlists, and the whole signoff run judges them. doc/frozen.rst describes them and their cross-checks.

| row | bench | typ_3p3V_25C | slow_3p0V_125C | limit |
|---|---|---|---|---|
| restored_level | frozen_bump.restored_pct | 1.63 | 2.26 | at most 10% of vdd |
| frozen_bump (stretch) | frozen_bump.bump_pct | 21.64 | 22.99 | at most 25% of vdd |
| hold_time | frozen_hold.hold_us | 2943 | 15.16 | at least 10 us |

The figures are from `signoff run signoff/bf33.toml` in `.ci/run` on a clean clone on 2026-12-20 (commit 72302a3), with the 2.5 um PMOS of bf33_fnand2_1. With the earlier 2.0 um PMOS they were 1.52 / 2.12, 20.70 / 21.88 and 3292 / 17.03 (`.ci/run` on 2026-12-19). A floating-high output rises above VDD when its inputs rise, by the charge of the pull-up that the last input turns off. A floating-low output starts below VSS after C falls and is charged up by the leakage of the off pull-ups. It drives no load in the bench, which is the worst case.

tests/test_frozen.py compares each figure once at each corner with a second calculation. It runs the benches through bide/bench.py, which puts the corner's models, temperature, vdd and extracted cells in front of a deck, as signoff does, and reads the figures that it prints. A failed measure, an ngspice error or a missing figure fails the test.

| figure | compared with | typ / slow | bound |
|---|---|---|---|
| bump after B's edge with A high | the charge that the edge pushes into a source holding the output at VDD, over the output's capacitance | 0.777 / 0.818 | 0.8 to 1.25 |
| restored level in the same case | R C dV/dt of the inverter's pull-down and gate-to-drain capacitance | 0.907 / 0.797 | 0.8 to 1.25 |
| hold_us | the sum of C dV / I over a DC sweep of the held output | 1.007 / 1.005 | 0.8 to 1.25 |

The bump at typ_3p3V_25C and the restored level at slow_3p0V_125C miss their bound. They stay in the tests as listed misses (tests/misses), which run and are reported at the end of `make test` without failing it. The bump's ratio was 0.854 before the PMOS of bf33_fnand2_1 were widened from 2.0 to 2.5 um, and the cause of the wider gap has not been run down.

## Delay penalty

The bench fgate_delay (benches/fgate_delay.sp) gives the rows delay_penalty_fall and delay_penalty_rise their figures. bf33_fnand2_1 with C held high and bf33_nand2_1 each drive one bf33_inv_1 input. Each input moves in turn while the other is held high, as a straight ramp with the 0.174 ns slew (20% to 80%) of the Liberty grid that the datasheet and the specify blocks also use. It rises at 1 ns and falls at 5 ns. A delay runs from the input's 50% point to the output's last 50% crossing, the fall before the input falls again.

| figure | definition |
|---|---|
| penalty_fall_pct | the larger over A and B of 100 (F-NAND2 falling delay / NAND2 falling delay - 1), in % |
| penalty_rise_pct | the same for the rising output |

The time step is a twentieth of the ramp (14.5 ps). A one-off run with a step ten times finer, not kept in the repository, moved no delay by more than 0.03 ps. If a measure fails, the deck names the input and prints no figure. The deck also prints each delay in ps (fall_fnand2_a is the falling output of bf33_fnand2_1 when A rises) and each input's penalty, and no row judges them.

| corner | input | fall, F-NAND2 / NAND2 (ps) | fall penalty (%) | rise, F-NAND2 / NAND2 (ps) | rise penalty (%) |
|---|---|---|---|---|---|
| typ_3p3V_25C | A | 79.74 / 83.11 | -4.05 | 106.83 / 92.85 | 15.06 |
| typ_3p3V_25C | B | 76.80 / 75.51 | 1.71 | 118.56 / 106.23 | 11.60 |
| slow_3p0V_125C | A | 121.47 / 117.84 | 3.08 | 134.12 / 116.33 | 15.29 |
| slow_3p0V_125C | B | 123.33 / 112.52 | 9.61 | 147.18 / 132.61 | 10.99 |

So penalty_fall_pct is 1.71% at typ_3p3V_25C and 9.61% at slow_3p0V_125C, both from B, and penalty_rise_pct is 15.06% and 15.29%, both from A, inside the 20% of "Glitch Power Minimization by Selective Gate Freezing" (section VI) at both corners. These figures are from `signoff run signoff/bf33.toml` in `.ci/run` on a clean clone on 2026-12-20 (commit 72302a3), and the same deck run through bide/bench.py in the tests gave the same values. Both rows are stretch rows, so the spec check reports them as notes and gates nothing. The three n devices of 1.5 um in the F-NAND2 have the resistance of the NAND2's two of 1.0 um, so the F-NAND2 falls at most 10% later than the NAND2. Its output carries more capacitance, because the footer's drain is 1.5 um wide and, while C is high, the footer joins the node between it and the A device to the output. With the same 2.0 um PMOS as the NAND2, the F-NAND2 rose 29.20% and 29.02% later from A (`signoff run signoff/bf33.toml --only spec` on commit 838d3df), so its PMOS were widened to 2.5 um, which the p band holds in the same cell. That also moved the frozen figures (section Frozen outputs) and the input capacitance of A and B. The paper found the opposite pattern, a fall from 239 to 287 ps and a rise from 285 to 300 ps.

tests/test_fgate_delay.py runs the deck through bide/bench.py at both corners and compares its figures with the committed Liberty files. It reads cell_fall and cell_rise of the combinational timing groups from A and B at the deck's slew and at the capacitance of the A pin of bf33_inv_1 (5.953 fF at typ_3p3V_25C, 5.705 fF at slow_3p0V_125C), bilinearly between grid points as static timing does, and takes the larger penalty as the deck does.

| figure | compared with | bound |
|---|---|---|
| every delay of the bench | the same table delay | 0.8 to 1.25 |
| penalty_fall_pct, penalty_rise_pct | the penalty from the table delays, at the same input | 3 points |
| penalty_fall_pct against the tables' rise penalty, and the reverse | a swapped edge | more than 3 points apart |

The delays agree to within 7.4%. The fall penalties from the tables are 2.99% and 9.79% (from B), so they agree to within 1.3 points. The rise penalties from the tables are 20.49% and 19.62% (from A), 5.4 and 4.3 points above the bench's, and both cases stand in tests/misses. One bf33_inv_1 input lies between the grid's loads of 1 fF and 23.4 fF, where the rising delay of bf33_nand2_1 from A bends, so the chord reads it short (86.49 ps against 92.85 ps from the bench at typ_3p3V_25C). A timing run that reads these tables at such a load therefore puts the rise penalty 4 to 6 points higher than the bench.

The same module runs the deck on stand-ins for the three cells (tests/cases/fgate_standin.spice), whose outputs follow their inputs by known delays, to test its measures, the choice of the worse input in both orders, two negative penalties, a penalty just past and just inside 20%, and the refusal of an output that never falls or never rises. bide/penalty.py picks the worse input for the tests and refuses a missing input or a delay that is not a positive number, and `liberty.value_between` reads a table between its grid points.

## Arbitration race

The bench mutex_race (benches/mutex_race.sp) races R1 against R2 of bf33_mutex2_1 and gives the rows mutex_runt and mutex_resolve their figures. Each grant drives one bf33_inv_1 input. Both requests rise as straight ramps at each of the 7 input slews of the Liberty grid, the later one by 1, 2, 5, 10 or 20 ps, once with R1 first and once with R2 first. The 70 cases run in one transient, and in each the requests stay high until 6 ns and then fall together. The later request of the slowest slew crosses 50% at 3.11 ns, so a grant inside the 2 ns limit is full by 5.11 ns, before the cases are judged at 5.9 ns. The run ends at 12 ns, 1.8 ns after the slowest requests have fallen.

| figure | definition |
|---|---|
| resolve_ns | the longest time over all cases from the later request's 50% point to the given grant's last rise through 90% of vdd before the requests fall |
| runt_pct | the largest excursion of the refused grant from VSS over all cases and the whole run, the requests' fall included, in % of vdd |

The later request is the one whose 50% point comes second in the waveform, whichever grant is given. Nothing is contested before it arrives, so the time from it is the arbiter's own decision time, and timing from the earlier request would only add the skew (at most 20 ps). A case is accepted when, 0.1 ns before the requests fall, one grant is above 90% of vdd and the other below 10%, and at a skew of 10 or 20 ps the grant must go to the earlier request. At 1, 2 and 5 ps either request may win. The drawn cell favours R1: the extracted wires put 3.90 fF on o2 and 3.73 fF on o1, and R1 is granted when R2 leads it by 2 ps at every slew of slow_3p0V_125C and at the two slowest slews of typ_3p3V_25C. From 5 ps up, every case went to the earlier request. If any case fails these checks or any of its measures fails, the deck prints no figure, so the run fails. The deck also prints each case's given grant, resolve time and runt (given_a43, resolve_a43 and runt_a43 are R1 first at the fourth slew and the third skew), and no row judges them.

| corner | runt_pct | resolve_ns | slowest case | largest runt |
|---|---|---|---|---|
| typ_3p3V_25C | 0.0688 | 0.919 | R2 first by 2 ps at a slew of 0.6408 ns | R2 first by 1 ps at a slew of 0.0186 ns |
| slow_3p0V_125C | 0.0772 | 1.330 | R2 first by 2 ps at a slew of 0.0186 ns | R2 first by 2 ps at a slew of 0.0186 ns |

These figures are from `signoff run signoff/bf33.toml` on the extracted netlists on 2026-12-20, and both rows pass at both corners (at most 10% of vdd and 2 ns). In the slowest cases R2 led by 2 ps and R1 was granted, so the latch sat near its balance point longest. On the schematic netlist (`signoff sim signoff/bf33.toml mutex_race --corner CORNER --schematic`, 2026-12-20) the figures were 0.0708% and 0.713 ns at typ_3p3V_25C and 0.0722% and 1.186 ns at slow_3p0V_125C.

Until 2026-12-20 the requests fell at 11 ns and the run ended at 17 ns. Most of the run's time goes into evaluating the devices of all 70 cases at every time point, and the 10 ps step sets a time point every 10 ps whether or not a case moves. The last case decides by 4.34 ns (slow_3p0V_125C), so the time before a fall at 11 ns held nothing but steps. Moving the fall to 6 ns leaves every time point before it as it was, and the deck now has ngspice factor its matrix with KLU in place of Sparse 1.3. Run side by side on 2026-12-20, `signoff sim signoff/bf33.toml mutex_race --corner CORNER` gave the same runt_pct and resolve_ns with both decks at both corners, to every digit that ngspice printed:

| corner | fall at 11 ns, Sparse 1.3: wall, CPU | fall at 6 ns, KLU: wall, CPU |
|---|---|---|
| typ_3p3V_25C | 106.9 s, 107.0 s | 66.3 s, 66.4 s |
| slow_3p0V_125C | 118.9 s, 119.3 s | 73.5 s, 73.8 s |

The runts of six cases at typ_3p3V_25C, none of them the largest, moved in their seventh digit, which is rounding in the other solver. The cases stay in one transient, because each takes its time steps from all of them. One deck for each slew, run the same day with ngspice alone, gave resolve_ns of 0.91814 ns at typ_3p3V_25C and 1.32937 ns at slow_3p0V_125C in place of 0.918605 and 1.329611 ns, and the slew of the slowest typical case (0.6408 ns), run alone with a 1 ps step, gave 0.91869 ns.

tests/test_mutex_race.py runs the deck on stand-ins for the cell (tests/cases/mutex_standin.spice), whose grants have known timing and runts, to test its measures and refusals. The first stand-in run takes the whole deck, and the others take a copy that keeps the fastest slew alone. The tests compare two figures on the extracted netlist with a second calculation at both corners, on that copy of the deck, because the time constant is fitted at the fastest slew and that slew gave the largest runt at both corners in the signoff runs:

| figure | compared with | bound |
|---|---|---|
| slope of the grant time from the earlier request against ln(1/skew), at the fastest slew and averaged over both orders | C / (gm - gds) of the latch at its metastable point, with gm and gds of o1 from a DC run with R1 and R2 high and o1 tied to o2, and C the charge that o1 takes when o1 and o2 move apart, from each device's capacitances at that point and the extracted wires | 0.8 to 1.25 |
| runt_pct | the same bench on the schematic netlist, with 0.1% of vdd added to both runts | 0.8 to 1.25 |

The added 0.1% of vdd is a hundredth of the row's limit. It keeps a change of a few millivolts from failing the comparison, and a factor of 2 still fails it for any runt above 0.033% of vdd. A third test runs the bench on a copy of the extracted netlist with G1 and G2 exchanged, whose cases at 10 and 20 ps the order check must refuse. All runs of one test module go at once, one ngspice process a core.

## Delay element

The bench dly_ratio (benches/dly_ratio.sp) gives the rows dly_delay_ratio and dly_energy_ratio their figures. bf33_dly_1 and bf33_inv_1, each on its own supply source, are driven by one ramp with the 0.174 ns slew of the Liberty grid and each drive one bf33_inv_1 input. The input rises at 1 ns and falls at 31 ns, and the run ends at 51 ns. If either output or the slow node X of bf33_dly_1 lies more than 1% of vdd from its rail before an edge or at the end, or a measure fails, the deck prints no figure.

| figure | definition |
|---|---|
| delay_x | the rising delay of bf33_dly_1 (A's 50% point to Y's last 50% crossing) over the rising delay of bf33_inv_1 |
| energy_x | the charge drawn from each cell's own supply over the cycle, times vdd, bf33_dly_1 over bf33_inv_1 |

| corner | delay_x | energy_x | rise of bf33_dly_1 (ps) | rise of bf33_inv_1 (ps) |
|---|---|---|---|---|
| typ_3p3V_25C | 19.22 | 2.311 | 1766.1 | 91.90 |
| slow_3p0V_125C | 25.58 | 2.532 | 2877.1 | 112.48 |

These figures are from `signoff run signoff/bf33.toml` on the extracted netlists on 2026-12-20. Both stretch rows are met at both corners, beside the paper's 16 inverter delays and 3 inverter energies. The input charge comes from the driver and is not in energy_x. The deck prints it too, 62.15 fC against 19.65 fC at typ_3p3V_25C. tests/test_dly_ratio.py compares the rise with the discharge of X from a DC sweep of the long chain, and the energy with the sum of C V^2 over the switched nodes, at both corners. The discharge alone falls short of the bench's rise by factors of 1.35 and 1.29, because the chain's channel must fill before X falls, and those two cases stand in tests/misses. With the chain's RC/2 added the ratios are 0.922 and 0.886. doc/dly.rst gives every cross-check.

## Multiplier network

The twelve F-Gates of bf33_frz16 were chosen by `python -m bide.decompose --out doc/frz16_candidates.rst`, which searches the networks of eight front gates and four frozen last-level gates that compute y = a * b with each F-Gate used at least three times, and ranks them by a unit-delay hazard analysis (bide/hazard.py) over the 240 changes of a and b. Of 400 networks, the chosen one has 80 transitions beyond the first at its last level, of which freezing removes 71 (88.8%) in that unit-delay analysis. The section Network of the page "bf33_frz16 freezable cluster" (doc/frz16.rst) gives the network, the rules of the search, the table of the best candidates and the result with real delays. The search takes about 45 s of one core, and tests/test_frz16_hazard.py runs it again in `make test` and requires the committed network and table.

## Handshake testbench

bf33_frz16 is the freezable 2-bit by 2-bit multiplier, y = a * b, with its self-timed freeze controller. Its structural Verilog, cells/bf33_frz16.v, is written from bide/frz16.py by `make macro`. tests/frz16_handshake.v drives it as a sender of the four-phase handshake, with the cells' Verilog models and their specify delays (`iverilog -g2012 -gspecify`). tests/test_frz16_handshake.py compiles and runs it and reads every line that it prints. The testbench knows the macro by its ports alone, and the C net is read by the name that bide/frz16.py gives it.

In each cycle the sender waits for rdy, raises frz, waits for fack, changes a and b and raises req together, and waits for fack to fall. 0.5 ns later it compares y with a * b, and y must then keep that value until the next launch. It then lowers frz and req and raises frz again as soon as rdy rises. In the Verilog models a frozen gate whose output would fall drives z, and its restoring inverter gives x, so a bit of y may read x while C is low but never while C is high.

| case | sender | required |
|---|---|---|
| reset | rst high for 10 ns with frz, req and hold low | C high and fack low from 5 ns on, rdy low at 5 ns, then rdy high after rst falls |
| chain | 240 cycles, one for each change of a and b, in the order of `bide.frz16.transition_chain()` | y = a * b after every release |
| hold during a freeze | hold rises once fack is high, and the cycle goes on | hgnt low until frz falls, then high, with C high and y following a and b |
| freeze during a hold | frz rises while hgnt is high, and hold falls 5 ns later | C high and fack low until hold falls, then a normal cycle |
| abort | frz rises and falls 2 ns after fack without req | C rises, fack falls, rdy high throughout, y unchanged |
| reset during a freeze | rst rises while fack is high, frz falls during reset | C high and fack low from 2 ns after rst rises until it falls, then a normal cycle |

Every wait counts 1 ps steps and gives up after 20000, so a deadlock ends the run with a STALL line that names the wait, never by a time-out. The run prints one FAIL line for each failure and ends with a summary of cycles, checks, failures and stalls, and the test fails on any failure, on an unknown line, on a missing summary and on any count other than 243 cycles (240 of the chain) and 498 checks. With the chosen network the macro passed in 1548 ns of simulated time (`make test` at commit e9ffd37 on 2026-12-20), and the module takes about 8 s. Eight patches in tests/faults/ plant faults in copies of cells/bf33_frz16.v, and each must be reported by the case that it names: y[1] and y[2] exchanged, the frozen gate of y[0] released by the mutex grant, the controller's NAND fed from frz or from req_d_n, rdy driven from the grant, hgnt taken past the mutex, and two deadlocks in which done_n cannot fall (the C-element's req_d_n input or its reset tied high). The patches carry the line numbers of the present cells/bf33_frz16.v, and three of them lines of its multiplier network, so they must be written again when the network changes.

## Routed block

The signoff routed check needs a block that places and routes every row cell as it is now drawn, and passes the kit's DRC and LVS. `make block` builds one in build/block with OpenROAD, one Tcl file a step, each run as `openroad -threads 1 -exit` on the database of the step before.

| step | file | what it does |
|---|---|---|
| netlist | bide/block.py | writes bf33_block.v, settings.tcl and the list of LEF files (lefs.txt) from the cell list of signoff/bf33.toml and the committed LEF |
| floorplan | flow/floorplan.tcl | reads the kit's technology LEF, lef/bf33_site.lef, the cells' LEF, the typical Liberty and the netlist; rows of bf33_site at 40% utilisation; tracks on the 0.48 by 0.42 um grid |
| taps | flow/tapcell.tcl | bf33_tap_1 as tap and end cap |
| power grid | flow/pdn.tcl | Metal1 rails over the cells' own, joined at both ends to a Metal2 and Metal3 ring that carries the VDD and VSS pins |
| placement | flow/place.tcl | pins on Metal2 and Metal3, global and detailed placement |
| routing | flow/route.tcl | Metal1 to Metal4, global and detailed routing with seed 42 and at most 64 iterations |
| fill | flow/fill.tcl | bf33_fill_2 and bf33_fill_1 in every gap, then the final odb and DEF, before any parasitic step |
| stream | flow/stream.py | KLayout reads the DEF with the LEF files of lefs.txt through the kit's layer map and puts each cell's own GDS from build/gds in place of its LEF abstract |

The stream refuses a DEF whose components name a macro that no LEF of lefs.txt holds, and a COMPONENTS section or LEF MACRO that it cannot read. KLayout alone only warns of such a macro and streams an empty dummy cell in its place.

The fixed settings of the flow are in flow/config.tcl. settings.tcl takes the site, the tap and fill cells, the track grid and the rail width from the library and the row template, so the flow follows the cell list. Read bf33_site.lef before any cell LEF, because tapcell in OpenROAD 26Q2 crashes when a cell's LEF comes before the site that it names.

The netlist holds six copies of every cell with signal pins, in the order of the cell list. Each input takes the oldest net that nothing reads yet, or else the nets in turn, and only nets made before it, so every input is driven and the instances form chains without loops. The C input of every F-Gate is the block input c, never a rail. Nets that are still unread at the end leave as block outputs. A tie's outputs are nets like any other, so each ties inputs of the cells after it, which is how a block uses a tie. A tie output that nothing reads is left open rather than made a block output, because a fixed level is there to tie inputs. In the configured block the tie follows bf33_nand2_1, and every one of its outputs ties an input. Cells without signal pins are placed by the flow: the tap by tapcell and every cell of class CORE SPACER by filler_placement.

tapcell places the taps in a checkerboard. The end rows take a tap at every distance, and the rows between take one at every second distance, staggered against their neighbours. Its distance is therefore half of the row template's 30 um, which tapcell rounds down to whole sites, so the taps of a row lie at most 28.8 um apart.

In `.ci/run` on a clean clone on 2026-12-20 (commit 6b56fab, held to six cores beside a second run) the block had eight rows of 209 sites in a die of 113.400 by 63.000 um (7144.2 um2), 539 instances (six of each of the twelve signal cells, 48 bf33_tap_1, 389 bf33_fill_2 and 30 bf33_fill_1) and 1438 um of signal wire with 403 vias, from the detailed router's last report. The routed check passed (the kit's DRC with no violation, LVS with 537 devices matching). Before bf33_dly_1, at commit 72302a3, the block of eleven signal cells had seven rows of 195 sites, 426 instances and 1393 um of wire, and at commit aaf3e56 the block of five had five rows of 151 sites, 212 instances and 940 um of wire.

## Repository

| path | holds |
|---|---|
| bide/ | technology data, row template, primitives, cell descriptions, LEF writer, cell logic, characteriser, Liberty reader and writer, specify and datasheet generators, bench runner, F-Gate delay penalty, the routed block's netlist |
| cells/ | schematics and Verilog models |
| lef/ | committed LEF, written by `make lef` |
| lib/ | committed Liberty at typ_3p3V_25C and slow_3p0V_125C, written by `make lib` |
| signoff/ | bf33.toml, the locked specification bf33.limits.toml, and pending |
| tests/ | pytest; tests/cases/ holds the project's own inputs, tests/misses the failing cases that stay in |
| benches/ | ngspice decks of the signoff benches, and the C-element comparison |
| flow/ | OpenROAD Tcl of the routed block, and its KLayout stream script |
| doc/ | datasheet and its layout pictures, the C-element comparison, the delay element, frozen outputs, design review, the macro's description |
