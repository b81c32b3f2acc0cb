"""Frozen-output bench figures against a second calculation."""

import re
from pathlib import Path

import numpy as np
import pytest

from bide import bench, characterise, liberty
from devices import CORNERS, HIGH, LOW, deck, extracted, overlap, oxide, run_ngspice

FNAND2 = Path("build/extracted/bf33_fnand2_1.spice")
INVERTER = Path("build/extracted/bf33_inv_1.spice")
COPIES = range(1, len(characterise.SLEWS_NS) + 1)
ORDERS = ("a_first", "b_first", "together")
FASTEST_RAMP_S = characterise.SLEWS_NS[0] * characterise.RAMP_PER_SLEW * 1e-9
SPEC_FIGURES = {"frozen_bump": ["bump_pct", "restored_pct"], "frozen_hold": ["hold_us"]}


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    """Each bench at each corner, run once for the module."""
    runs = {}

    def get(name, corner):
        if (name, corner) not in runs:
            folder = tmp_path_factory.mktemp(f"{name}_{corner}")
            runs[name, corner] = bench.run(name, CORNERS[corner], folder, SPEC_FIGURES[name])
        return runs[name, corner]
    return get


@pytest.mark.parametrize("name", SPEC_FIGURES)
def test_bench_copies_run_at_the_liberty_slews(name):
    # the decks spell the grid out, so they must follow it when it changes
    ramps = re.findall(r"ramp=\{([0-9.]+)n/0\.6\}", bench.deck_path(name).read_text())
    assert [float(r) for r in ramps] == list(characterise.SLEWS_NS)
    assert characterise.RAMP_PER_SLEW == pytest.approx(1 / 0.6)


def capacitance(corner, cell, pin):
    return liberty.pin(liberty.cell(liberty.read(Path(corner.lib)), cell), pin).number("capacitance") * 1e-12


# bump of a floating-high output

CHARGE_DECK = """\
{head}va a 0 {vdd}
vb b 0 pwl(0 0 1n 0 {end} {vdd})
vc c 0 0
vy y 0 {vdd}
xdut a b c y vdd vss bf33_fnand2_1
.control
tran 1p 3n
let pushed = integ(i(vy))
meas tran charge find pushed at=2.9n
quit
.endc
.end
"""


@pytest.mark.parametrize("corner", CORNERS)
def test_bump_against_the_charge_an_edge_pushes_into_the_output(corner, printed, tmp_path):
    # With A already high, B's edge alone lifts the output. Its pull-up's channel and overlap
    # charge, caught by a source that holds the output at VDD, is then shared with the
    # output's capacitance: the F-NAND2 with its drivers off and the inverter's input.
    spec = CORNERS[corner]
    figures = printed("frozen_bump", corner)
    text = deck("bf33_fnand2_1 charge that B pushes into a held output", CHARGE_DECK, spec, FNAND2,
                end=f"{1e-9 + FASTEST_RAMP_S:.6g}")
    charge = bench.figures(run_ngspice(tmp_path, "charge.sp", text), "charge deck", ["charge"])["charge"]
    shared = capacitance(spec, "bf33_fnand2_1", "Y") + capacitance(spec, "bf33_inv_1", "A")
    hand = charge / shared
    measured = figures["bump_a_first1"]
    print(f"{corner}: bump with A first {measured:.4f} V, charge {charge * 1e15:.3f} fC over "
          f"{shared * 1e15:.3f} fF gives {hand:.4f} V, ratio {measured / hand:.3f}")
    assert LOW < measured / hand < HIGH

    # the figure is the largest deviation of every order and slew
    largest = max(figures[f"bump_{order}{k}"] for order in ORDERS for k in COPIES)
    assert figures["bump_pct"] == pytest.approx(100 * largest / spec.vdd, rel=1e-5)


RESISTANCE_DECK = """\
{head}va a 0 {vdd}
vy y 0 {held}
xinv a y vdd vss bf33_inv_1
.control
op
let current = -i(vy)
print current
quit
.endc
.end
"""


@pytest.mark.parametrize("corner", CORNERS)
def test_restored_level_against_the_inverter_miller_current(corner, printed, tmp_path):
    # While the output rises, the current through the inverter's gate-to-drain capacitance
    # flows into its on pull-down: peak = R C dV/dt. The capacitance holds both overlaps,
    # half the pull-down's channel and the wire from A to Y.
    spec = CORNERS[corner]
    figures = printed("frozen_bump", corner)
    devices, capacitors = extracted(INVERTER)
    miller = sum(overlap(d) for d in devices)
    miller += sum(oxide("n") * d["w"] * d["l"] / 2 for d in devices if d["type"] == "n")
    miller += sum(c for a, b, c in capacitors if {a, b} == {"A", "Y"})

    held = 0.01 * spec.vdd
    text = deck("bf33_inv_1 pull-down resistance", RESISTANCE_DECK, spec, INVERTER, held=held)
    current = bench.figures(run_ngspice(tmp_path, "resistance.sp", text), "resistance deck", ["current"])["current"]
    resistance = held / current
    slope = figures["bump_a_first1"] / FASTEST_RAMP_S
    hand = resistance * miller * slope
    measured = figures["load_a_first1"]
    print(f"{corner}: inverter output {measured * 1e3:.2f} mV, R {resistance:.0f} ohm, C {miller * 1e15:.3f} fF, "
          f"dV/dt {slope * 1e-9:.2f} V/ns gives {hand * 1e3:.2f} mV, ratio {measured / hand:.3f}")
    assert LOW < measured / hand < HIGH

    largest = max(figures[f"load_{order}{k}"] for order in ORDERS for k in COPIES)
    assert figures["restored_pct"] == pytest.approx(100 * largest / spec.vdd, rel=1e-5)


# hold of a floating-low output

OFF_CURRENT_DECK = """\
{head}va a 0 {vdd}
vb b 0 {vdd}
vc c 0 0
vy y 0 0
xdut a b c y vdd vss bf33_fnand2_1
.control
dc vy {lowest} {level} {step}
print i(vy)
quit
.endc
.end
"""


@pytest.mark.parametrize("corner", CORNERS)
def test_hold_against_the_off_current(corner, printed, tmp_path):
    # The output climbs from its lowest level after the freeze to 10% of vdd, so the time is
    # the sum of C dV / I over a DC sweep of the held output
    spec = CORNERS[corner]
    figures = printed("frozen_hold", corner)
    holds = {k: figures[f"leave{k}"] - figures[f"freeze{k}"] for k in COPIES}
    least = min(holds, key=holds.get)
    assert figures["hold_us"] == pytest.approx(holds[least] * 1e6, rel=1e-5)

    lowest, level = figures[f"lowest{least}"], 0.1 * spec.vdd
    points = 200
    text = deck("bf33_fnand2_1 off current into a floating low output", OFF_CURRENT_DECK, spec, FNAND2,
                lowest=f"{lowest:.6g}", level=f"{level:.6g}", step=f"{(level - lowest) / points:.6g}")
    rows = re.findall(r"^\d+\s+([-+0-9.e]+)\s+([-+0-9.e]+)\s*$", run_ngspice(tmp_path, "off.sp", text), re.M)
    volts, currents = np.array(rows, dtype=float).T
    assert len(volts) >= points, f"the DC sweep gave {len(volts)} points"
    assert (currents > 0).all(), "the output settles below 10% of vdd, so it never leaves"
    output = capacitance(spec, "bf33_fnand2_1", "Y")
    hand = np.trapezoid(output / currents, volts) * 1e6
    measured = figures["hold_us"]
    print(f"{corner}: hold {measured:.4g} us with C at slew {characterise.SLEWS_NS[least - 1]} ns, from "
          f"{lowest:.3f} V with {output * 1e15:.3f} fF and {currents.min() * 1e12:.3g} to "
          f"{currents.max() * 1e12:.3g} pA gives {hand:.4g} us, ratio {measured / hand:.3f}")
    assert LOW < measured / hand < HIGH
