"""Delay element bench: its measurement on stand-ins, and its figures against second calculations."""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from bide import bench, characterise, liberty
from bide.bench import BenchError
from devices import CORNERS, HIGH, LOW, bench_log, deck, extracted, model_parameter, overlap, oxide, run_ngspice, \
    with_parameters

SPEC_FIGURES = ["delay_x", "energy_x"]
DELAYS = ["rise_dly_ps", "fall_dly_ps", "rise_inv_ps", "fall_inv_ps"]
EXTRAS = DELAYS + ["slew_dly_ps", "x_switch_v", "energy_dly_fj", "energy_inv_fj", "charge_in_dly_fc",
                   "charge_in_inv_fc"]
FIGURES = SPEC_FIGURES + EXTRAS
TYPICAL = "typ_3p3V_25C"
STANDIN = Path("tests/cases/dly_standin.spice")
CASES = Path("tests/cases")
DLY = Path("build/extracted/bf33_dly_1.spice")
INVERTER = Path("build/extracted/bf33_inv_1.spice")

# at most four ngspice processes at once
WORKERS = min(4, len(os.sched_getaffinity(0)))


def deck_text():
    return bench.deck_path("dly_ratio").read_text()


def deck_times_ns():
    """The input's rise, its fall and the end of the run, which are also the deck's check times."""
    found = re.findall(r"^\.param slew=\S+ ramp=\S+ rise_at=([0-9.]+)n fall_at=([0-9.]+)n stop_at=([0-9.]+)n$",
                       deck_text(), re.M)
    assert len(found) == 1, "the deck sets its times on one .param line"
    return dict(zip(("rise", "fall", "end"), (float(value) for value in found[0])))


# the deck

def test_deck_runs_at_the_table_slew():
    # the deck spells its slew and ramp out, so they must follow the grid when it changes
    text = deck_text()
    slews = re.findall(r"^\.param slew=([0-9.]+)n\b", text, re.M)
    print(f"deck slew {slews} ns")
    assert [float(slew) for slew in slews] == [liberty.TABLE_POINT.slew]
    assert liberty.TABLE_POINT.slew in characterise.SLEWS_NS
    assert re.search(r"\bramp=\{slew/0\.6\}", text)
    assert characterise.RAMP_PER_SLEW == pytest.approx(1 / 0.6)


def test_deck_keeps_one_step_over_the_whole_run():
    text = deck_text()
    assert re.search(r"^\.csparam step=\{slew/0\.6/20\}$", text, re.M)
    assert re.findall(r"^tran .*$", text, re.M) == ["tran $&step $&stop 0 $&step"]


def test_deck_feeds_each_cell_under_test_from_its_own_supply():
    text = deck_text()
    for line in ("vdly vdd_dly 0 {vdd}", "vinv vdd_inv 0 {vdd}", "vvdd vdd 0 {vdd}",
                 "vsense_dly in a_dly 0", "vsense_inv in a_inv 0",
                 "xdly a_dly y_dly vdd_dly vss bf33_dly_1", "xinv a_inv y_inv vdd_inv vss bf33_inv_1",
                 "xload_dly y_dly z_dly vdd vss bf33_inv_1", "xload_inv y_inv z_inv vdd vss bf33_inv_1"):
        assert re.search(rf"^{re.escape(line)}$", text, re.M), line
    assert len(re.findall(r"^x\w+ .* bf33_\w+$", text, re.M)) == 4


# measurement, on stand-ins with known delays and charges

def standin(folder, dly=None, inverter=None):
    """The stand-in netlist with some parameters of its cells changed."""
    return with_parameters(STANDIN, {"bf33_dly_1": dly or {}, "bf33_inv_1": inverter or {}}, folder)


def known(dly=None, inverter=None):
    """Delays in ps, energies in fJ and input charges in fC that the stand-ins give at vdd."""
    values = {"rise": 1.9, "fall": 0.12, "charge_rise": 18, "charge_fall": 8, **(dly or {})}
    inverse = {"rise": 0.1, "fall": 0.13, "charge_rise": 10, "charge_fall": 2, **(inverter or {})}
    vdd = CORNERS[TYPICAL].vdd
    return {"rise_dly_ps": 1000 * values["rise"], "fall_dly_ps": 1000 * values["fall"],
            "rise_inv_ps": 1000 * inverse["rise"], "fall_inv_ps": 1000 * inverse["fall"],
            "energy_dly_fj": vdd * (values["charge_rise"] + values["charge_fall"]),
            "energy_inv_fj": vdd * (inverse["charge_rise"] + inverse["charge_fall"]),
            "charge_in_dly_fc": 18 * vdd, "charge_in_inv_fc": 6 * vdd, "slew_dly_ps": 174.0,
            "x_switch_v": vdd / 2}


# delay_x and energy_x just past and just inside their limits of 16 and 3
LIMIT_CASES = {
    "plain": ({}, {}),
    "delay_x just above 16": ({"rise": 1.61}, {}),
    "delay_x just below 16": ({"rise": 1.59}, {}),
    "energy_x just above 3": ({"charge_rise": 28.12, "charge_fall": 8}, {}),
    "energy_x just below 3": ({"charge_rise": 27.88, "charge_fall": 8}, {}),
}

# An output inverted for 0.4 ns after its edge, or before it, crosses 50% three times, and the
# deck must take the last crossing in both orders. flip_up acts after the input rises.
FLIPS = {
    "dly rise, flip before": ({"flip_up": 0.8}, {}, "rise_dly_ps", 1900.0),
    "dly rise, flip after": ({"flip_up": 2.2}, {}, "rise_dly_ps", 2600.0),
    "dly fall, flip before": ({"fall": 1.2, "flip_down": 0.4}, {}, "fall_dly_ps", 1200.0),
    "dly fall, flip after": ({"flip_down": 0.5}, {}, "fall_dly_ps", 900.0),
    "inv rise, flip before": ({}, {"rise": 1.2, "flip_down": 0.4}, "rise_inv_ps", 1200.0),
    "inv rise, flip after": ({}, {"flip_down": 0.5}, "rise_inv_ps", 900.0),
    "inv fall, flip before": ({}, {"fall": 1.2, "flip_up": 0.4}, "fall_inv_ps", 1200.0),
    "inv fall, flip after": ({}, {"flip_up": 0.5}, "fall_inv_ps", 900.0),
}

# One refusal each, an output that never moves in its window or a node 1.1% of vdd off its rail
# at one check. The rails at the rise and end checks are those of a low input.
OFF = 0.011
NEVER = {
    "dly never rises": ({"rise": 40}, {}, "out_rise_dly"),
    "dly never falls": ({"fall": 30}, {}, "out_fall_dly"),
    "inv never rises": ({}, {"rise": 30}, "out_rise_inv"),
    "inv never falls": ({}, {"fall": 40}, "out_fall_inv"),
}
UNSETTLED = {}
for check, high in (("rise", False), ("fall", True), ("end", False)):
    sign = 1 if high else -1
    UNSETTLED[f"y_dly off at the {check} check"] = ("y_off", "dly", -sign * OFF, check, "y_dly")
    UNSETTLED[f"y_inv off at the {check} check"] = ("y_off", "inv", sign * OFF, check, "y_inv")
    UNSETTLED[f"x off at the {check} check"] = ("x_off", "dly", sign * OFF, check, "x of bf33_dly_1")

# 0.9% of vdd off the rail, just inside the check
INSIDE = {"y_dly just inside at the fall check": ("y_off", "dly", -0.009, "fall"),
          "y_inv just inside at the rise check": ("y_off", "inv", -0.009, "rise"),
          "x just inside at the end check": ("x_off", "dly", -0.009, "end")}


def offset_changes(parameter, cell, value, check):
    changes = {parameter: value, "off_at": deck_times_ns()[check]}
    return (changes, {}) if cell == "dly" else ({}, changes)


def variants():
    found = {name: pair for name, pair in LIMIT_CASES.items()}
    found.update({name: (dly, inverter) for name, (dly, inverter, _, _) in FLIPS.items()})
    found.update({name: (dly, inverter) for name, (dly, inverter, _) in NEVER.items()})
    found.update({name: offset_changes(*case[:4]) for name, case in UNSETTLED.items()})
    found.update({name: offset_changes(*case) for name, case in INSIDE.items()})
    return found


@pytest.fixture(scope="module")
def standin_log(tmp_path_factory):
    """The deck's log on every stand-in that the tests below ask for, four runs at a time."""
    cases = variants()
    folders = [tmp_path_factory.mktemp("standin") for _ in cases]

    def run(pair, folder):
        dly, inverter = pair
        return bench_log(bench.deck_path("dly_ratio"), CORNERS[TYPICAL], [standin(folder, dly, inverter)], folder,
                         "dly_ratio")

    print(f"running the deck on {len(cases)} stand-ins")
    with ThreadPoolExecutor(WORKERS) as pool:
        logs = dict(zip(cases, pool.map(run, cases.values(), folders)))
    return logs.__getitem__


# The input capacitor's current drops to zero at the end of the ramp, and meas integ joins the
# samples on either side of that corner by a straight line, which adds 0.15 fC to 59.4 fC
INPUT_CHARGE = 5e-3


def test_standin_gives_its_known_figures(standin_log):
    figures = bench.figures(standin_log("plain"), "stand-in, plain", FIGURES)
    expected = known()
    for name, value in expected.items():
        print(f"{name}: {figures[name]:.4f}, known {value:.4f}")
        assert figures[name] == pytest.approx(value, rel=INPUT_CHARGE if name.startswith("charge_in") else 2e-3), name
    assert figures["delay_x"] == pytest.approx(19.0, rel=1e-4)
    assert figures["energy_x"] == pytest.approx(26 / 12, rel=2e-3)


@pytest.mark.parametrize("name", LIMIT_CASES)
def test_ratios_against_their_limits(name, standin_log):
    dly, inverter = LIMIT_CASES[name]
    figures = bench.figures(standin_log(name), f"stand-in, {name}", FIGURES)
    expected = known(dly, inverter)
    delay_x = expected["rise_dly_ps"] / expected["rise_inv_ps"]
    energy_x = expected["energy_dly_fj"] / expected["energy_inv_fj"]
    print(f"{name}: delay_x {figures['delay_x']:.4f} (known {delay_x:.4f}), "
          f"energy_x {figures['energy_x']:.4f} (known {energy_x:.4f})")
    assert figures["delay_x"] == pytest.approx(delay_x, rel=1e-4)
    assert figures["energy_x"] == pytest.approx(energy_x, rel=1e-3)
    assert (figures["delay_x"] >= 16) == (delay_x >= 16)
    assert (figures["energy_x"] <= 3) == (energy_x <= 3)


@pytest.mark.parametrize("name", FLIPS)
def test_delay_is_the_last_crossing(name, standin_log):
    dly, inverter, figure, expected = FLIPS[name]
    figures = bench.figures(standin_log(name), f"stand-in, {name}", FIGURES)
    print(f"{name}: {figure} {figures[figure]:.2f} ps, last crossing {expected:.2f} ps")
    assert figures[figure] == pytest.approx(expected, abs=0.5)
    plain = known(dly, inverter)
    assert figures["delay_x"] == pytest.approx(figures["rise_dly_ps"] / figures["rise_inv_ps"], rel=1e-9)
    for other in DELAYS:
        if other != figure:
            assert figures[other] == pytest.approx(plain[other], abs=0.5), other


def refused(log, message):
    lines = re.findall(r"^dly_ratio: .*$", log, re.M)
    print("\n".join(lines))
    assert f"dly_ratio: {message}" in lines
    assert lines[-1].endswith("checks refused so no figure")
    for figure in FIGURES:
        assert not re.search(rf"^{figure}\s*=", log, re.M), figure
    with pytest.raises(BenchError):
        bench.figures(log, "stand-in", SPEC_FIGURES)


@pytest.mark.parametrize("name", NEVER)
def test_output_that_never_moves_prints_no_figure(name, standin_log):
    refused(standin_log(name), f"{NEVER[name][2]} has a failed measure")


@pytest.mark.parametrize("name", UNSETTLED)
def test_node_off_its_rail_prints_no_figure(name, standin_log):
    _, _, _, check, node = UNSETTLED[name]
    log = standin_log(name)
    refused(log, f"{node} is off its rail at the {check} check")
    assert len(re.findall(r"is off its rail", log)) == 1


@pytest.mark.parametrize("name", INSIDE)
def test_node_just_inside_its_rail_prints_figures(name, standin_log):
    figures = bench.figures(standin_log(name), f"stand-in, {name}", FIGURES)
    print(f"{name}: delay_x {figures['delay_x']:.4f}, energy_x {figures['energy_x']:.4f}")
    assert figures["delay_x"] == pytest.approx(19.0, rel=1e-4)
    assert figures["energy_x"] == pytest.approx(26 / 12, rel=2e-3)


# the bench's output, read by bide.bench

def test_output_cut_before_the_ratios_fails(standin_log):
    log = standin_log("plain")
    cut = log[:log.index("delay_x =")]
    with pytest.raises(BenchError, match="printed no delay_x, energy_x"):
        bench.figures(cut, "stand-in", SPEC_FIGURES)


@pytest.mark.parametrize("case, message", [
    ("dly_ratio_missing.log", "printed no energy_x$"),
    ("dly_ratio_garbled.log", r"delay_x = '1\.9e\+0\.1' is not a number"),
    ("dly_ratio_nan.log", "energy_x is nan"),
    ("dly_ratio_error.log", "ngspice reported"),
])
def test_broken_log_fails(case, message):
    with pytest.raises(BenchError, match=message):
        bench.figures((CASES / case).read_text(), case, FIGURES)


def test_whole_log_is_read():
    figures = bench.figures((CASES / "dly_ratio_whole.log").read_text(), "whole", FIGURES)
    print(figures)
    assert figures["delay_x"] == pytest.approx(18.967, rel=1e-4)
    assert figures["energy_x"] == pytest.approx(2.1967, rel=1e-4)


# figures on the extracted netlists

@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    """The bench at each corner through the project's runner, both corners at once on the first call.

    A missing netlist fails the test that asks, not the fixture, so each such test reports it.
    """
    runs = {}

    def get(corner):
        for netlist in (DLY, INVERTER):
            assert netlist.exists(), f"{netlist} is missing: run make extract once the layout of bf33_dly_1 is in"
        if not runs:
            names = list(CORNERS)
            folders = [tmp_path_factory.mktemp(f"dly_ratio_{name}") for name in names]
            print("running dly_ratio at both corners on the extracted netlists")
            with ThreadPoolExecutor(WORKERS) as pool:
                found = pool.map(lambda name, folder: bench.run("dly_ratio", CORNERS[name], folder, FIGURES),
                                 names, folders)
                runs.update(zip(names, found))
        return runs[corner]
    return get


def same(a, b):
    return a.lower() == b.lower()


def junction(device, terminal):
    """Junction capacitance at zero bias of the drain (0) or source (2) of an extracted device."""
    area, perimeter = ("ad", "pd") if terminal == 0 else ("as", "ps")
    bottom, side, gate_edge = (model_parameter(device["type"], name) for name in ("cjorbot", "cjorsti", "cjorgat"))
    return device[area] * bottom + (device[perimeter] - device["w"]) * side + device["w"] * gate_edge


def gate(device):
    return oxide(device["type"]) * device["w"] * device["l"]


def node_terms(devices, capacitors, node, moving):
    """Capacitances on node, from junctions, overlaps, gates and wires, each with its multiplier.

    moving maps the nets that move the other way while node is charged to 2; overlaps and wires
    to them count twice, and to every other net once.
    """
    terms = {"junctions": 0.0, "overlaps": 0.0, "gates": 0.0, "wires": 0.0}
    for device in devices:
        nodes = device["nodes"]
        for terminal in (0, 2):
            if same(nodes[terminal], node):
                terms["junctions"] += junction(device, terminal)
                terms["overlaps"] += overlap(device) * moving.get(nodes[1].lower(), 1)
        if same(nodes[1], node):
            terms["gates"] += gate(device)
    for a, b, value in capacitors:
        if same(a, node) or same(b, node):
            other = b if same(a, node) else a
            if not same(other, node):
                terms["wires"] += value * moving.get(other.lower(), 1)
    return terms


def load_input(corner_devices):
    """The input of one bf33_inv_1: its gates by Cox W L and its wires on A, those to Y twice."""
    devices, capacitors = corner_devices
    gates = sum(gate(device) for device in devices if same(device["nodes"][1], "A"))
    wires = sum(value * (2 if {a.lower(), b.lower()} == {"a", "y"} else 1)
                for a, b, value in capacitors if "a" in (a.lower(), b.lower()))
    return gates + wires


def opened(netlist, folder, nodes):
    """A copy of the cell with some inner nets as ports after its own, and its port list."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt (\w+) (.*)$", text, re.M | re.I)
    assert match, f"{netlist} holds no subcircuit"
    for node in nodes:
        assert re.search(rf"\s{node}\s", text, re.I), f"{netlist} has no net {node}"
    ports = match.group(2).split()
    text = text.replace(match.group(0), f".subckt {match.group(1)}_open {' '.join(ports + nodes)}")
    path = Path(folder) / f"{match.group(1)}_open.spice"
    path.write_text(re.sub(r"^\.ends.*$", ".ends", text, flags=re.M | re.I))
    return path, [port.lower() for port in ports]


SWEEP_POINTS = 600

CHAIN_DECK = """\
{head}va a 0 {vdd}
vx x 0 {vdd}
xdut {ports} x bf33_dly_1_open
.control
dc vx 0 {vdd} {step}
print -i(vx)
quit
.endc
.end
"""


def chain_current(spec, folder):
    """The current that X sinks at each level from 0 to vdd with A high, from a DC sweep."""
    path, ports = opened(DLY, folder, ["X"])
    assert ports == ["a", "y", "vdd", "vss"], f"{DLY} has ports {ports}"
    step = spec.vdd / SWEEP_POINTS
    text = deck("bf33_dly_1 slow node current by a DC sweep of X", CHAIN_DECK, spec, path,
                ports="a y vdd vss", step=f"{step:.9g}")
    log = run_ngspice(Path(folder), "chain.sp", text)
    rows = re.findall(r"^\d+\s+([-+0-9.e]+)\s+([-+0-9.e]+)\s*$", log, re.M)
    assert len(rows) == SWEEP_POINTS + 1, log
    levels, currents = np.array([[float(value) for value in row] for row in rows]).T
    return levels, currents


def slow_node_capacitance(devices, capacitors):
    # A is high and still while X falls, so every term counts once
    return node_terms(devices, capacitors, "X", {})


@pytest.mark.parametrize("corner", CORNERS)
def test_rising_delay_against_the_discharge_of_x(corner, printed, tmp_path):
    spec = CORNERS[corner]
    figures = printed(corner)
    devices, capacitors = extracted(DLY)
    terms = slow_node_capacitance(devices, capacitors)
    capacitance = sum(terms.values())
    levels, currents = chain_current(spec, tmp_path)
    switch = figures["x_switch_v"]
    assert 0 < switch < spec.vdd, f"X at {switch} V as Y crosses 50%"
    assert np.all(currents[levels >= switch] > 0), "X sinks no current somewhere above its switching level"

    # time for X to fall from vdd to its level as Y crosses 50%
    grid = np.linspace(switch, spec.vdd, 2001)
    hand = np.trapezoid(capacitance / np.interp(grid, levels, currents), grid)
    measured = figures["rise_dly_ps"] * 1e-12
    print(f"{corner}: C_X {capacitance * 1e15:.3f} fF ("
          + ", ".join(f"{name} {value * 1e15:.3f} fF" for name, value in terms.items()) + ")")
    print(f"  chain current {np.interp(spec.vdd, levels, currents) * 1e6:.3f} uA at vdd, "
          f"{np.interp(switch, levels, currents) * 1e6:.3f} uA at V_sw {switch:.4f} V")
    print(f"  rise_dly {measured * 1e12:.1f} ps, integral of C dV / I {hand * 1e12:.1f} ps, ratio {measured / hand:.3f}")
    assert LOW < measured / hand < HIGH


def chain_turn_on(devices, levels, currents):
    """Elmore delay of the long chain's channel, taken as a uniform RC line that fills from VSS.

    R is the chain's resistance near zero drain voltage, from the slope of the DC sweep below
    0.1 V, and C its gate capacitance by Cox W L. Until the channel has filled, X gives charge to it
    and cannot fall.
    """
    chain = [d for d in devices if same(d["nodes"][1], "A") and d["type"] == "n" and d["l"] > 1e-6]
    assert len(chain) == 3, f"{DLY} has {len(chain)} long NMOS on A"
    low = levels <= 0.1
    assert np.count_nonzero(low) >= 10, "too few sweep points below 0.1 V"
    resistance = 1 / np.polyfit(levels[low], currents[low], 1)[0]
    capacitance = sum(gate(d) for d in chain)
    return resistance * capacitance / 2, resistance, capacitance


@pytest.mark.parametrize("corner", CORNERS)
def test_rising_delay_against_the_chain_turn_on_and_the_discharge(corner, printed, tmp_path):
    spec = CORNERS[corner]
    figures = printed(corner)
    devices, capacitors = extracted(DLY)
    capacitance = sum(slow_node_capacitance(devices, capacitors).values())
    levels, currents = chain_current(spec, tmp_path)
    turn_on, resistance, channel = chain_turn_on(devices, levels, currents)
    grid = np.linspace(figures["x_switch_v"], spec.vdd, 2001)
    discharge = np.trapezoid(capacitance / np.interp(grid, levels, currents), grid)
    hand = turn_on + discharge
    measured = figures["rise_dly_ps"] * 1e-12
    print(f"{corner}: chain R {resistance / 1e3:.1f} kohm, C {channel * 1e15:.3f} fF, RC/2 {turn_on * 1e12:.1f} ps; "
          f"discharge of X {discharge * 1e12:.1f} ps")
    print(f"  rise_dly {measured * 1e12:.1f} ps against {hand * 1e12:.1f} ps, ratio {measured / hand:.3f}")
    assert LOW < measured / hand < HIGH


@pytest.mark.parametrize("corner", CORNERS)
def test_delay_x_against_the_chain_turn_on_the_discharge_and_the_table(corner, printed, tmp_path):
    spec = CORNERS[corner]
    figures = printed(corner)
    _, discharge_ps, inverter_ps = hand_delay_x(corner, figures, tmp_path)
    levels, currents = chain_current(spec, tmp_path)
    turn_on_ps = 1e12 * chain_turn_on(extracted(DLY)[0], levels, currents)[0]
    hand = (turn_on_ps + discharge_ps) / inverter_ps
    print(f"{corner}: delay_x {figures['delay_x']:.3f}; ({turn_on_ps:.1f} + {discharge_ps:.1f}) ps over the table's "
          f"{inverter_ps:.2f} ps gives {hand:.3f}, ratio {figures['delay_x'] / hand:.3f}")
    assert LOW < figures["delay_x"] / hand < HIGH


def table_rise_inv_ps(spec):
    """Rising delay of bf33_inv_1 from the committed Liberty at the deck's slew and one bf33_inv_1 input."""
    library = liberty.read(Path(spec.lib))
    inverter = liberty.cell(library, "bf33_inv_1")
    load = liberty.pin(inverter, "A").number("capacitance")
    output = liberty.pin(inverter, "Y")
    arc = liberty.one(liberty.timing(output, "A", "combinational"), "combinational timing from A", output)
    return 1000 * liberty.value_between(liberty.table(arc, "cell_rise"), liberty.TABLE_POINT.slew, load)


def hand_delay_x(corner, figures, folder):
    spec = CORNERS[corner]
    devices, capacitors = extracted(DLY)
    capacitance = sum(slow_node_capacitance(devices, capacitors).values())
    levels, currents = chain_current(spec, folder)
    grid = np.linspace(figures["x_switch_v"], spec.vdd, 2001)
    discharge_ps = 1e12 * np.trapezoid(capacitance / np.interp(grid, levels, currents), grid)
    inverter_ps = table_rise_inv_ps(spec)
    return discharge_ps / inverter_ps, discharge_ps, inverter_ps


@pytest.mark.parametrize("corner", CORNERS)
def test_delay_x_against_the_discharge_and_the_table(corner, printed, tmp_path):
    figures = printed(corner)
    hand, discharge_ps, inverter_ps = hand_delay_x(corner, figures, tmp_path)
    print(f"{corner}: delay_x {figures['delay_x']:.3f}; discharge of X {discharge_ps:.1f} ps over the table's "
          f"rise of bf33_inv_1 {inverter_ps:.2f} ps gives {hand:.3f}, ratio {figures['delay_x'] / hand:.3f}")
    print(f"  bench rise of bf33_inv_1 {figures['rise_inv_ps']:.2f} ps, ratio to the table "
          f"{figures['rise_inv_ps'] / inverter_ps:.3f}")
    assert LOW < figures["delay_x"] / hand < HIGH


@pytest.mark.parametrize("corner", CORNERS)
def test_inverter_rise_against_the_table(corner, printed):
    # the divisor of delay_x on its own, and its falling delay in its place
    figures = printed(corner)
    table = table_rise_inv_ps(CORNERS[corner])
    rise, fall = figures["rise_inv_ps"] / table, figures["fall_inv_ps"] / table
    print(f"{corner}: bf33_inv_1 rise {figures['rise_inv_ps']:.2f} ps and fall {figures['fall_inv_ps']:.2f} ps "
          f"against the table's rise {table:.2f} ps, ratios {rise:.3f} and {fall:.3f}")
    assert LOW < rise < HIGH
    assert not LOW < fall < HIGH


@pytest.mark.parametrize("corner", CORNERS)
def test_swapped_edge_would_not_pass(corner, printed, tmp_path):
    figures = printed(corner)
    hand, _, _ = hand_delay_x(corner, figures, tmp_path)
    swapped = {"the inverter's falling delay": figures["rise_dly_ps"] / figures["fall_inv_ps"],
               "the delay element's falling delay": figures["fall_dly_ps"] / figures["rise_inv_ps"]}
    for name, value in swapped.items():
        print(f"{corner}: delay_x with {name} {value:.3f}, against {hand:.3f} from the discharge, "
              f"ratio {value / hand:.3f}")
    for name, value in swapped.items():
        assert not LOW < value / hand < HIGH, name


# Each node is charged from VDD once a cycle: X and B while A falls and Y falls with it, Y while X
# falls and the load's output falls. Overlaps and wires to a net that moves the other way count
# twice. n1 and n2 are left out: they start at their level with A low, fall to VSS through the
# chain while A is high, and are pulled below VSS by A's fall, from which the junctions and the
# chain's ends lift them back slowly, so the supply gives them next to nothing in the cycle.
SWITCHED = {"X": {"a": 2, "y": 2}, "B": {"a": 2, "y": 2}, "Y": {"x": 2}}

OPERATING_DECK = """\
{head}va a 0 0
xdut {ports} n1 n2 bf33_dly_1_open
.control
op
print v(n1) v(n2)
quit
.endc
.end
"""


@pytest.mark.parametrize("corner", CORNERS)
def test_energy_of_the_delay_element_against_its_switched_capacitance(corner, printed, tmp_path):
    spec = CORNERS[corner]
    figures = printed(corner)
    devices, capacitors = extracted(DLY)
    load = load_input(extracted(INVERTER))
    total = 0.0
    for node, moving in SWITCHED.items():
        terms = node_terms(devices, capacitors, node, moving)
        if node == "Y":
            terms["load input"] = load
        energy = sum(terms.values()) * spec.vdd ** 2
        total += energy
        print(f"{corner}: {node} {sum(terms.values()) * 1e15:.3f} fF, {energy * 1e15:.2f} fJ ("
              + ", ".join(f"{name} {value * 1e15:.3f} fF" for name, value in terms.items()) + ")")

    # inner nodes of the chain, shown with what they would add if the supply charged them
    path, ports = opened(DLY, tmp_path, ["n1", "n2"])
    log = run_ngspice(tmp_path, "operating.sp",
                      deck("bf33_dly_1 inner chain nodes with A low", OPERATING_DECK, spec, path, ports=" ".join(ports)))
    for node in ("n1", "n2"):
        (level,) = [float(v) for v in re.findall(rf"^v\({node}\)\s*=\s*([-+0-9.e]+)\s*$", log, re.M)]
        capacitance = sum(node_terms(devices, capacitors, node, {}).values())
        print(f"  {node} {capacitance * 1e15:.3f} fF at {level:.3f} V with A low, "
              f"{capacitance * level * spec.vdd * 1e15:.2f} fJ, not counted")

    measured = figures["energy_dly_fj"] * 1e-15
    print(f"  energy_dly {measured * 1e15:.2f} fJ, sum of C V2 {total * 1e15:.2f} fJ, ratio {measured / total:.3f}")
    assert LOW < measured / total < HIGH


@pytest.mark.parametrize("corner", CORNERS)
def test_energy_of_the_inverter_against_its_output_capacitance(corner, printed):
    spec = CORNERS[corner]
    figures = printed(corner)
    devices, capacitors = extracted(INVERTER)
    terms = node_terms(devices, capacitors, "Y", {"a": 2})
    terms["load input"] = load_input((devices, capacitors))
    hand = sum(terms.values()) * spec.vdd ** 2
    measured = figures["energy_inv_fj"] * 1e-15
    print(f"{corner}: Y {sum(terms.values()) * 1e15:.3f} fF ("
          + ", ".join(f"{name} {value * 1e15:.3f} fF" for name, value in terms.items()) + ")")
    print(f"  energy_inv {measured * 1e15:.2f} fJ, C V2 {hand * 1e15:.2f} fJ, ratio {measured / hand:.3f}")
    assert LOW < measured / hand < HIGH
