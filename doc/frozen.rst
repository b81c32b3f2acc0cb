Frozen outputs of bf33_fnand2_1
===============================

While C is low, bf33_fnand2_1 cannot pull its output down. If A and B rise while the output is
high, the pull-down stops at the footer and the output floats high. If C falls while A and B are
high, the output floats low. Two benches of signoff/bf33.toml run these states on the extracted
netlists at both corners, and the whole signoff run judges their figures against the rows
restored_level, frozen_bump and hold_time of the specification.

.. list-table::
   :header-rows: 1

   * - Bench
     - State
     - Stimulus
     - Figure
     - Row
   * - frozen_bump
     - floating high, driving one bf33_inv_1
     - C low; A then B, B then A, then both together rise, each at the 7 input slews of the
       Liberty grid
     - bump_pct, the largest deviation of the output from VDD; restored_pct, the largest
       deviation of the inverter's output from VSS
     - frozen_bump (at most 25% of vdd, stretch), restored_level (at most 10% of vdd)
   * - frozen_hold
     - floating low, no load
     - A and B high; C falls at each of the 7 input slews
     - hold_us, the least time from C at 50% until the output rises through 10% of vdd
     - hold_time (at least 10 us)

Both decks set reltol 1e-4, vntol 1e-6 and chgtol 1e-17. The default chgtol of ngspice is a
charge larger than the one that sets the undershoot of the floating-low output. In a one-off run
on 2026-12-19, not kept in the repository, it gave -0.08 V instead of -0.15 V after the slowest C
edge and a hold time 7% short.

Floating high
-------------

The footer sits next to the output, so the output shares no charge with the stack below it. What
moves the output is the pull-up that the last rising input turns off: its channel charge and its
gate overlap push charge into an output node that holds only the F-NAND2's drains and the
inverter's input. The output therefore rises above VDD and stays there until C is released. The
rise is largest at the fastest edge and when A and B rise together, and it falls with each slower
slew of the grid (bench frozen_bump prints every order at every slew).

.. list-table:: Output above VDD at the fastest slew (18.6 ps), in V
   :header-rows: 1

   * - Corner
     - A first
     - B first
     - Together
     - bump_pct
     - restored_pct
   * - typ_3p3V_25C
     - 0.499
     - 0.510
     - 0.714
     - 21.64
     - 1.63
   * - slow_3p0V_125C
     - 0.458
     - 0.468
     - 0.690
     - 22.99
     - 2.26

A rise above VDD cannot switch the inverter. Its output moves only while the F-NAND2 output
moves, through the inverter's gate-to-drain capacitance, and its pull-down holds it within
68 mV of VSS.

A floating-low output is not bounded by a bench. An input that falls turns a pull-up on, so the
output passes a rising glitch and then floats at whatever level it reached until C is released
("Glitch Power Minimization by Selective Gate Freezing", section III-A).

Floating low
------------

The falling C pushes the footer's channel charge into the output, so the output starts below
VSS: at about -0.85 V after the fastest edge and at -0.15 V after the slowest. The leakage of the two
pull-ups that A and B hold off then charges it up. The slowest C edge leaves the least
undershoot and so the shortest hold, and it sets hold_us at both corners. The bench drives no
load, because a load only adds capacitance. A one-off run on 2026-12-19 at slow_3p0V_125C, with
the earlier 2.0 um PMOS and not kept in the repository, gave 41.6 us with one bf33_inv_1 on the
output.

.. list-table::
   :header-rows: 1

   * - Corner
     - hold_us
     - off current from 10% of vdd down to the lowest level
   * - typ_3p3V_25C
     - 2943
     - 0.32 to 7.95 pA
   * - slow_3p0V_125C
     - 15.16
     - 78 to 312 pA

A freeze lasts from fack to the release, a few nanoseconds, and rst releases every gate. hold_us
matters only when a freeze lasts far longer, for example when a sender stops between frz and req.

Cross-checks
------------

Each figure is compared once at each corner with a second calculation in tests/test_frozen.py,
and each test also requires the printed figure to be the largest (or least) of the values that
the bench printed beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Ratio typ / slow
     - Bound
   * - output above VDD after B's edge, A already high, fastest slew
     - the charge that the same edge pushes into a source holding the output at VDD, over the
       output's capacitance (the Liberty capacitance of the F-NAND2 output with its drivers off
       plus the bf33_inv_1 input)
     - 0.777 / 0.818
     - 0.8 to 1.25
   * - inverter output in the same case
     - R C dV/dt, with R of the inverter's pull-down from a DC operating point, C its overlaps,
       half its pull-down's channel and the A to Y wire, and dV/dt the output's rise over the
       ramp
     - 0.907 / 0.797
     - 0.8 to 1.25
   * - hold_us
     - the sum of C dV / I from the lowest level to 10% of vdd, with I from a DC sweep of the
       held output and C the Liberty capacitance of the output with its drivers off
     - 1.007 / 1.005
     - 0.8 to 1.25

Two cases miss their bound and are listed in tests/misses: the restored level at
slow_3p0V_125C and the output above VDD at typ_3p3V_25C. The PMOS of bf33_fnand2_1 were widened
from 2.0 to 2.5 um to meet the stretch row delay_penalty_rise, and that moved the bump's ratio from 0.854 to 0.777 at typ_3p3V_25C. The charge is taken with the output
held at VDD, and the cause of the wider gap has not been run down. With the 2.0 um PMOS the
restored level gave 0.788 at slow_3p0V_125C. Driven by the bench's own output waveform instead
of its mean slope, and with the inverter output's own capacitance added, the same R and C then
still gave 49.5 mV against the bench's 41.9 mV, so the gap lies in the lumped R and C at that
corner and not in the shape of the edge. The charge estimate is compared on one edge only,
because with both inputs rising together the output stopped at 0.62 of it (0.683 V against
1.10 V at typ_3p3V_25C, with 2.0 um PMOS). Both of these were one-off runs on 2026-12-19, not
kept in the repository.

The figures above are from `signoff run signoff/bf33.toml` and `make test` in `.ci/run` on a clean
clone on 2026-12-20 (commit 72302a3).
