"""F-Gate delay penalty bench: its measurement, and its figures against the Liberty tables."""

import math
import re
from pathlib import Path

import pytest

from bide import bench, characterise, liberty, penalty
from bide.bench import BenchError
from bide.penalty import PenaltyError
from devices import CORNERS, HIGH, LOW, bench_log, with_parameters

SPEC_FIGURES = ["penalty_fall_pct", "penalty_rise_pct"]
GATES = {"fnand2": "bf33_fnand2_1", "nand2": "bf33_nand2_1"}
PINS = ("a", "b")
EDGES = ("fall", "rise")
STANDIN = Path("tests/cases/fgate_standin.spice")
TYPICAL = "typ_3p3V_25C"

# A few points of penalty, against rise and fall penalties that lie 20 or more points apart
PENALTY_POINTS = 3


def deck_slew_ns():
    text = bench.deck_path("fgate_delay").read_text()
    slews = re.findall(r"^\.param slew=([0-9.]+)n\b", text, re.M)
    assert len(slews) == 1, f"the deck sets its slew {len(slews)} times"
    return float(slews[0])


def delays(figures, edge, gate):
    return {pin: figures[f"{edge}_{gate}_{pin}"] for pin in PINS}


def worst(figures, edge):
    return penalty.worst_input(delays(figures, edge, "fnand2"), delays(figures, edge, "nand2"))


# the deck

def test_deck_runs_at_the_table_slew():
    # the deck spells its slew and ramp out, so they must follow the grid when it changes
    text = bench.deck_path("fgate_delay").read_text()
    slew = deck_slew_ns()
    print(f"deck slew {slew} ns")
    assert slew == liberty.TABLE_POINT.slew
    assert slew in characterise.SLEWS_NS
    assert re.search(r"\bramp=\{slew/0\.6\}", text)
    assert characterise.RAMP_PER_SLEW == pytest.approx(1 / 0.6)


def test_deck_holds_each_input_of_both_gates():
    text = bench.deck_path("fgate_delay").read_text()
    assert re.search(r"^xfnand2_a in vdd vdd y_fnand2_a vdd vss bf33_fnand2_1$", text, re.M)
    assert re.search(r"^xfnand2_b vdd in vdd y_fnand2_b vdd vss bf33_fnand2_1$", text, re.M)
    assert re.search(r"^xnand2_a in vdd y_nand2_a vdd vss bf33_nand2_1$", text, re.M)
    assert re.search(r"^xnand2_b vdd in y_nand2_b vdd vss bf33_nand2_1$", text, re.M)
    for gate in GATES:
        for pin in PINS:
            assert re.search(rf"^xload_{gate}_{pin} y_{gate}_{pin} z_{gate}_{pin} vdd vss bf33_inv_1$", text, re.M)


# measurement, on stand-ins with known delays

def standin(folder, fnand2=None, nand2=None):
    """The stand-in netlist with some parameters of its gates changed."""
    return with_parameters(STANDIN, {GATES["fnand2"]: fnand2 or {}, GATES["nand2"]: nand2 or {}}, folder)


def run_standin(folder, fnand2=None, nand2=None):
    """The deck's log on the stand-ins, also when ngspice reported a failed measure."""
    return bench_log(bench.deck_path("fgate_delay"), CORNERS[TYPICAL], [standin(folder, fnand2, nand2)], folder,
                     "fgate_delay")


# plain gate delays in ns, and F-Gate delays whose larger penalty falls on either input
PLAIN = {"fall_a": 0.1, "rise_a": 0.12, "fall_b": 0.11, "rise_b": 0.13}
A_WORSE = {"fall_a": 0.115, "rise_a": 0.132, "fall_b": 0.121, "rise_b": 0.156}
B_WORSE = {"fall_a": 0.11, "rise_a": 0.144, "fall_b": 0.1265, "rise_b": 0.143}
FASTER = {"fall_a": 0.09, "rise_a": 0.108, "fall_b": 0.1045, "rise_b": 0.1235}
PAST = {name: round(value * 1.202, 6) for name, value in PLAIN.items()}
INSIDE = {name: round(value * 1.198, 6) for name, value in PLAIN.items()}
KNOWN = {"a worse": (A_WORSE, ("a", 15.0), ("b", 20.0)),
         "b worse": (B_WORSE, ("b", 15.0), ("a", 20.0)),
         "both faster": (FASTER, ("b", -5.0), ("b", -5.0)),
         "just past 20%": (PAST, ("a", 20.2), ("a", 20.2)),
         "just inside 20%": (INSIDE, ("a", 19.8), ("a", 19.8))}

# an output that wakes after its fall's window, or sleeps before its rise, one gate at a time
REFUSALS = {"fnand2 never falls": {"fnand2": {"wake": 6}},
            "nand2 never falls": {"nand2": {"wake": 6}},
            "fnand2 never rises": {"fnand2": {"sleep": 4}},
            "nand2 never rises": {"nand2": {"sleep": 4}}}


@pytest.fixture(scope="module")
def standin_log(tmp_path_factory):
    """The deck's log on each stand-in that the tests below ask for, run once for the module."""
    logs = {}

    def get(name):
        if name not in logs:
            folder = tmp_path_factory.mktemp("standin")
            if name in KNOWN:
                logs[name] = run_standin(folder, KNOWN[name][0], PLAIN)
            else:
                logs[name] = run_standin(folder, **REFUSALS[name])
        return logs[name]
    return get


@pytest.mark.parametrize("name", KNOWN)
def test_standin_gives_its_known_delays(name, standin_log):
    fgate = KNOWN[name][0]
    figures = bench.figures(standin_log(name), f"stand-in, {name}", SPEC_FIGURES)
    for edge in EDGES:
        for pin in PINS:
            key = f"{edge}_{pin}"
            assert figures[f"{edge}_fnand2_{pin}"] == pytest.approx(1000 * fgate[key], abs=0.05), key
            assert figures[f"{edge}_nand2_{pin}"] == pytest.approx(1000 * PLAIN[key], abs=0.05), key
            expected = 100 * (fgate[key] / PLAIN[key] - 1)
            assert figures[f"penalty_{edge}_{pin}"] == pytest.approx(expected, abs=0.05), key


@pytest.mark.parametrize("name", KNOWN)
def test_penalty_is_the_worse_input(name, standin_log):
    _, (fall_pin, fall_pct), (rise_pin, rise_pct) = KNOWN[name]
    figures = bench.figures(standin_log(name), f"stand-in, {name}", SPEC_FIGURES)
    print(f"{name}: penalty_fall_pct {figures['penalty_fall_pct']:.3f}, penalty_rise_pct {figures['penalty_rise_pct']:.3f}")
    assert figures["penalty_fall_pct"] == pytest.approx(fall_pct, abs=0.05)
    assert figures["penalty_rise_pct"] == pytest.approx(rise_pct, abs=0.05)
    assert figures["penalty_fall_pct"] == pytest.approx(figures[f"penalty_fall_{fall_pin}"], rel=1e-9)
    assert figures["penalty_rise_pct"] == pytest.approx(figures[f"penalty_rise_{rise_pin}"], rel=1e-9)


@pytest.mark.parametrize("name, past", [("just past 20%", True), ("just inside 20%", False)])
def test_penalty_just_past_its_limit(name, past, standin_log):
    figures = bench.figures(standin_log(name), f"stand-in, {name}", SPEC_FIGURES)
    print(f"{name}: penalty_fall_pct {figures['penalty_fall_pct']:.3f}, penalty_rise_pct {figures['penalty_rise_pct']:.3f}")
    for figure in SPEC_FIGURES:
        assert (figures[figure] > 20) == past


@pytest.mark.parametrize("name", REFUSALS)
def test_failed_measure_prints_no_figure(name, standin_log):
    log = standin_log(name)
    refused = re.findall(r"^fgate_delay: input (\w+) has a failed measure$", log, re.M)
    print(f"{name}: inputs {refused} refused")
    assert refused == list(PINS)
    assert "so no figure" in log
    assert not re.search(r"^penalty_\w+ = ", log, re.M)
    with pytest.raises(BenchError):
        bench.figures(log, "stand-in", SPEC_FIGURES)


# missing or garbled output

def test_output_cut_before_the_figures_fails(standin_log):
    log = standin_log("a worse")
    cut = log[:log.index("penalty_fall_pct")]
    with pytest.raises(BenchError, match="printed no penalty_fall_pct, penalty_rise_pct"):
        bench.figures(cut, "stand-in", SPEC_FIGURES)


def test_garbled_figure_fails(standin_log):
    garbled = re.sub(r"^(penalty_rise_pct\s*=\s*)(\S+)", r"\g<1>2.0e+0x1", standin_log("a worse"), flags=re.M)
    with pytest.raises(BenchError, match="is not a number"):
        bench.figures(garbled, "stand-in", SPEC_FIGURES)


def test_empty_output_fails():
    with pytest.raises(BenchError, match="printed no penalty_fall_pct, penalty_rise_pct"):
        bench.figures("", "stand-in", SPEC_FIGURES)


# the worst input, from delays in hand

@pytest.mark.parametrize("fgate, plain, expected", [
    ({"a": 1.3, "b": 1.1}, {"a": 1.0, "b": 1.0}, "a"),
    ({"a": 1.1, "b": 1.3}, {"a": 1.0, "b": 1.0}, "b"),
    ({"a": 1.0, "b": 1.0}, {"a": 0.8, "b": 0.9}, "a"),
    ({"a": 1.0, "b": 1.0}, {"a": 0.9, "b": 0.8}, "b"),
])
def test_worst_input_has_the_larger_penalty(fgate, plain, expected):
    pin, pct = penalty.worst_input(fgate, plain)
    print(f"{fgate} over {plain}: {pin}, {pct:.3f}%")
    assert pin == expected
    assert pct == pytest.approx(100 * (fgate[expected] / plain[expected] - 1))


@pytest.mark.parametrize("fgate, expected", [({"a": 0.9, "b": 0.95}, "b"), ({"a": 0.95, "b": 0.9}, "a")])
def test_worst_input_of_two_negative_penalties_is_the_one_nearer_zero(fgate, expected):
    pin, pct = penalty.worst_input(fgate, {"a": 1.0, "b": 1.0})
    assert (pin, pct) == (expected, pytest.approx(-5.0))


@pytest.mark.parametrize("fgate, plain, message", [
    ({}, {}, "no delays"),
    ({"a": 1.0}, {}, "no delays"),
    ({}, {"a": 1.0}, "no delays"),
    ({"a": 1.0}, {"a": 1.0, "b": 1.0}, "inputs b have a delay for one gate alone"),
    ({"a": 1.0, "b": 1.0}, {"a": 1.0}, "inputs b have a delay for one gate alone"),
    ({"a": 1.0, "b": 1.0}, {"a": 1.0, "c": 1.0}, "inputs b, c have a delay for one gate alone"),
    ({"a": "1.0", "b": 1.0}, {"a": 1.0, "b": 1.0}, "F-Gate delay from a is '1.0', not a number"),
    ({"a": 1.0, "b": None}, {"a": 1.0, "b": 1.0}, "F-Gate delay from b is None, not a number"),
    ({"a": 1.0, "b": 1.0}, {"a": True, "b": 1.0}, "plain gate delay from a is True, not a number"),
    ({"a": math.nan, "b": 1.0}, {"a": 1.0, "b": 1.0}, "F-Gate delay from a is nan, not a positive delay"),
    ({"a": 1.0, "b": 1.0}, {"a": 1.0, "b": math.inf}, "plain gate delay from b is inf, not a positive delay"),
    ({"a": 1.0, "b": 1.0}, {"a": 0.0, "b": 1.0}, "plain gate delay from a is 0.0, not a positive delay"),
    ({"a": -1.0, "b": 1.0}, {"a": 1.0, "b": 1.0}, "F-Gate delay from a is -1.0, not a positive delay"),
])
def test_missing_or_garbled_delay_is_refused(fgate, plain, message):
    with pytest.raises(PenaltyError, match=message):
        penalty.worst_input(fgate, plain)


# figures on the extracted netlists against the Liberty tables

@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    """The bench at each corner through the project's runner, run once for the module."""
    runs = {}

    def get(corner):
        if corner not in runs:
            folder = tmp_path_factory.mktemp(f"fgate_delay_{corner}")
            runs[corner] = bench.run("fgate_delay", CORNERS[corner], folder, SPEC_FIGURES)
        return runs[corner]
    return get


def table_delays(corner):
    """Delays in ps from the committed Liberty at the deck's slew and one bf33_inv_1 input, and that load.

    Static timing reads a table between its grid points bilinearly, and so does this. The load lies
    between the grid's first two loads, where the delay bends most, so the chord can read it short.
    """
    library = liberty.read(Path(CORNERS[corner].lib))
    load = liberty.pin(liberty.cell(library, "bf33_inv_1"), "A").number("capacitance")
    found = {}
    for gate, cell in GATES.items():
        output = liberty.pin(liberty.cell(library, cell), "Y")
        for pin in PINS:
            arcs = liberty.timing(output, pin.upper(), "combinational")
            arc = liberty.one(arcs, f"combinational timing from {pin.upper()}", output)
            for edge in EDGES:
                table = liberty.table(arc, f"cell_{edge}")
                found[f"{edge}_{gate}_{pin}"] = 1000 * liberty.value_between(table, deck_slew_ns(), load)
    return found, load


@pytest.mark.parametrize("corner", CORNERS)
def test_figures_are_the_worse_inputs(corner, printed):
    figures = printed(corner)
    for edge in EDGES:
        for pin in PINS:
            own = penalty.penalty_pct(figures[f"{edge}_fnand2_{pin}"], figures[f"{edge}_nand2_{pin}"], pin)
            assert figures[f"penalty_{edge}_{pin}"] == pytest.approx(own, abs=1e-6)
        pin, pct = worst(figures, edge)
        print(f"{corner}: penalty_{edge}_pct {figures[f'penalty_{edge}_pct']:.3f}, from {pin.upper()}")
        assert figures[f"penalty_{edge}_pct"] == pytest.approx(pct, abs=1e-6)


@pytest.mark.parametrize("corner", CORNERS)
def test_delays_against_the_tables(corner, printed):
    figures = printed(corner)
    tables, load = table_delays(corner)
    print(f"{corner}: one bf33_inv_1 input is {load * 1000:.3f} fF")
    for key, value in tables.items():
        print(f"  {key}: bench {figures[key]:.2f} ps, tables {value:.2f} ps, ratio {figures[key] / value:.3f}")
    for key, value in tables.items():
        assert LOW < figures[key] / value < HIGH, key


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("corner", CORNERS)
def test_penalty_against_the_tables(corner, edge, printed):
    figures = printed(corner)
    tables, _ = table_delays(corner)
    pin, pct = worst(tables, edge)
    bench_pin, _ = worst(figures, edge)
    measured = figures[f"penalty_{edge}_pct"]
    print(f"{corner}: penalty_{edge}_pct {measured:.2f} from {bench_pin.upper()}, tables {pct:.2f} from {pin.upper()}")
    assert bench_pin == pin
    assert abs(measured - pct) <= PENALTY_POINTS


@pytest.mark.parametrize("corner", CORNERS)
def test_swapped_edge_would_not_pass(corner, printed):
    figures = printed(corner)
    tables, _ = table_delays(corner)
    for edge, other in zip(EDGES, reversed(EDGES)):
        _, pct = worst(tables, other)
        gap = abs(figures[f"penalty_{edge}_pct"] - pct)
        print(f"{corner}: penalty_{edge}_pct {figures[f'penalty_{edge}_pct']:.2f} against the tables' {other} "
              f"penalty {pct:.2f}, {gap:.2f} points apart")
        assert gap > PENALTY_POINTS
