"""Arbiter race bench: its measurement and its figures against second calculations."""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from bide import bench, characterise, library
from bide.bench import BenchError
from devices import CORNERS, HIGH, LOW, bench_log, extracted, with_parameters

SPEC_FIGURES = ["runt_pct", "resolve_ns"]
SKEWS_PS = (1, 2, 5, 10, 20)
ORDERS = ("a", "b")
SLEWS = range(1, len(characterise.SLEWS_NS) + 1)
CASES = [f"{order}{k}{j}" for k in SLEWS for order in ORDERS for j in range(1, len(SKEWS_PS) + 1)]
FASTEST = [case for case in CASES if case[1] == "1"]
TYPICAL = "typ_3p3V_25C"
STANDIN = Path("tests/cases/mutex_standin.spice")
MUTEX = Path("build/extracted/bf33_mutex2_1.spice")
INVERTER = Path("build/extracted/bf33_inv_1.spice")
SCHEMATIC = [Path("cells/bf33_mutex2_1.spice"), Path("cells/bf33_inv_1.spice")]


def skew_ps(case):
    return SKEWS_PS[int(case[2]) - 1]


def one_slew(folder):
    """A copy of the deck that keeps the fastest slew alone, for the stand-in runs past the first."""
    text = bench.deck_path("mutex_race").read_text()
    text, copies = re.subn(r"^x[2-7] vdd vss skews .*\n", "", text, flags=re.M)
    text, loops = re.subn(r"^foreach k 1 2 3 4 5 6 7$", "foreach k 1", text, flags=re.M)
    assert (copies, loops) == (6, 2), f"the deck has {copies + 1} slew copies and {loops} slew loops"
    path = Path(folder) / "mutex_race_one_slew.sp"
    path.write_text(text)
    return path


def in_parallel(run, jobs, folders):
    """run(job, folder) for every job at once, one ngspice process a core, in the order of the jobs.

    The folders are made by the caller, because mktemp is not safe across threads.
    """
    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        return list(pool.map(run, jobs, folders))


def run_deck(folder, netlists, corner=TYPICAL, deck=None):
    """The bench's deck on the given netlists; the log, also when ngspice reported a failure."""
    return bench_log(deck or bench.deck_path("mutex_race"), CORNERS[corner], netlists, folder, "mutex_race")


# the deck

def test_deck_runs_at_the_liberty_slews():
    # the deck spells the grid out, so it must follow it when it changes
    ramps = re.findall(r"ramp=\{([0-9.]+)n/0\.6\}", bench.deck_path("mutex_race").read_text())
    assert [float(r) for r in ramps] == list(characterise.SLEWS_NS)
    assert characterise.RAMP_PER_SLEW == pytest.approx(1 / 0.6)


def deck_times():
    """The requests' fall, the sample and the end of the run, in ns, as the deck spells them."""
    text = bench.deck_path("mutex_race").read_text()
    falls = set(re.findall(r"(\d+)n \{vdd\} \{\1n\+ramp\} 0\)", text))
    samples = re.findall(r"^let sample = (\S+)$", text, re.M)
    stops = re.findall(r"^tran 10p (\S+)n$", text, re.M)
    assert (len(falls), len(samples), len(stops)) == (1, 1, 1), f"falls {falls}, samples {samples}, stops {stops}"
    return float(falls.pop()), float(samples[0]) * 1e9, float(stops[0])


def resolve_limit_ns():
    rows = library.read_toml("signoff/bf33.limits.toml", "specification").get("spec", [])
    limits = [row["max"] for row in rows if row.get("figure") == "mutex_race.resolve_ns"]
    assert len(limits) == 1, f"{len(limits)} rows judge mutex_race.resolve_ns"
    return limits[0]


def test_every_case_inside_the_limit_is_full_before_the_sample():
    # the later request of the slowest slew crosses 50% last, at 1 ns plus 20 ps plus half its ramp
    fall, sample, stop = deck_times()
    slowest = max(characterise.SLEWS_NS) * characterise.RAMP_PER_SLEW
    later = 1 + max(SKEWS_PS) / 1000 + slowest / 2
    limit = resolve_limit_ns()
    print(f"later request at {later:.3f} ns, full by {later + limit:.3f} ns inside the limit, sample at {sample:.3f} ns, "
          f"fall at {fall:.3f} ns, slowest fall over at {fall + slowest:.3f} ns, run ends at {stop:.3f} ns")
    assert later + limit < sample
    assert fall - sample == pytest.approx(0.1)
    assert fall + slowest < stop


def test_deck_sweeps_each_skew_in_both_orders():
    text = bench.deck_path("mutex_race").read_text()
    for order, late in (("a", "late2"), ("b", "late1")):
        copies = re.findall(rf"^x{order}(\d) r1{order}\1 r2{order}\1 g1{order}\1 g2{order}\1 vdd vss race "
                            rf"ramp=\{{ramp\}} {late}=(\d+)p$", text, re.M)
        print(f"order {order}: {copies}")
        assert [(int(j), int(p)) for j, p in copies] == list(enumerate(SKEWS_PS, 1))


# measurement, on stand-ins with known answers

def standin(folder, **values):
    """The stand-in netlist with some parameters of its bf33_mutex2_1 changed."""
    return with_parameters(STANDIN, {"bf33_mutex2_1": values}, folder)


@pytest.fixture(scope="module")
def standin_log(tmp_path_factory):
    """The deck's log on the stand-in with some parameters changed.

    Every variant that the tests below ask for is run at once, one ngspice process a core. The
    stand-in as it is runs the whole deck, and each changed one runs it at the fastest slew alone.
    """
    variants = [{}] + [values for values, _ in LIMIT_CASES.values()] + UNEQUAL + \
        [values for values, _ in REFUSALS.values()] + [INSIDE, {"held": 1}]

    def run(values, folder):
        deck = one_slew(folder) if values else None
        return run_deck(folder, [standin(folder, **values)], deck=deck)

    found = in_parallel(run, variants, [tmp_path_factory.mktemp("standin") for _ in variants])
    logs = {tuple(sorted(values.items())): log for values, log in zip(variants, found)}

    def get(**values):
        return logs[tuple(sorted(values.items()))]
    return get


def known_resolve(delay, skew, tau=0.05, edge=0.1):
    return delay + tau * np.log(1 / skew) + 0.9 * edge


def test_standin_gives_its_known_figures(standin_log):
    figures = bench.figures(standin_log(), "stand-in", SPEC_FIGURES)
    print(f"runt_pct {figures['runt_pct']:.4f}, resolve_ns {figures['resolve_ns']:.4f}")
    assert figures["runt_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figures["resolve_ns"] == pytest.approx(known_resolve(0.6, 1), abs=2e-3)
    for case in CASES:
        assert figures[f"given_{case}"] == (1 if case[0] == "a" else 2)
        assert figures[f"resolve_{case}"] == pytest.approx(known_resolve(0.6, skew_ps(case)), abs=2e-3), case
        assert figures[f"runt_{case}"] == pytest.approx(1.0, rel=1e-3), case


# the stand-in resolves in delay + 0.09 ns at 1 ps; the limits are 2 ns and 10% of vdd
LIMIT_CASES = {"past": ({"delay_a": 1.92, "delay_b": 1.92, "runt_a": 0.101, "runt_b": 0.101}, True),
               "inside": ({"delay_a": 1.90, "delay_b": 1.90, "runt_a": 0.099, "runt_b": 0.099}, False)}


@pytest.mark.parametrize("name", LIMIT_CASES)
def test_resolve_just_past_its_limit(name, standin_log):
    values, past = LIMIT_CASES[name]
    figures = bench.figures(standin_log(**values), "stand-in", SPEC_FIGURES)
    print(f"{name}: resolve_ns {figures['resolve_ns']:.4f}")
    assert figures["resolve_ns"] == pytest.approx(known_resolve(values["delay_a"], 1), abs=2e-3)
    assert (figures["resolve_ns"] > 2) == past


@pytest.mark.parametrize("name", LIMIT_CASES)
def test_runt_just_past_its_limit(name, standin_log):
    values, past = LIMIT_CASES[name]
    figures = bench.figures(standin_log(**values), "stand-in", SPEC_FIGURES)
    print(f"{name}: runt_pct {figures['runt_pct']:.4f}")
    assert figures["runt_pct"] == pytest.approx(100 * values["runt_a"], rel=1e-3)
    assert (figures["runt_pct"] > 10) == past


# R1 first slower with the smaller pulse, then the other way round
UNEQUAL = [{"delay_a": 0.8, "runt_b": 0.03}, {"delay_b": 0.8, "runt_a": 0.03}]


@pytest.mark.parametrize("values", UNEQUAL)
def test_resolve_is_the_slower_order(values, standin_log):
    figures = bench.figures(standin_log(**values), "stand-in", SPEC_FIGURES)
    print(f"{values}: resolve_ns {figures['resolve_ns']:.4f}")
    assert figures["resolve_ns"] == pytest.approx(known_resolve(0.8, 1), abs=2e-3)


@pytest.mark.parametrize("values", UNEQUAL)
def test_runt_is_the_larger_order(values, standin_log):
    figures = bench.figures(standin_log(**values), "stand-in", SPEC_FIGURES)
    print(f"{values}: runt_pct {figures['runt_pct']:.4f}")
    assert figures["runt_pct"] == pytest.approx(3.0, rel=1e-3)


REFUSALS = {
    "neither grant": ({"top": 0}, "gives no single grant"),
    "given grant below 90%": ({"top": 0.89}, "gives no single grant"),
    "both grants": ({"rest": 1}, "gives no single grant"),
    "refused grant above 10%": ({"rest": 0.11}, "gives no single grant"),
    "later request wins at 10 ps": ({"swap_below": 10.5}, "grants the later request"),
}


@pytest.mark.parametrize("name", REFUSALS)
def test_refused_case_prints_no_figure(name, standin_log):
    values, message = REFUSALS[name]
    log = standin_log(**values)
    refusals = re.findall(r"^mutex_race: case (\w+) (.*)$", log, re.M)
    print(f"{name}: {len(refusals)} cases refused, first {refusals[:1]}")
    assert refusals and all(reason == message for _, reason in refusals)
    assert "so no figure" in log
    with pytest.raises(BenchError, match="printed no runt_pct, resolve_ns"):
        bench.figures(log, "stand-in", SPEC_FIGURES)


# given grant at 91%, refused grant resting at 9%, and the later request winning up to 5 ps
INSIDE = {"top": 0.91, "rest": 0.09, "swap_below": 7.5}


def test_case_just_inside_every_refusal_prints_figures(standin_log):
    figures = bench.figures(standin_log(**INSIDE), "stand-in", SPEC_FIGURES)
    print(f"runt_pct {figures['runt_pct']:.4f}, resolve_ns {figures['resolve_ns']:.4f}")
    assert figures["runt_pct"] == pytest.approx(9.0, rel=1e-3)
    assert [figures[f"given_{order}13"] for order in ORDERS] == [2, 1]
    assert [figures[f"given_{order}14"] for order in ORDERS] == [1, 2]


def test_failed_measure_prints_no_figure(standin_log):
    # G1 high from the start never rises through 90% of vdd, so every R1-first case fails its
    # measure of the grant's rise and has no other fault
    log = standin_log(held=1)
    refusals = re.findall(r"^mutex_race: case (\w+) (.*)$", log, re.M)
    print(f"{len(refusals)} refusals")
    for case in FASTEST:
        if case[0] == "a":
            assert [reason for name, reason in refusals if name == case] == ["has a failed measure"], case
    assert "so no figure" in log
    with pytest.raises(BenchError):
        bench.figures(log, "stand-in", SPEC_FIGURES)


# missing or garbled output

def test_output_cut_before_the_figures_fails(standin_log):
    log = standin_log()
    cut = log[:log.index("runt_pct")]
    with pytest.raises(BenchError, match="printed no runt_pct, resolve_ns"):
        bench.figures(cut, "stand-in", SPEC_FIGURES)


def test_garbled_figure_fails(standin_log):
    garbled = re.sub(r"^(resolve_ns\s*=\s*)(\S+)", r"\g<1>6.9e-0x1", standin_log(), flags=re.M)
    with pytest.raises(BenchError, match="is not a number"):
        bench.figures(garbled, "stand-in", SPEC_FIGURES)


def test_empty_output_fails():
    with pytest.raises(BenchError, match="printed no runt_pct, resolve_ns"):
        bench.figures("", "stand-in", SPEC_FIGURES)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(characterise.CharacteriseError, match="ngspice cannot start"):
        characterise.run_deck("* nothing\n.end\n", tmp_path, "mutex_race")


# figures on the extracted netlists

def exchanged(folder):
    """A copy of the extracted cell with G1 and G2 swapped on its port list."""
    assert MUTEX.exists(), f"{MUTEX} is missing: run make extract"
    text, count = re.subn(r"^(\.subckt bf33_mutex2_1 .*)$",
                          lambda match: re.sub(r"\bG([12])\b", lambda g: f"G{3 - int(g.group(1))}", match.group(1)),
                          MUTEX.read_text(), flags=re.M | re.I)
    assert count == 1, f"{MUTEX} holds no bf33_mutex2_1"
    path = Path(folder) / "bf33_mutex2_1_swapped.spice"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    """The bench's log at the fastest slew, at each corner on the extracted netlists and on the schematics,
    and at the typical corner on the extracted cell with its grants exchanged, all run at once, one ngspice
    process a core.

    The whole deck runs in the signoff spec check. The time constant is fitted at the fastest slew, and
    that slew gave the largest runt of both corners in the signoff runs, so the tests need no other.
    """
    jobs = [(corner, kind) for corner in CORNERS for kind in ("extracted", "schematic")] + [(TYPICAL, "exchanged")]

    def run(job, folder):
        corner, kind = job
        if kind == "extracted":
            netlists = bench.netlists(library.configured_cells())
        elif kind == "schematic":
            netlists = SCHEMATIC
        else:
            netlists = [exchanged(folder), INVERTER]
        return run_deck(folder, netlists, corner, deck=one_slew(folder))

    folders = [tmp_path_factory.mktemp(f"mutex_race_{corner}_{kind}") for corner, kind in jobs]
    return dict(zip(jobs, in_parallel(run, jobs, folders)))


@pytest.fixture(scope="module")
def printed(logs):
    def get(corner, schematic=False):
        kind = "schematic" if schematic else "extracted"
        return bench.figures(logs[corner, kind], f"mutex_race at {corner}, {kind}", SPEC_FIGURES)
    return get


@pytest.mark.parametrize("corner", CORNERS)
def test_figures_are_the_worst_cases(corner, printed):
    figures = printed(corner)
    for case in FASTEST:
        if skew_ps(case) >= 10:
            assert figures[f"given_{case}"] == (1 if case[0] == "a" else 2), case
    worst = max(FASTEST, key=lambda case: figures[f"resolve_{case}"])
    largest = max(FASTEST, key=lambda case: figures[f"runt_{case}"])
    print(f"{corner}: resolve_ns {figures['resolve_ns']:.4f} in case {worst}, "
          f"runt_pct {figures['runt_pct']:.5f} in case {largest}")
    assert figures["resolve_ns"] == pytest.approx(figures[f"resolve_{worst}"], rel=1e-6)
    assert figures["runt_pct"] == pytest.approx(figures[f"runt_{largest}"], rel=1e-6)


def opened(netlist, folder):
    """A copy of the cell whose latch nodes o1 and o2 are ports, and its port list."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt bf33_mutex2_1 (.*)$", text, re.M | re.I)
    assert match, f"{netlist} holds no bf33_mutex2_1"
    for node in ("o1", "o2"):
        assert re.search(rf"\s{node}\s", text), f"{netlist} has no net {node}"
    ports = match.group(1).split()
    text = text.replace(match.group(0), f".subckt mutex_open {' '.join(ports)} o1 o2")
    path = Path(folder) / "mutex_open.spice"
    path.write_text(re.sub(r"^\.ends.*$", ".ends", text, flags=re.M))
    return path, [port.lower() for port in ports]


METASTABLE_DECK = """\
* {title}
.lib {models} mos_{process}
.include {netlist}
.temp {temp}
.option gmin=1e-15
vvdd vdd 0 {vdd}
vvss vss 0 0
vr1 r1 0 {vdd}
vr2 r2 0 {vdd}
{sources}
xdut {ports} o1 o2 mutex_open
.control
{commands}
quit
.endc
.end
"""

TERMINALS = "dgsb"


def latch_run(folder, name, spec, netlist, ports, sources, commands):
    text = METASTABLE_DECK.format(title=f"bf33_mutex2_1 latch, {name}", models=os.path.expandvars(characterise.MODELS),
                                  process=spec.process, netlist=netlist.resolve(), temp=spec.temp, vdd=spec.vdd,
                                  sources=sources, ports=" ".join(ports), commands=commands)
    log, _ = characterise.run_deck(text, Path(folder) / name, name)
    return log


def printed_value(log, name):
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return float(values[0])


def hand_time_constant(folder, spec, netlist):
    """C over gm of the latch at its metastable point, with R1 and R2 high."""
    path, ports = opened(netlist, folder)

    # metastable point, with o1 tied to o2
    log = latch_run(folder, "tied", spec, path, ports, "vtie o1 o2 0", "op\nlet middle = v(o1)\nprint middle")
    middle = printed_value(log, "middle")

    # gain and self-conductance of o1 from small steps of o2 and of o1
    step = 1e-3
    commands = []
    for node, other in (("o2", "o1"), ("o1", "o2")):
        for sign, label in ((1, "up"), (-1, "down")):
            commands += [f"alter v{node} dc = {middle + sign * step:.9g}", f"alter v{other} dc = {middle:.9g}",
                         "op", f"let {label}_{node} = i(vo1)", f"print {label}_{node}"]
    sources = f"vo1 o1 0 {middle:.9g}\nvo2 o2 0 {middle:.9g}"
    log = latch_run(folder, "gain", spec, path, ports, sources, "\n".join(commands))
    gain = -(printed_value(log, "up_o2") - printed_value(log, "down_o2")) / (2 * step)
    conductance = -(printed_value(log, "up_o1") - printed_value(log, "down_o1")) / (2 * step)

    # device capacitances at that point, then the charge that o1 takes when o1 and o2 move apart
    devices, capacitors = extracted(netlist)
    names = [f"c{x}{y}" for x in TERMINALS for y in TERMINALS] + ["cjd", "cjs", "lp_cgov", "lp_cgovd", "lp_cgbov",
                                                                   "lp_cfr", "lp_cfrd"]
    commands = ["op"]
    for device in devices:
        instance = f"n.xdut.{device['name'].lower()}.nsg13_hv_{device['type']}mos"
        commands += [f"print @{instance}[{name}]" for name in names]
    log = latch_run(folder, "capacitance", spec, path, ports, sources, "\n".join(commands))
    swing = {"o1": 0.5, "o2": -0.5}
    charge = 0.0
    for device in devices:
        instance = f"n.xdut.{device['name'].lower()}.nsg13_hv_{device['type']}mos"
        value = {name: printed_value(log, f"@{instance}[{name}]") for name in names}
        nets = dict(zip(TERMINALS, device["nodes"]))
        moved = {t: swing.get(nets[t].lower(), 0.0) for t in TERMINALS}
        for x in TERMINALS:
            if nets[x].lower() != "o1":
                continue
            charge += sum((value[f"c{x}{y}"] if x == y else -value[f"c{x}{y}"]) * moved[y] for y in TERMINALS)
        linear = [("g", "s", value["lp_cgov"] + value["lp_cfr"]), ("g", "d", value["lp_cgovd"] + value["lp_cfrd"]),
                  ("g", "b", value["lp_cgbov"]), ("d", "b", value["cjd"]), ("s", "b", value["cjs"])]
        for a, b, c in linear:
            for x, y in ((a, b), (b, a)):
                if nets[x].lower() == "o1":
                    charge += c * (moved[x] - moved[y])
    wires = 0.0
    for a, b, c in capacitors:
        if "o1" in (a.lower(), b.lower()):
            other = b if a.lower() == "o1" else a
            wires += c * (0.5 - swing.get(other.lower(), 0.0))
    capacitance = 2 * (charge + wires)
    return capacitance / (gain - conductance), middle, gain, conductance, capacitance


def fitted_time_constant(figures):
    # grant time from the earlier request, the mean of both orders, against ln(1/skew)
    times = [np.mean([figures[f"resolve_{order}1{j}"] + skew / 1000 for order in ORDERS])
             for j, skew in enumerate(SKEWS_PS, 1)]
    slope, _ = np.polyfit(np.log(1 / np.array(SKEWS_PS)), times, 1)
    return slope * 1e-9


@pytest.mark.parametrize("corner", CORNERS)
def test_time_constant_against_c_over_gm(corner, printed, tmp_path):
    # At the fastest slew both requests are high before the latch leaves its metastable point,
    # as in the DC run, so the slope there is the latch's own time constant
    spec = CORNERS[corner]
    fitted = fitted_time_constant(printed(corner))
    hand, middle, gain, conductance, capacitance = hand_time_constant(tmp_path, spec, MUTEX)
    print(f"{corner}: fitted {fitted * 1e12:.2f} ps; o1 = o2 = {middle:.4f} V, gm {gain * 1e6:.2f} uS, "
          f"gds {conductance * 1e6:.2f} uS, C {capacitance * 1e15:.3f} fF give {hand * 1e12:.2f} ps, "
          f"ratio {fitted / hand:.3f}")
    assert LOW < fitted / hand < HIGH


# A factor of 2 on a runt of a few millivolts is far below the row's 10% limit, and a wire that
# the schematic lacks can move it that much. The ratio is therefore taken after adding 0.1% of
# vdd, a hundredth of the limit, to both runts. It still fails a factor of 2 on any runt above a
# third of that floor, which the schematic's runts (about 0.07% of vdd) are.
RUNT_FLOOR_PCT = 0.1


@pytest.mark.parametrize("corner", CORNERS)
def test_runt_against_the_schematic(corner, printed):
    layout = printed(corner)["runt_pct"]
    schematic = printed(corner, schematic=True)["runt_pct"]
    ratio = (layout + RUNT_FLOOR_PCT) / (schematic + RUNT_FLOOR_PCT)
    print(f"{corner}: runt {layout:.5f}% of vdd on the extracted netlist, {schematic:.5f}% on the schematic, "
          f"ratio with the floor {ratio:.3f}")
    assert LOW < ratio < HIGH


def test_exchanged_grants_are_refused(logs):
    # every grant then goes to the later request, which the order check refuses at 10 and 20 ps
    log = logs[TYPICAL, "exchanged"]
    refusals = re.findall(r"^mutex_race: case (\w+) grants the later request$", log, re.M)
    print(f"{len(refusals)} cases grant the later request")
    assert sorted(refusals) == sorted(case for case in FASTEST if skew_ps(case) >= 10)
    with pytest.raises(BenchError, match="printed no runt_pct, resolve_ns"):
        bench.figures(log, "exchanged grants", SPEC_FIGURES)
