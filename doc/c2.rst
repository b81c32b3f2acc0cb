bf33_c2_1
=========

bf33_c2_1 is a two-input Muller C-element. Y follows A and B when they agree, and holds its last value while they differ.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - A, B
     - input
     - data inputs
   * - Y
     - output
     - state of the element
   * - VDD, VSS
     - supply
     - 3.3 V and ground

.. list-table::
   :header-rows: 1

   * - A
     - B
     - Y
   * - 0
     - 0
     - 0
   * - 1
     - 1
     - 1
   * - 0
     - 1
     - Y (held)
   * - 1
     - 0
     - Y (held)

Circuit
-------

The cell is the static symmetric C-element. An inner node X is driven to the complement of the majority of A, B and Y, and an output inverter of the same size as bf33_inv_1 turns it into Y. The pull-down of X has two branches: A and B in series (the switching stack), and Y in series with A and B in parallel (the hold branch). The pull-up is the mirror image. When A and B come to agree, the input that changes last turns the stack on and the opposing hold branch off on the same edge, so the two never fight for X once the input ramp is over. When A and B differ, only the hold branch conducts, and it holds X at the level set by Y. The cell therefore needs no ratioed keeper.

Every device has L = 0.45 um, so the cell can be drawn with one gate length on shared poly lines. The device lines of cells/bf33_c2_1.spice are in column order. The columns carry the gates B, A, Y, A, B and X, and both diffusions run through all six columns without a break.

.. list-table::
   :header-rows: 1

   * - devices
     - gate
     - Wn (um)
     - Wp (um)
   * - XMNB2, XMPB2
     - B
     - 0.30
     - 0.30
   * - XMNA2, XMPA2
     - A
     - 0.30
     - 0.30
   * - XMNY, XMPY
     - Y
     - 0.30
     - 0.30
   * - XMNA1, XMPA1
     - A
     - 1.00
     - 2.00
   * - XMNB1, XMPB1
     - B
     - 1.00
     - 2.00
   * - XMNO, XMPO
     - X
     - 1.00
     - 2.00

The hold branch is at the kit's minimum width of 0.30 um, because it only has to hold X against leakage.

Choice of form
--------------

The static form was compared with the conventional weak-feedback C-element, in which A and B in series drive X from both rails and a weak inverter from Y back to X keeps the state. Both forms were given the same output inverter (Wn 1.0, Wp 2.0 um), the same stack (Wn 1.0, Wp 2.0 um per device) and minimum-width devices for the keeper or the hold branch (0.30 um).

With its keeper at L = 0.45 um, the weak-feedback form still switches at both corners, but the stack must overpower the keeper on every output edge. That fight costs 155 to 177 fJ per cycle and slows the falling output to 464 ps (typical) and 732 ps (slow), against 298 and 429 ps for the static form. The keeper must be about 2.0 um long to bring the fight down to 4 to 8 fJ, and its column then needs its own poly line of a different length, which the row template does not provide. Even with that keeper, the static form is faster on both edges, has a sharper output and draws about 15% less energy per cycle. It costs four devices and 1.2 um of total width more, and its input A is about 1.4 fF heavier because A drives two gates. Leakage is the same in both forms, because the same off devices carry it. The static form was chosen for its speed, its energy and its single gate length.

Results
-------

The figures below come from benches/c2_forms_typ.sp and benches/c2_forms_slow.sp, which share benches/c2_forms.inc, in the run of 2026-12-19. They are schematic-level ngspice results with the kit's cornerMOShv.lib sections mos_tt at 3.3 V and 25 C, and mos_ss at 3.0 V and 125 C. Input edges are straight ramps of 0.174 ns (20% to 80%) and Y drives 0.0234 pF.

Each delay is taken from A at 50% to Y at 50%, with B already at the new level. Output slew is taken from 20% to 80% of VDD. Energy is drawn from VDD over one full cycle of both inputs and includes the charge of the load. The contention energy is the charge through the keeper while the stack opposes it, times VDD. Input capacitance is the charge drawn by A on its rising and falling edges, divided by the swing and averaged. Leakage is the power from VDD in the four holding states (A different from B, Y at 0 or 1) at DC.

.. list-table:: typ_3p3V_25C
   :header-rows: 1

   * - figure
     - weak feedback, keeper L 0.45 um
     - weak feedback, keeper L 2.0 um
     - static (bf33_c2_1)
   * - delay A to Y, rise (ps)
     - 279.2
     - 285.5
     - 265.1
   * - delay A to Y, fall (ps)
     - 463.7
     - 337.1
     - 298.1
   * - output slew, rise (ps)
     - 167.5
     - 188.3
     - 159.6
   * - output slew, fall (ps)
     - 174.7
     - 157.7
     - 127.6
   * - energy per cycle (fJ)
     - 674.2
     - 559.4
     - 474.8
   * - contention energy per cycle (fJ)
     - 177.4
     - 8.1
     - none
   * - capacitance A (fF)
     - 6.90
     - 6.90
     - 8.32
   * - leakage, holding (pW)
     - 0.77 to 2.02
     - 0.57 to 1.89
     - 0.77 to 2.02

.. list-table:: slow_3p0V_125C
   :header-rows: 1

   * - figure
     - weak feedback, keeper L 0.45 um
     - weak feedback, keeper L 2.0 um
     - static (bf33_c2_1)
   * - delay A to Y, rise (ps)
     - 407.4
     - 422.5
     - 392.8
   * - delay A to Y, fall (ps)
     - 731.6
     - 482.8
     - 428.9
   * - output slew, rise (ps)
     - 260.9
     - 292.1
     - 249.8
   * - output slew, fall (ps)
     - 269.7
     - 234.2
     - 190.3
   * - energy per cycle (fJ)
     - 559.5
     - 450.6
     - 386.9
   * - contention energy per cycle (fJ)
     - 154.9
     - 4.0
     - none
   * - capacitance A (fF)
     - 6.58
     - 6.60
     - 7.95
   * - leakage, holding (pW)
     - 135.7 to 183.3
     - 116.1 to 163.7
     - 135.7 to 183.3

.. list-table:: Size of each form
   :header-rows: 1

   * - figure
     - weak feedback, keeper L 0.45 um
     - weak feedback, keeper L 2.0 um
     - static (bf33_c2_1)
   * - devices
     - 8
     - 8
     - 12
   * - total transistor width (um)
     - 9.6
     - 9.6
     - 10.8
   * - gate lengths
     - 0.45 um
     - 0.45 and 2.0 um
     - 0.45 um

All three circuits switch at both corners, and all of them hold both stored values in both holding states, during the test cycle and for 20 us afterwards.

Running the testbenches
-----------------------

ngspice needs the kit's OSDI models, so each run folder must hold a .spiceinit, and HOME must point at it. The decks find c2_forms.inc next to themselves, so you can start them from the repository root or from benches/. For example, at the typical corner:

.. code-block:: sh

   mkdir -p /tmp/c2runs/typ
   osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
   printf 'osdi %s\n' $osdi/psp103.osdi $osdi/psp103_nqs.osdi $osdi/r3_cmc.osdi $osdi/mosvar.osdi > /tmp/c2runs/typ/.spiceinit
   echo 'set num_threads=1' >> /tmp/c2runs/typ/.spiceinit
   HOME=/tmp/c2runs/typ ngspice -b benches/c2_forms_typ.sp

Every result is printed as a line ``name = number``. The names begin with weak, weak_long or static and end in their unit (ps, fJ, fF, pW). The flags switches, holds_ramp and holds_20us are 1 when the check passes. A run takes about 35 s.
