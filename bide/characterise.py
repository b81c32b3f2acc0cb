"""bf33 characteriser: ngspice on the extracted netlists."""

import argparse
import functools
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import networkx as nx
import numpy as np

from bide import library, logic, schematic, waveform

# Index values of the kit's Liberty, input slew in ns and load in pF
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# A straight ramp whose 20% to 80% time is the slew
RAMP_PER_SLEW = 1 / (waveform.SLEW_HIGH - waveform.SLEW_LOW)

# Drive of an sg13_hv device of L = 0.45 um, in kohm um, from bf33_inv_1 at 300 fF.
# These size the transient windows only, so a rough value costs a retry, not accuracy.
DRIVE_KOHM_UM = {"tt": {"n": 4.7, "p": 12.0}, "ss": {"n": 6.7, "p": 18.5}}
SELF_LOAD_F = 3e-15
SELF_LOAD_F_PER_UM = 1e-15

# Gate capacitance of an sg13_hv device a um2, again for window sizing only
GATE_F_PER_UM2 = 4.5e-15

# Window of each edge: the ramp, then the longer of the inner stages' time constants and this many
# output time constants
SETTLE_TIME_CONSTANTS = 8
EDGE_MARGIN_S = 20e-12
STEPS_PER_RAMP = 20

# Windows are whole picoseconds, so that edge times print exactly in decks and waveforms
WINDOW_GRAIN_S = 1e-12

# Doublings of a window whose output has not settled, before the point fails
RETRIES = 3

# Disable edges: the output is held this share of vdd off its rail, and the driver
# counts as off once its current has fallen to this share of its value before the edge
FORCE_OFFSET = 0.1
DISABLE_LEVEL = 0.1
DISABLE_MIN_WINDOW_S = 200e-12

# A held output must lie this share of vdd from its rail in a leakage operating point
HELD_TOLERANCE = 0.1

# Static power, in W, below which an operating point resolves nothing. With the outputs of
# bf33_tie_1 held at their rails by sources, where every device current of the models is zero,
# ngspice printed -1.1e-18 W at typ_3p3V_25C and 3.9e-17 W at slow_3p0V_125C. A smaller figure
# is written as zero, and a figure further below zero is a broken deck.
LEAKAGE_RESOLUTION_W = 1e-15

# Three-state output capacitance: a ramp of the 0.174 ns grid slew, then this long to settle
CAPACITANCE_POINT = 2
CAPACITANCE_SETTLE_S = 1e-9

MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
SUPPLIES = ("VDD", "VSS")
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-6 chgtol=1e-17 gmin=1e-15"

# The sequences take reltol 1e-3, which cut their CPU time by about a fifth and moved no delay or slew
# by more than a quarter of 5% or 2 ps. The other decks keep 1e-4, because a disable delay is read where
# the current into the held output falls to a tenth, and 1e-3 moved that by up to 2.1 ps of 15.5 ps.
SEQUENCE_OPTIONS = OPTIONS.replace("reltol=1e-4", "reltol=1e-3")

# ngspice goes on after a control command that it refuses, such as an alter of a PWL longer
# than about 900 numbers, so that message counts as an error too
LOG_ERRORS = re.compile(r"error|timestep too small|singular matrix|aborted|fatal|cannot|can't|not found|too many args",
                        re.IGNORECASE)


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: str


def corners(path="signoff/bf33.limits.toml"):
    try:
        data = library.read_toml(path, "specification")
    except library.PendingError as error:
        raise CharacteriseError(str(error)) from error
    found = []
    for entry in data.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry["lib"][0]))
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise CharacteriseError(f"{path}: corner {entry.get('name', '?')} lacks {error}") from error
    if not found:
        raise CharacteriseError(f"{path}: no [[corner]]")
    return found


# extracted netlists

def read_netlist(cell, folder="build/extracted"):
    """Ports of the extracted subcircuit, after a check of its structure."""
    path = Path(folder) / f"{cell}.spice"
    if not path.exists():
        raise CharacteriseError(f"{path}: no extracted netlist (run signoff extract)")
    ports, ended = None, False
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None or words[1:2] != [cell]:
                raise CharacteriseError(f"{path}:{number}: unexpected .subckt line")
            ports = tuple(words[2:])
        elif head == ".ends":
            if ports is None or ended:
                raise CharacteriseError(f"{path}:{number}: .ends with no open .subckt")
            ended = True
        elif ports is None or ended:
            raise CharacteriseError(f"{path}:{number}: line outside the subcircuit")
        elif head[0] in "xcr" and len(words) >= 3:
            continue
        elif head[0] == "+":
            continue
        else:
            raise CharacteriseError(f"{path}:{number}: cannot read {line!r}")
    if ports is None or not ended:
        raise CharacteriseError(f"{path}: no complete .subckt {cell}")
    cell_logic = logic.cell_logic(cell)
    needed = set(cell_logic.inputs) | set(cell_logic.outputs) | set(SUPPLIES)
    if set(ports) != needed:
        raise CharacteriseError(f"{path}: ports {' '.join(ports)} differ from {' '.join(sorted(needed))}")
    return path, ports


# window sizing

def drive_resistance(cell, output, rising, process, strongest=False):
    """Worst series resistance from the output to its rail through one network, in ohm.

    With strongest set, the least over the paths, as a net that switches through its main
    stack and is only held through a weaker one sees it.
    """
    if process not in DRIVE_KOHM_UM:
        raise CharacteriseError(f"no drive estimate for process {process}")
    sub = schematic.load(cell)
    kind = "p" if rising else "n"
    rail = "VDD" if rising else "VSS"
    graph = nx.MultiGraph()
    for device in sub.devices:
        if ("n" if device.is_n else "p") != kind:
            continue
        ohm = DRIVE_KOHM_UM[process][kind] * 1e3 * (device.l / 450) / (device.w / 1000)
        graph.add_edge(device.drain, device.source, ohm=ohm)
    if output not in graph or rail not in graph:
        raise CharacteriseError(f"{cell}: no {kind} path from {output} to {rail}")
    paths = list(nx.all_simple_edge_paths(graph, output, rail))
    if not paths:
        raise CharacteriseError(f"{cell}: no {kind} path from {output} to {rail}")
    totals = [sum(graph.edges[edge]["ohm"] for edge in path) for path in paths]
    return min(totals) if strongest else max(totals)


def self_load(cell, output):
    sub = schematic.load(cell)
    width_um = sum(d.w for d in sub.devices if output in (d.drain, d.source)) / 1000
    return SELF_LOAD_F + SELF_LOAD_F_PER_UM * width_um


@dataclass(frozen=True)
class Point:
    slew: int
    load: int

    @property
    def slew_s(self):
        return SLEWS_NS[self.slew] * 1e-9

    @property
    def load_f(self):
        return LOADS_PF[self.load] * 1e-12

    @property
    def ramp(self):
        return self.slew_s * RAMP_PER_SLEW


def grid():
    return [Point(s, c) for s in range(len(SLEWS_NS)) for c in range(len(LOADS_PF))]


# Read the schematic and walk its networks once for each output, not at every point
@functools.lru_cache(maxsize=None)
def output_drive(cell, output, process):
    """Worst drive resistance of either edge and the output's own load."""
    resistance = max(drive_resistance(cell, output, rising, process) for rising in (True, False))
    return resistance, self_load(cell, output)


def time_constant(cell, output, point, process):
    resistance, own_load = output_drive(cell, output, process)
    return resistance * (point.load_f + own_load)


@functools.lru_cache(maxsize=None)
def inner_delay(cell, process):
    """Sum of the time constants of the inner nets that drive gates, in s.

    Each net takes the strongest path of its slower network into the gates on it and its own
    load. The long NMOS of bf33_dly_1 makes its slow node X hundreds of times slower than any
    output, so a window sized from the output alone would retry every point.
    """
    if process not in DRIVE_KOHM_UM:
        raise CharacteriseError(f"no drive estimate for process {process}")
    sub = schematic.load(cell)
    ports = set(sub.ports) | set(SUPPLIES)
    total = 0.0
    for net in dict.fromkeys(d.gate for d in sub.devices):
        if net in ports:
            continue

        # a net held by one network alone takes that network
        resistances = []
        for rising in (True, False):
            try:
                resistances.append(drive_resistance(cell, net, rising, process, strongest=True))
            except CharacteriseError:
                continue
        if not resistances:
            raise CharacteriseError(f"{cell}: inner net {net} has no path to either rail")
        gates_um2 = sum(d.w * d.l for d in sub.devices if d.gate == net) / 1e6
        total += max(resistances) * (self_load(cell, net) + GATE_F_PER_UM2 * gates_um2)
    return total


def first_window(cell, output, point, process):
    settle = max(inner_delay(cell, process), SETTLE_TIME_CONSTANTS * time_constant(cell, output, point, process))
    window = point.ramp + settle + EDGE_MARGIN_S
    return math.ceil(window / WINDOW_GRAIN_S) * WINDOW_GRAIN_S


def _femto(seconds):
    return round(seconds * 1e15) / 1e15


def max_step(cell, output, point, process):
    return time_constant(cell, output, point, process) / STEPS_PER_RAMP


# runs: measured edges from an operating point

@dataclass(frozen=True)
class Step:
    """One input edge, with the toggle that it measures; a disable edge's ramp carries none."""
    pin: str
    rising: bool
    toggle: logic.Toggle = None


@dataclass(frozen=True)
class Run:
    """Edges from a start state that the operating point holds.

    held gives the level that a floating output starts at, and steered the nets that
    .nodeset leads into the state that a state-holding cell keeps.
    """
    cell: str
    name: str
    output: str
    steps: tuple
    start: tuple = ()
    held: tuple = ()
    steered: tuple = ()

    @property
    def measured(self):
        return [step.toggle for step in self.steps]

    @property
    def pins(self):
        """Pins whose edges are measured, in order of first use."""
        return list(dict.fromkeys(step.pin for step in self.steps))


def toggle_key(edge):
    return (edge.related, edge.rising, edge.output, edge.kind, edge.side)


def steered_levels(cell, state):
    """Outputs and steer nets of a state-holding cell in a state, for .nodeset; none for a gate."""
    cell_logic = logic.cell_logic(cell)
    if not cell_logic.sequential:
        return ()
    found = [(pin, level) for pin, level in state.outputs if pin not in state.floating]
    found += [(f"xdut.{net}", logic.Expression(text)(state.levels)) for net, text in cell_logic.steer.items()]
    return tuple(found)


def plan_runs(cell):
    """Transient runs for every enable and combinational edge, and the disable edges apart.

    A run starts from the operating point of the edge's start state, takes the edge, and
    takes the same pin back where that moves the output too, so an inverter needs one run.
    """
    runs, disables, covered = [], [], set()
    for edge in logic.toggles(cell):
        if toggle_key(edge) in covered:
            continue
        covered.add(toggle_key(edge))
        if edge.kind == "three_state_disable":
            disables.append(edge)
            continue

        # An enable edge starts with the floating output at the other rail
        held = ()
        if edge.kind == "three_state_enable":
            held = ((edge.output, edge.start.output(edge.output)),)
        end = edge.end()
        steps = [Step(edge.related, edge.rising, edge)]
        back = logic.toggle(cell, end, edge.related)
        moved = logic.classify(end, back, edge.output)
        if moved and moved[0] != "three_state_disable":
            reverse = logic.Toggle(cell, edge.related, not edge.rising, edge.output, moved[0], moved[1], end)
            if toggle_key(reverse) not in covered:
                covered.add(toggle_key(reverse))
                steps.append(Step(edge.related, not edge.rising, reverse))
        runs.append(Run(cell, edge.name, edge.output, tuple(steps), edge.start.inputs, held,
                        steered_levels(cell, edge.start)))
    return runs, disables


def edges(run, point, scale, process):
    """Each step of a run at a point, as a waveform edge with the point's ramp and a window
    scaled by the retry's doubling."""
    window = first_window(run.cell, run.output, point, process) * scale
    found = []
    start = EDGE_MARGIN_S
    for step in run.steps:
        stop = _femto(start + window)
        found.append((step, waveform.Edge(start, point.ramp, stop, step.rising, step.toggle.output_rising)))
        start = stop
    return found


# decks

def _number(value):
    return f"{value:.12g}"


def header(title, corner, netlist, options=OPTIONS):
    return [
        f"* {title}",
        f".lib {os.path.expandvars(MODELS)} mos_{corner.process}",
        f".include {Path(netlist).resolve()}",
        f".temp {_number(corner.temp)}",
        options,
        "vvdd vdd 0 " + _number(corner.vdd),
        "vvss vss 0 0",
    ]


def instance(cell, ports):
    return "xdut " + " ".join(p.lower() for p in ports) + " " + cell


def pin_pwl(pin, timed, start_level, vdd):
    """A pin's PWL through the edges of a run that move it."""
    level = vdd if start_level else 0.0
    values = [0.0, level]
    for step, edge in timed:
        if step.pin != pin:
            continue
        target = vdd if step.rising else 0.0
        values += [edge.start, level]
        # Collinear corners along a measured ramp are breakpoints, which hold the time step
        # to a twentieth of the ramp there while the rest of the run takes the output's own step.
        if step.toggle is not None:
            for k in range(1, STEPS_PER_RAMP):
                values += [edge.start + edge.ramp * k / STEPS_PER_RAMP, level + (target - level) * k / STEPS_PER_RAMP]
        values += [edge.start + edge.ramp, target]
        level = target
    return "[ " + " ".join(_number(v) for v in values) + " ]"


def probes(run):
    measured = run.pins
    return [f"v({run.output.lower()})", "i(vvdd)"] + [f"v({p.lower()})" for p in measured] + \
        [f"i(vpin_{p.lower()})" for p in measured]


def sequence_deck(run, corner, netlist, ports, plan):
    """One deck for a run at a corner: a transient for each point of the plan."""
    cell_logic = logic.cell_logic(run.cell)
    start = dict(run.start)
    output = run.output.lower()
    lines = header(f"{run.cell} {run.name} at {corner.name}", corner, netlist, SEQUENCE_OPTIONS)
    lines.append(instance(run.cell, ports))
    moved = {step.pin for step in run.steps}
    lines += input_sources(run.cell, start, corner, moved)
    lines.append(f"cload {output} 0 1f")
    for pin, level in run.held:
        lines.append(f".ic v({pin.lower()})={_number(corner.vdd if level else 0.0)}")
    for net, level in run.steered:
        lines.append(f".nodeset v({net.lower()})={_number(corner.vdd if level else 0.0)}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (point, scale) in enumerate(plan):
        timed = edges(run, point, scale, corner.process)
        for pin in cell_logic.inputs:
            if pin in moved:
                lines.append(f"alter @vpin_{pin.lower()}[pwl] = {pin_pwl(pin, timed, start[pin], corner.vdd)}")
        lines.append(f"alter cload = {_number(point.load_f)}")
        lines += transient(max_step(run.cell, run.output, point, corner.process), timed[-1][1].stop, index,
                           probes(run))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def input_sources(cell, levels, corner, ramped=()):
    """A source on every input at its level, as a PWL that the control block alters where it is ramped."""
    lines = []
    for pin in logic.cell_logic(cell).inputs:
        level = _number(corner.vdd if levels[pin] else 0.0)
        if pin in ramped:
            lines.append(f"vpin_{pin.lower()} {pin.lower()} 0 pwl(0 {level} 1 {level})")
        else:
            lines.append(f"vpin_{pin.lower()} {pin.lower()} 0 {level}")
    return lines


def transient(step, stop, index, probe_list):
    return [f"tran {_number(step)} {_number(stop)} 0 {_number(step)}",
            f"wrdata point{index}.txt {' '.join(probe_list)}", "destroy all"]


def disable_window(point, scale):
    window = point.ramp + max(point.ramp, DISABLE_MIN_WINDOW_S) + EDGE_MARGIN_S
    return math.ceil(window * scale / WINDOW_GRAIN_S) * WINDOW_GRAIN_S


def disable_edge(edge, point, scale):
    start = EDGE_MARGIN_S
    return waveform.Edge(start, point.ramp, _femto(start + disable_window(point, scale)), edge.rising,
                         edge.output_rising)


def force_level(edge, vdd):
    """Where the output is held while its driver turns off: a tenth of vdd off the rail it was driven to."""
    held = edge.start.output(edge.output)
    return vdd * (1 - FORCE_OFFSET) if held else vdd * FORCE_OFFSET


def disable_deck(edge, corner, netlist, ports, plan):
    """The output held by a source near its rail while the related pin turns the driver off."""
    related = edge.related.lower()
    lines = header(f"{edge.cell} {edge.name} at {corner.name}", corner, netlist)
    lines.append(instance(edge.cell, ports))
    lines += input_sources(edge.cell, dict(edge.start.inputs), corner, {edge.related})
    lines.append(f"vforce {edge.output.lower()} 0 {_number(force_level(edge, corner.vdd))}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (point, scale) in enumerate(plan):
        timed = disable_edge(edge, point, scale)
        ramp = pin_pwl(edge.related, [(Step(edge.related, edge.rising), timed)], not edge.rising, corner.vdd)
        lines.append(f"alter @vpin_{related}[pwl] = {ramp}")
        lines += transient(timed.ramp / STEPS_PER_RAMP, timed.stop, index,
                           [f"v({related})", "i(vforce)", f"i(vpin_{related})", "i(vvdd)"])
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def floating_state(cell, output):
    for state in logic.reachable(cell):
        if output in state.floating:
            return state
    raise CharacteriseError(f"{cell}: {output} never floats")


def capacitance_deck(cell, output, corner, netlist, ports):
    """The output driven by a ramp source while every driver of it is off."""
    state = floating_state(cell, output)
    point = Point(CAPACITANCE_POINT, 0)
    lines = header(f"{cell} {output} capacitance at {corner.name}", corner, netlist)
    lines.append(instance(cell, ports))
    lines += input_sources(cell, dict(state.inputs), corner)
    rise = EDGE_MARGIN_S
    fall = rise + point.ramp + CAPACITANCE_SETTLE_S
    stop = fall + point.ramp + CAPACITANCE_SETTLE_S
    values = [0, 0, rise, 0, rise + point.ramp, corner.vdd, fall, corner.vdd, fall + point.ramp, 0]
    lines.append(f"vforce {output.lower()} 0 pwl(" + " ".join(_number(v) for v in values) + ")")
    step = point.ramp / STEPS_PER_RAMP
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {_number(step)} {_number(stop)} 0 {_number(step)}",
              f"wrdata capacitance.txt v({output.lower()}) i(vforce)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines), (rise, fall, stop)


def shown_levels(cell, held=None):
    """Outputs whose levels a leakage deck prints: those held, or every output of a cell with no inputs."""
    if held:
        return [pin for pin, _ in held[1]]
    cell_logic = logic.cell_logic(cell)
    return list(cell_logic.outputs) if cell_logic.constant else []


def check_level(pin, found, level, vdd, source):
    """Raise where an output's operating point lies more than HELD_TOLERANCE of vdd from its level."""
    if abs(found - (vdd if level else 0.0)) > HELD_TOLERANCE * vdd:
        raise CharacteriseError(f"{source}: {pin} settled at {found:.3g} V, not at the {level} it must hold")


def check_levels(levels, printed, vdd, source):
    for pin, level in levels:
        check_level(pin, printed[f"level_{pin.lower()}"], level, vdd, source)


def leakage_deck(cell, corner, netlist, ports, held=None):
    """Static power from every source in each input state.

    held gives the output levels of a state-holding cell in one state, which
    .nodeset steers the operating point to; such a deck holds that state alone.
    """
    cell_logic = logic.cell_logic(cell)
    lines = header(f"{cell} leakage at {corner.name}", corner, netlist)
    lines.append(instance(cell, ports))
    chosen = [dict(held[0])] if held else list(logic.states(cell_logic.inputs))
    for pin in cell_logic.inputs:
        lines.append(f"vpin_{pin.lower()} {pin.lower()} 0 0")
    if held:
        state = next(s for s in logic.reachable(cell) if (s.inputs, s.outputs) == tuple(held))
        for pin, level in steered_levels(cell, state):
            lines.append(f".nodeset v({pin.lower()})={_number(corner.vdd if level else 0.0)}")
    lines += [".control"]
    for index, state in enumerate(chosen):
        power = [f"{_number(corner.vdd)} * i(vvdd)"]
        for pin, level in state.items():
            lines.append(f"alter vpin_{pin.lower()} = {_number(corner.vdd if level else 0.0)}")
            power.append(f"{_number(corner.vdd if level else 0.0)} * i(vpin_{pin.lower()})")
        lines += ["op", f"let supply{index} = -{_number(corner.vdd)} * i(vvdd)",
                  f"let total{index} = -({' + '.join(power)})",
                  f"print supply{index} total{index}"]
        for pin in shown_levels(cell, held):
            lines += [f"let level_{pin.lower()} = v({pin.lower()})", f"print level_{pin.lower()}"]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# running

def spiceinit():
    folder = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    return "".join([f"osdi {folder}/{name}\n" for name in OSDI] + ["set num_threads=1\n", "set numdgt=12\n"])


def run_deck(text, folder, name):
    """Run one deck in its own folder; return its log and the CPU seconds it took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("point*.txt"):
        old.unlink()
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(spiceinit())
    log_path = folder / f"{name}.log"
    with log_path.open("w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, env={**os.environ, "HOME": str(folder.resolve())})
        except OSError as error:
            raise CharacteriseError(f"{deck}: ngspice cannot start ({error})") from error
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log_text = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise CharacteriseError(f"{deck}: ngspice exited with {process.returncode}, see {log_path}")
    bad = [line for line in log_text.splitlines() if LOG_ERRORS.search(line)]
    if bad:
        raise CharacteriseError(f"{deck}: ngspice reported {bad[0].strip()!r}, see {log_path}")
    return log_text, usage.ru_utime + usage.ru_stime


def read_points(path, columns):
    """Columns of a wrdata file: time, then the probes in order."""
    path = Path(path)
    if not path.exists():
        raise CharacteriseError(f"{path}: ngspice wrote no waveform")
    rows = path.read_text().splitlines()
    if not rows:
        raise CharacteriseError(f"{path}: empty waveform")
    names = rows[0].split()
    if len(names) != columns + 1 or names[0] != "time":
        raise CharacteriseError(f"{path}: header {rows[0]!r} does not hold time and {columns} probes")
    try:
        data = np.array([[float(word) for word in row.split()] for row in rows[1:]])
    except ValueError as error:
        raise CharacteriseError(f"{path}: cannot read a value ({error})") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != columns + 1:
        raise CharacteriseError(f"{path}: ragged or short waveform")
    return data.T


PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_printed(log_text, names, source):
    found = {}
    for line in log_text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise CharacteriseError(f"{source}: ngspice printed no {', '.join(missing)}")
    return {n: found[n] for n in names}


# measurement with retries

@dataclass(frozen=True)
class PointResult:
    point: Point
    edges: tuple

    @property
    def settled(self):
        return all(figures.settled for edge, figures in self.edges)


def settle_points(plan, simulate, retries=RETRIES, source="deck"):
    """Simulate points until every edge has settled, doubling the window of the others.

    simulate takes a list of (point, window scale) and the attempt number, and returns
    a PointResult for each. A point still unsettled after the last retry fails.
    """
    done = {}
    todo = list(plan)
    for attempt in range(retries + 1):
        results = simulate(todo, attempt)
        if len(results) != len(todo):
            raise CharacteriseError(f"{source}: {len(results)} results for {len(todo)} points")
        again = []
        for (point, window), result in zip(todo, results):
            if result.settled:
                done[point] = result
            else:
                again.append((point, window * 2))
        if not again:
            return done
        todo = again
    where = ", ".join(f"slew {SLEWS_NS[p.slew]} ns load {LOADS_PF[p.load]} pF" for p, _ in todo)
    raise CharacteriseError(f"{source}: output did not settle after {retries} retries at {where}")


@dataclass
class RunResult:
    """Figures of the measured edges of one run, or of one disable edge, at every point."""
    name: str
    toggles: tuple
    points: dict = field(default_factory=dict)
    cpu_seconds: float = 0.0
    decks: int = 0
    retried: int = 0
    simulated_s: float = 0.0
    time_points: int = 0

    def attempt(self, deck, folder, number):
        """Run one attempt's deck, count it and its time, and return the deck's name."""
        name = self.name if number == 0 else f"{self.name}_retry{number}"
        _, cpu = run_deck(deck, folder, name)
        self.cpu_seconds += cpu
        self.decks += 1
        return name

    def count(self, time, number):
        """Add one simulated point: its stop time, its time points and whether it was a retry."""
        self.simulated_s += float(time[-1])
        self.time_points += len(time)
        self.retried += number > 0

    def edge_results(self, toggle):
        """{point: figures} of one of the run's toggles."""
        position = self.toggles.index(toggle)
        return {point: result.edges[position][1] for point, result in self.points.items()}


def _leakage_after(toggle, leakage):
    state = toggle.end()
    key = logic.when(state.inputs)
    if key not in leakage:
        raise CharacteriseError(f"{toggle.cell}: no leakage of the state {key}")
    return leakage[key]


def characterise_run(run, corner, netlist, ports, folder, leakage):
    """Every grid point of one run at one corner.

    leakage maps the Liberty condition of an input state to the static
    supply power in W, the mean over its held states.
    """
    outcome = RunResult(run.name, tuple(run.measured))
    plan = [(point, 1) for point in grid()]
    columns = 1 + len(probes(run))
    pins = run.pins

    def simulate(todo, attempt):
        name = outcome.attempt(sequence_deck(run, corner, netlist, ports, todo), folder, attempt)
        results = []
        for index, (point, scale) in enumerate(todo):
            data = read_points(Path(folder) / f"point{index}.txt", columns - 1)
            time, output, supply = data[0], data[1], data[2]
            outcome.count(time, attempt)
            timed = edges(run, point, scale, corner.process)

            # The operating point of a bistable cell can land in the other state despite .nodeset
            check_level(run.output, waveform.value_at(time, output, timed[0][1].start),
                        timed[0][0].toggle.start.output(run.output), corner.vdd, f"{Path(folder) / name}.sp point {index}")
            measured = []
            for step, edge in timed:
                column = pins.index(step.pin)
                voltage, current = data[3 + column], data[3 + len(pins) + column]
                try:
                    figures = waveform.measure(time, voltage, output, current, supply, edge, corner.vdd,
                                               point.load_f, _leakage_after(step.toggle, leakage))
                except waveform.WaveformError as error:
                    raise CharacteriseError(f"{Path(folder) / name}.sp point {index}: {error}") from error
                measured.append((edge, figures))
            results.append(PointResult(point, tuple(measured)))
        return results

    outcome.points = settle_points(plan, simulate, source=str(Path(folder) / f"{run.name}.sp"))
    return outcome


def characterise_disable(edge, corner, netlist, ports, folder):
    """Turn-off delay of a disable edge at every input slew; the held output makes it load-free."""
    outcome = RunResult(edge.name, (edge,))
    plan = [(Point(slew, 0), 1) for slew in range(len(SLEWS_NS))]

    def simulate(todo, attempt):
        name = outcome.attempt(disable_deck(edge, corner, netlist, ports, todo), folder, attempt)
        results = []
        for index, (point, scale) in enumerate(todo):
            time, voltage, forced, current, supply = read_points(Path(folder) / f"point{index}.txt", 4)
            outcome.count(time, attempt)
            timed = disable_edge(edge, point, scale)
            try:
                figures = waveform.turn_off(time, voltage, forced, current, supply, timed, corner.vdd, DISABLE_LEVEL)
            except waveform.WaveformError as error:
                raise CharacteriseError(f"{Path(folder) / name}.sp point {index}: {error}") from error
            results.append(PointResult(point, ((timed, figures),)))
        return results

    outcome.points = settle_points(plan, simulate, source=str(Path(folder) / f"{edge.name}.sp"))
    return outcome


def characterise_capacitance(cell, output, corner, netlist, ports, folder):
    """Charge over swing of a three-state output with its drivers off, rising and falling."""
    text, (rise, fall, stop) = capacitance_deck(cell, output, corner, netlist, ports)
    _, cpu = run_deck(text, folder, f"{output}_capacitance")
    time, _, current = read_points(Path(folder) / "capacitance.txt", 2)
    try:
        charge_in = -waveform.integral(time, current, rise, fall)
        charge_out = waveform.integral(time, current, fall, stop)
    except waveform.WaveformError as error:
        raise CharacteriseError(f"{folder}: {error}") from error
    return {"rise_capacitance": charge_in / corner.vdd * 1e12, "fall_capacitance": charge_out / corner.vdd * 1e12}, cpu


def held_states(cell):
    """Input states with the output levels that a state-holding cell can keep in each."""
    found = {}
    for state in logic.reachable(cell):
        found.setdefault((state.inputs, state.outputs), state)
    return sorted(found, key=lambda key: (tuple(l for _, l in key[0]), tuple(l for _, l in key[1])))


def characterise_leakage(cell, corner, netlist, ports, folder):
    """Static power of each input state, from VDD alone and from every source.

    A state-holding cell gets one operating point for each level that it can hold.
    """
    cell_logic = logic.cell_logic(cell)
    if not cell_logic.sequential:
        log_text, cpu = run_deck(leakage_deck(cell, corner, netlist, ports), folder, "leakage")
        count = 2 ** len(cell_logic.inputs)
        names = [f"supply{k}" for k in range(count)] + [f"total{k}" for k in range(count)]
        shown = shown_levels(cell)
        printed = read_printed(log_text, names + [f"level_{pin.lower()}" for pin in shown],
                               Path(folder) / "leakage.sp")

        # a cell with no inputs must find its fixed levels unaided
        levels = [(pin, cell_logic.function(pin)({})) for pin in shown]
        check_levels(levels, printed, corner.vdd, Path(folder) / "leakage.sp")
        found = []
        for index, state in enumerate(logic.states(cell_logic.inputs)):
            found.append({"state": state, "held": {}, "supply_w": printed[f"supply{index}"],
                          "total_w": printed[f"total{index}"]})
        return found, cpu
    found, cpu = [], 0.0
    for index, (inputs, outputs) in enumerate(held_states(cell)):
        name = f"leakage{index}"
        log_text, seconds = run_deck(leakage_deck(cell, corner, netlist, ports, (inputs, outputs)), folder, name)
        cpu += seconds
        levels = [f"level_{pin.lower()}" for pin, _ in outputs]
        printed = read_printed(log_text, ["supply0", "total0"] + levels, Path(folder) / f"{name}.sp")

        # The operating point of a bistable cell can land in the other state despite .nodeset
        check_levels(outputs, printed, corner.vdd, Path(folder) / f"{name}.sp")
        found.append({"state": dict(inputs), "held": dict(outputs), "supply_w": printed["supply0"],
                      "total_w": printed["total0"]})
    return found, cpu


# tables

def table(picked, attribute, scale):
    values = np.full((len(SLEWS_NS), len(LOADS_PF)), np.nan)
    for point, figures in picked.items():
        values[point.slew, point.load] = getattr(figures, attribute) * scale
    if np.isnan(values).any():
        raise CharacteriseError(f"the {attribute} table misses points")
    return values.tolist()


def load_free_table(picked, attribute, scale):
    """A table whose value at each slew holds for every load."""
    values = np.full((len(SLEWS_NS), len(LOADS_PF)), np.nan)
    for point, figures in picked.items():
        values[point.slew, :] = getattr(figures, attribute) * scale
    if np.isnan(values).any():
        raise CharacteriseError(f"the {attribute} table misses slews")
    return values.tolist()


def _edge_map(run_results):
    """{toggle: {point: figures}} over every run."""
    found = {}
    for result in run_results:
        for edge in result.toggles:
            found[edge] = result.edge_results(edge)
    return found


def slowest(options):
    """Point by point, the figures with the largest delay among the edges of several side states.

    options holds one {point: figures} for each side state.
    """
    if not options:
        raise CharacteriseError("no side state to pick from")
    points = [set(o) for o in options]
    if any(p != points[0] for p in points):
        raise CharacteriseError("side states cover different points")
    return {point: max((o[point] for o in options), key=lambda f: f.delay) for point in points[0]}


def timing_groups(edge_figures, by_side=False):
    """Timing groups by related pin, output, kind and, with by_side, side state, each with its rise and fall edges."""
    groups = {}
    for edge in edge_figures:
        groups.setdefault((edge.related, edge.output, edge.kind, edge.side if by_side else None), []).append(edge)
    return groups


def resolved_power(cell, levels, watts):
    """Static power in pW, zero where the operating point cannot resolve it."""
    if watts <= -LEAKAGE_RESOLUTION_W:
        state = logic.when(levels) or "of no inputs"
        raise CharacteriseError(f"{cell}: static power of {watts:.3g} W in the state {state} is below zero")
    return watts * 1e12 if watts >= LEAKAGE_RESOLUTION_W else 0.0


def cell_figures(cell, run_results, leakage_states, vdd, disable_results=(), capacitances=None):
    """Liberty figures of one cell at one corner, in ns, pF, pW and pJ."""
    cell_logic = logic.cell_logic(cell)
    figures = {"leakage": [], "pins": {}, "timing": [], "power": []}
    for entry in leakage_states:
        levels = list(entry["state"].items()) + list(entry.get("held", {}).items())
        value = resolved_power(cell, levels, entry["total_w"])
        figures["leakage"].append({"when": logic.when(levels), "value": value})
    transient = _edge_map(run_results)
    disabled = _edge_map(disable_results)

    # capacitance: charge over swing, averaged over every edge of the pin
    for pin in cell_logic.inputs:
        charges = {True: [], False: []}
        for edge, by_point in list(transient.items()) + list(disabled.items()):
            if edge.related == pin:
                charges[edge.rising] += [f.input_charge for f in by_point.values()]
        if not charges[True] or not charges[False]:
            raise CharacteriseError(f"{cell}: pin {pin} has no edge to take its capacitance from")
        figures["pins"][pin] = {
            "rise_capacitance": float(np.mean(charges[True])) / vdd * 1e12,
            "fall_capacitance": float(np.mean(charges[False])) / vdd * 1e12,
        }
    for output in cell_logic.three_state:
        if not capacitances or output not in capacitances:
            raise CharacteriseError(f"{cell}: three-state output {output} has no capacitance")
        figures["pins"][output] = capacitances[output]

    # delay and slew at the slowest side state
    measured = {**transient, **disabled}
    # Where internal nodes can race, a group without a when would also stand for the side states that
    # only a race reaches, such as both requests of a mutex rising together, so each side state gets its own.
    for (related, output, kind, side), group in timing_groups(measured, logic.races(cell)).items():
        entry = {"related": related, "output": output, "kind": kind, "sense": logic.timing_sense(group),
                 "when": logic.when(side) if side else ""}
        for rising, delay, slew in ((True, "cell_rise", "rise_transition"), (False, "cell_fall", "fall_transition")):
            options = [measured[edge] for edge in group if edge.output_rising == rising]
            if not options:
                continue
            picked = slowest(options)
            if kind == "three_state_disable":
                entry[delay] = load_free_table(picked, "delay", 1e9)
                entry[slew] = entry[delay]
            else:
                entry[delay] = table(picked, "delay", 1e9)
                entry[slew] = table(picked, "slew", 1e9)
        figures["timing"].append(entry)

    # energy: a rise and a fall of the output for each related pin and side state
    by_pin = {}
    for edge, by_point in transient.items():
        by_pin.setdefault((edge.related, edge.output), {}).setdefault(edge.side, []).append((edge, by_point))
    for (related, output), sides in by_pin.items():
        whole = {side: found for side, found in sides.items() if {e.output_rising for e, _ in found} == {True, False}}
        groups = [(side, found) for side, found in whole.items()]
        rest = [item for side, found in sides.items() if side not in whole for item in found]
        if rest and {e.output_rising for e, _ in rest} == {True, False}:
            groups.append((None, rest))
        for side, found in groups:
            rise = [by_point for edge, by_point in found if edge.output_rising]
            fall = [by_point for edge, by_point in found if not edge.output_rising]
            figures["power"].append({
                "related": related,
                "output": output,
                "when": logic.when(side) if side is not None and len(groups) > 1 else "",
                "rise_power": table(slowest(rise), "energy", 1e12),
                "fall_power": table(slowest(fall), "energy", 1e12),
            })
    return figures


# whole run

def leakage_by_inputs(states):
    """Supply leakage of each input state, the mean over the levels held in it."""
    found = {}
    for entry in states:
        found.setdefault(logic.when(entry["state"].items()), []).append(entry["supply_w"])
    return {key: float(np.mean(values)) for key, values in found.items()}


def characterise(cells, corner_list, netlists, out, workers):
    """Characterise the cells at every corner and write one result file for each corner."""
    out = Path(out)
    started = time.monotonic()
    netlist_of = {cell: read_netlist(cell, netlists) for cell in cells}
    plans = {cell: plan_runs(cell) for cell in cells}
    jobs = [(corner, cell) for corner in corner_list for cell in cells]

    def folder(corner, cell, name):
        return out / corner.name / cell / name

    with ThreadPoolExecutor(max_workers=workers) as pool:
        # leakage first, because each edge's energy is corrected by it
        leakage_runs = {job: pool.submit(characterise_leakage, job[1], job[0], *netlist_of[job[1]],
                                         folder(*job, "leakage")) for job in jobs}
        leakage = {job: run.result() for job, run in leakage_runs.items()}

        runs, others = {}, {}
        for corner, cell in jobs:
            by_inputs = leakage_by_inputs(leakage[(corner, cell)][0])
            sequences, disables = plans[cell]
            for run in sequences:
                runs[(corner, cell, run.name)] = pool.submit(
                    characterise_run, run, corner, *netlist_of[cell], folder(corner, cell, run.name), by_inputs)
            for edge in disables:
                runs[(corner, cell, edge.name)] = pool.submit(
                    characterise_disable, edge, corner, *netlist_of[cell], folder(corner, cell, edge.name))
            for output in logic.cell_logic(cell).three_state:
                others[(corner, cell, output)] = pool.submit(
                    characterise_capacitance, cell, output, corner, *netlist_of[cell],
                    folder(corner, cell, f"{output}_capacitance"))
        run_results = {key: run.result() for key, run in runs.items()}
        capacitance = {key: run.result() for key, run in others.items()}

    total_cpu = 0.0
    for corner in corner_list:
        report = {"corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
                  "slews_ns": SLEWS_NS, "loads_pf": LOADS_PF, "cells": {}}
        for cell in cells:
            sequences, disables = plans[cell]
            results = [run_results[(corner, cell, run.name)] for run in sequences]
            disabled = [run_results[(corner, cell, edge.name)] for edge in disables]
            outputs = {output: capacitance[(corner, cell, output)] for output in logic.cell_logic(cell).three_state}
            states, leakage_cpu = leakage[(corner, cell)]
            cpu = leakage_cpu + sum(r.cpu_seconds for r in results + disabled) + sum(c for _, c in outputs.values())
            total_cpu += cpu
            entry = cell_figures(cell, results, states, corner.vdd, disabled,
                                 {output: figures for output, (figures, _) in outputs.items()})
            entry["cpu_seconds"] = cpu
            entry["decks"] = (len(states) if logic.cell_logic(cell).sequential else 1) + len(outputs) + \
                sum(r.decks for r in results + disabled)
            entry["retried_points"] = sum(r.retried for r in results + disabled)
            entry["simulated_ns"] = sum(r.simulated_s for r in results + disabled) * 1e9
            entry["time_points"] = sum(r.time_points for r in results + disabled)
            report["cells"][cell] = entry
            print(f"characterise: {corner.name} {cell}: {len(results)} runs, {len(disabled)} disable edges, "
                  f"{entry['decks']} decks, {entry['retried_points']} retried points, "
                  f"{entry['simulated_ns']:.0f} ns simulated in {entry['time_points']} time points, "
                  f"{cpu / 60:.2f} core-minutes")
        out.mkdir(parents=True, exist_ok=True)
        (out / f"{corner.name}.json").write_text(json.dumps(report, indent=1) + "\n")

    measured = sum(len(result.toggles) for result in run_results.values())
    print(f"characterise: {len(run_results)} runs of {measured} edges, {total_cpu / 60:.2f} core-minutes, "
          f"{time.monotonic() - started:.0f} s on {workers} workers")
    return total_cpu


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bide.characterise")
    parser.add_argument("--spec", default="signoff/bf33.limits.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        characterise(args.cells, corners(args.spec), args.netlists, args.out, args.workers)
    except (CharacteriseError, logic.LogicError, schematic.SchematicError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
