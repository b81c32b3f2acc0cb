"""Liberty figures against hand calculations and a second simulation."""

import re
from pathlib import Path

import pytest

from bide import characterise, liberty
from devices import CORNERS, HIGH, LOW, deck, extracted, model_parameter, overlap, oxide, run_ngspice

EXTRACTED = Path("build/extracted/bf33_inv_1.spice")


def inverter(corner):
    return liberty.cell(liberty.read(Path(corner.lib)), "bf33_inv_1")


@pytest.mark.parametrize("corner", CORNERS)
def test_input_capacitance_against_gate_capacitance(corner):
    devices, _ = extracted(EXTRACTED)
    hand = sum(oxide(d["type"]) * d["w"] * d["l"] for d in devices if d["nodes"][1] == "A")
    measured = liberty.pin(inverter(CORNERS[corner]), "A").number("capacitance") * 1e-12
    print(f"{corner}: A {measured * 1e15:.3f} fF, Cox W L {hand * 1e15:.3f} fF, ratio {measured / hand:.3f}")
    assert LOW < measured / hand < HIGH


@pytest.mark.parametrize("corner", CORNERS)
def test_energy_against_the_output_capacitance(corner):
    # junctions at zero bias, overlap and coupling to A twice for the Miller swing, wires to the rails once
    devices, capacitors = extracted(EXTRACTED)
    junction = overlaps = 0.0
    for d in devices:
        if d["nodes"][0] != "Y":
            continue
        bottom, side, gate_edge = (model_parameter(d["type"], n) for n in ("cjorbot", "cjorsti", "cjorgat"))
        junction += d["ad"] * bottom + (d["pd"] - d["w"]) * side + d["w"] * gate_edge
        overlaps += overlap(d)
    coupling = sum(c for a, b, c in capacitors if {a, b} == {"A", "Y"})
    wires = sum(c for a, b, c in capacitors if "Y" in (a, b) and "A" not in (a, b))
    capacitance = junction + 2 * (overlaps + coupling) + wires
    vdd = CORNERS[corner].vdd
    hand = capacitance * vdd ** 2

    # Liberty energy at the fastest slew and smallest load
    (power,) = liberty.internal_power(liberty.pin(inverter(CORNERS[corner]), "Y"), "A")
    slew, load = characterise.SLEWS_NS[0], characterise.LOADS_PF[0]
    measured = sum(liberty.value_at(liberty.table(power, kind), slew, load) for kind in ("rise_power", "fall_power"))
    measured *= 1e-12
    print(f"{corner}: rise plus fall {measured * 1e15:.2f} fJ, C V2 {hand * 1e15:.2f} fJ "
          f"(C {capacitance * 1e15:.3f} fF), ratio {measured / hand:.3f}")
    assert LOW < measured / hand < HIGH


DC_DECK = """\
{head}va a 0 0
xdut a y vdd vss bf33_inv_1
.control
dc va 0 {vdd} {vdd}
let power = -(v(vdd) * i(vvdd) + v(a) * i(va))
print power
quit
.endc
.end
"""


@pytest.mark.parametrize("corner", CORNERS)
def test_leakage_against_a_dc_sweep(corner, tmp_path):
    spec = CORNERS[corner]
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing: run make extract"
    text = deck("bf33_inv_1 static power by a DC sweep", DC_DECK, spec, EXTRACTED)
    printed = run_ngspice(tmp_path, "leakage.sp", text)
    values = [float(v) for v in re.findall(r"^\d+\s+[-+0-9.e]+\s+([-+0-9.e]+)\s*$", printed, re.M)]
    assert len(values) == 2, printed

    states = {g.get("when"): g.number("value") for g in inverter(spec).children("leakage_power")}
    for when, dc in (("!A", values[0]), ("A", values[1])):
        print(f"{corner}: {when} Liberty {states[when]:.4g} pW, DC sweep {dc * 1e12:.4g} pW")
        assert states[when] == pytest.approx(dc * 1e12, rel=0.02)


# bf33_fnand2_1 with its drivers off

FNAND2 = Path("build/extracted/bf33_fnand2_1.spice")


def fnand2(corner):
    return liberty.cell(liberty.read(Path(corner.lib)), "bf33_fnand2_1")


@pytest.mark.parametrize("corner", CORNERS)
def test_driver_off_capacitance_against_junctions_and_wires(corner):
    # junctions at zero bias and gate overlaps on Y, whose gates are held, and every wire to Y
    devices, capacitors = extracted(FNAND2)
    junction = overlaps = 0.0
    for d in devices:
        for terminal, area, perimeter in ((0, "ad", "pd"), (2, "as", "ps")):
            if d["nodes"][terminal] != "Y":
                continue
            bottom, side, gate_edge = (model_parameter(d["type"], n) for n in ("cjorbot", "cjorsti", "cjorgat"))
            junction += d[area] * bottom + (d[perimeter] - d["w"]) * side + d["w"] * gate_edge
            overlaps += overlap(d)
    wires = sum(c for a, b, c in capacitors if "Y" in (a, b))
    hand = junction + overlaps + wires
    measured = liberty.pin(fnand2(CORNERS[corner]), "Y").number("capacitance") * 1e-12
    print(f"{corner}: Y with its drivers off {measured * 1e15:.3f} fF, junctions {junction * 1e15:.3f} fF, "
          f"overlaps {overlaps * 1e15:.3f} fF, wires {wires * 1e15:.3f} fF, ratio {measured / hand:.3f}")
    assert LOW < measured / hand < HIGH


DISABLE_DECK = """\
{head}va a 0 {vdd}
vb b 0 {vdd}
vc c 0 0
vforce y 0 {held}
xdut a b c y vdd vss bf33_fnand2_1
.control
dc vc 0 {vdd} {step}
print abs(i(vforce))
quit
.endc
.end
"""


@pytest.mark.parametrize("corner", CORNERS)
def test_disable_delay_against_a_dc_sweep(corner, tmp_path):
    # At the slowest grid slew the footer turns off quasi-statically, so the delay is the
    # ramp's time from its 50% point down to the level of C where the current is a tenth
    spec = CORNERS[corner]
    assert FNAND2.exists(), f"{FNAND2} is missing: run make extract"
    step = spec.vdd / 600
    text = deck("bf33_fnand2_1 footer current by a DC sweep of C", DISABLE_DECK, spec, FNAND2, step=step,
                held=characterise.FORCE_OFFSET * spec.vdd)
    printed = run_ngspice(tmp_path, "disable.sp", text)
    currents = [float(v) for v in re.findall(r"^\d+\s+[-+0-9.e]+\s+([-+0-9.e]+)\s*$", printed, re.M)]
    assert len(currents) == 601, printed
    on = currents[-1]
    level = next(k for k, current in enumerate(currents) if current >= characterise.DISABLE_LEVEL * on) * step

    slew = characterise.SLEWS_NS[-1]
    ramp = slew / (0.8 - 0.2)
    hand = ramp * (0.5 - level / spec.vdd)
    (group,) = liberty.timing(liberty.pin(fnand2(spec), "Y"), "C", "three_state_disable")
    measured = liberty.value_at(liberty.table(group, "cell_rise"), slew, characterise.LOADS_PF[0])
    print(f"{corner}: footer at a tenth of its current with C at {level:.3f} V; disable delay {measured:.4f} ns, "
          f"quasi-static {hand:.4f} ns, ratio {measured / hand:.3f}")
    assert LOW < measured / hand < HIGH


# bf33_c2_1 holding a level

C2 = Path("build/extracted/bf33_c2_1.spice")

HELD_DECK = """\
{head}va a 0 {a}
vb b 0 {b}
vy y 0 {y}
xdut a b y vdd vss bf33_c2_1
.control
op
let power = -(v(vdd) * i(vvdd) + v(a) * i(va) + v(b) * i(vb) + v(y) * i(vy))
print power
quit
.endc
.end
"""


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("a, b, y", [(0, 1, 1), (0, 1, 0)])
def test_held_leakage_against_a_forced_output(corner, a, b, y, tmp_path):
    # A source on Y pins the state that the characteriser reaches by .nodeset alone
    spec = CORNERS[corner]
    assert C2.exists(), f"{C2} is missing: run make extract"
    text = deck("bf33_c2_1 leakage with its output held by a source", HELD_DECK, spec, C2,
                a=a * spec.vdd, b=b * spec.vdd, y=y * spec.vdd)
    printed = run_ngspice(tmp_path, "held.sp", text)
    (forced,) = [float(v) for v in re.findall(r"^power\s*=\s*([-+0-9.e]+)\s*$", printed, re.M)]
    when = f"{'' if a else '!'}A&{'' if b else '!'}B&{'' if y else '!'}Y"
    cell = liberty.cell(liberty.read(Path(spec.lib)), "bf33_c2_1")
    states = {g.get("when"): g.number("value") for g in cell.children("leakage_power")}
    print(f"{corner}: {when} Liberty {states[when]:.4g} pW, output held by a source {forced * 1e12:.4g} pW")
    assert states[when] == pytest.approx(forced * 1e12, rel=0.02)


# bf33_tie_1, whose devices sit with no voltage across them

TIE = Path("build/extracted/bf33_tie_1.spice")
RESOLUTION_PW = characterise.LEAKAGE_RESOLUTION_W * 1e12

FORCED_DECK = """\
{head}vhi hi 0 {hi}
vlo lo 0 {lo}
xdut hi lo vdd vss bf33_tie_1
.control
op
let power = -(v(vdd) * i(vvdd) + v(hi) * i(vhi) + v(lo) * i(vlo))
print power
quit
.endc
.end
"""


def forced_power(spec, hi, lo, folder):
    assert TIE.exists(), f"{TIE} is missing: run make extract"
    text = deck("bf33_tie_1 static power with its outputs held by sources", FORCED_DECK, spec, TIE,
                hi=hi * spec.vdd, lo=lo * spec.vdd)
    printed = run_ngspice(folder, "forced.sp", text)
    (power,) = [float(v) for v in re.findall(r"^power\s*=\s*([-+0-9.e]+)\s*$", printed, re.M)]
    return power * 1e12


@pytest.mark.parametrize("corner", CORNERS)
def test_tie_leakage_against_its_outputs_held_at_their_levels(corner, tmp_path):
    # Held at HI = 1 and LO = 0, neither device has a voltage across it, and the kit's hv models
    # carry no gate current (iginvlw and igovw are 0), so the static power is zero to within what
    # the operating point resolves.
    spec = CORNERS[corner]
    for device in ("n", "p"):
        assert model_parameter(device, "iginvlw") == 0 and model_parameter(device, "igovw") == 0
    held = forced_power(spec, 1, 0, tmp_path)
    cell = liberty.cell(liberty.read(Path(spec.lib)), "bf33_tie_1")
    (group,) = cell.children("leakage_power")
    least = min(g.number("value") for g in inverter(spec).children("leakage_power"))
    print(f"{corner}: Liberty {cell.number('cell_leakage_power'):.3g} pW, outputs held {held:.3g} pW, "
          f"resolution {RESOLUTION_PW:.3g} pW, inverter's smaller state {least:.4g} pW")
    assert cell.number("cell_leakage_power") == group.number("value") == 0
    assert abs(held) < RESOLUTION_PW < least / 100


@pytest.mark.parametrize("corner", CORNERS)
def test_tie_held_in_the_wrong_state_leaks_as_both_inverter_states(corner, tmp_path):
    # HI = 0 and LO = 1 turn both devices off with vdd across them, the NMOS as in the inverter
    # with A low and the PMOS as with A high, so a lost state or a lost device shows here
    spec = CORNERS[corner]
    wrong = forced_power(spec, 0, 1, tmp_path)
    states = [g.number("value") for g in inverter(spec).children("leakage_power")]
    print(f"{corner}: tie held wrong {wrong:.4g} pW, inverter's two states {states} pW, "
          f"ratio {wrong / sum(states):.3f}")
    assert wrong > 100 * RESOLUTION_PW
    assert LOW < wrong / sum(states) < HIGH
