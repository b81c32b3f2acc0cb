"""Hazard counts of bf33_frz16 against a second simulation in Icarus Verilog."""

import importlib.util
import re
import shutil
import subprocess
import sys
from dataclasses import astuple, dataclass
from pathlib import Path

import numpy as np
import pytest

from bide import frz16, hazard

CELLS = Path("cells")
TOOLS = ("iverilog", "vvp")
HAZARD_FAULTS = (
    "tests/faults/hazard_every_transition.patch",
    "tests/faults/hazard_frozen_gate_falls.patch",
    "tests/faults/hazard_removed_passed_swapped.patch",
)

COUNTS = re.compile(r"^change (\d+) (\S+) free (\d+) frozen (\d+)$")
NO_REST = re.compile(r"^no rest change (\d+) (\w+)$")
UNKNOWN = re.compile(r"^unknown change (\d+) (\w+) levels (\S+)$")
END = "end"


class IcarusError(RuntimeError):
    pass


@dataclass(frozen=True)
class Gate:
    name: str
    net: str


def escaped(name):
    return f"\\{name} "


def model_pins(cell):
    """Input and output pins of a cell, read from its own Verilog model."""
    path = CELLS / f"{cell}.v"
    if not path.exists():
        raise IcarusError(f"no Verilog model {path}")
    text = path.read_text()
    inputs = re.findall(r"^\s*input\s+(\w+)\s*;", text, re.M)
    outputs = re.findall(r"^\s*output\s+(\w+)\s*;", text, re.M)
    return inputs, outputs


# netlist

def network_text(instances, inputs, control, inertial=None):
    """Verilog of the network and its gates in order. Each gate's model drives a raw net, which
    reaches the gate's net one unit later as a transport delay, and a gate whose model drives z keeps
    its level. The gate named inertial gets an inertial assign #1 instead."""
    primaries = list(inputs) + [control]
    drivers = {net: "input" for net in primaries}
    gates, constants, declarations, body = [], [], [], []

    for instance in instances:
        model_inputs, outputs = model_pins(instance.cell)
        pins = dict(instance.pins)
        if set(pins) != set(model_inputs) | set(outputs):
            raise IcarusError(f"{instance.name}: pins {', '.join(sorted(pins))} do not match the model of {instance.cell}")
        for pin in outputs:
            if pins[pin] in drivers:
                raise IcarusError(f"net {pins[pin]} has more than one driver")
            drivers[pins[pin]] = instance.name
        connections = ", ".join(f".{pin}({escaped(net)})" for pin, net in instance.pins)

        # a cell without inputs is a constant, so it drives its nets directly
        if not model_inputs:
            constants += [pins[pin] for pin in outputs]
            body.append(f"  {instance.cell} {escaped(instance.name)} ({connections});")
            continue
        if len(outputs) != 1:
            raise IcarusError(f"{instance.name}: {instance.cell} has more than one output")
        (output,) = outputs
        gate = Gate(instance.name, pins[output])
        net, raw, half = escaped(gate.net), escaped(f"{gate.name}.raw"), escaped(f"{gate.name}.half")
        connections = connections.replace(f".{output}({net})", f".{output}({raw})")
        body.append(f"  {instance.cell} {escaped(instance.name)} ({connections});")
        declarations.append(f"  wire {raw};")
        if gate.name == inertial:
            declarations.append(f"  wire {net};")
            body.append(f"  assign #1 {net} = {raw};")
        else:
            # Split the delay in two halves, so that the held level is read at t + 0.5, after the
            # net's own update of time t. Read at t, it would hang on the order of events at t.
            declarations.append(f"  reg {half}, {net};")
            body.append(f"  always @({raw}) {half} <= #0.5 {raw};")
            body.append(f"  always @({half}) {net} <= #0.5 ({half} === 1'bz) ? {net} : {half};")
        # a gate driving z keeps its level, so it does not move
        body.append(f"  assign levels[{len(gates)}] = {net};")
        body.append(f"  assign moving[{len(gates)}] = {raw} !== 1'bz && {raw} !== {net};")
        gates.append(gate)
    if inertial is not None and inertial not in {gate.name for gate in gates}:
        raise IcarusError(f"no gate {inertial}")

    for instance in instances:
        model_inputs, _ = model_pins(instance.cell)
        for pin in model_inputs:
            if instance.net(pin) not in drivers:
                raise IcarusError(f"{instance.name}: input {pin} on net {instance.net(pin)} has no driver")

    top = len(gates) - 1
    ports = ", ".join([escaped(net) for net in primaries] + ["levels", "moving"])
    lines = ["`timescale 1ns/1ps", f"module network ({ports});"]
    lines += [f"  input {escaped(net)};" for net in primaries]
    lines += [f"  output [{top}:0] levels, moving;"]
    lines += [f"  wire {escaped(net)};" for net in constants]
    lines += declarations + [""] + body + ["endmodule", ""]
    return "\n".join(lines), gates


# testbench

BENCH = """\
`timescale 1ns/1ps
module bench;
  localparam GATES = {gates}, CHANGES = {changes}, STEPS = {steps};
  localparam SETTLE = 0, FREE = 1, FROZEN = 2;
  reg [{top}:0] before [0:CHANGES-1];
  reg [{top}:0] after [0:CHANGES-1];
  reg [{top}:0] data;
  reg control;
  wire [GATES-1:0] levels, moving;
  integer moves [0:2][0:GATES-1];
  integer change, run, gate;

  network dut ({connections});

  // run from rest until at rest again, counting each gate's level changes between samples
  task walk(input integer run, input [{top}:0] levels_in);
    integer step;
    reg [GATES-1:0] previous;
    reg released, settled, rest;
    begin
      data = levels_in;
      released = run != FROZEN;
      control = released;
      for (gate = 0; gate < GATES; gate = gate + 1)
        moves[run][gate] = 0;
      rest = 0;
      step = 0;
      #0.5;
      previous = levels;
      while (!rest) begin
        if (run != SETTLE && ^levels === 1'bx) begin
          $display("unknown change %0d %0s levels %b", change, name(run), levels);
          $finish(0);
        end
        for (gate = 0; gate < GATES; gate = gate + 1)
          if (levels[gate] !== previous[gate])
            moves[run][gate] = moves[run][gate] + 1;
        previous = levels;
        settled = moving == 0 && ^levels !== 1'bx;
        if (settled && released)
          rest = 1;
        else if (step == STEPS) begin
          $display("no rest change %0d %0s", change, name(run));
          $finish(0);
        end
        else begin
          if (settled)
            released = 1;
          #0.5 control = released;
          #0.5 step = step + 1;
        end
      end
      #0.5;
    end
  endtask

  function [8*6-1:0] name(input integer run);
    name = run == SETTLE ? "settle" : run == FREE ? "free" : "frozen";
  endfunction

  initial begin
{data}
    for (change = 0; change < CHANGES; change = change + 1) begin
      for (run = FREE; run <= FROZEN; run = run + 1) begin
        walk(SETTLE, before[change]);
        walk(run, after[change]);
      end
{report}
    end
    $display("{end}");
    $finish(0);
  end
endmodule
"""


def bits(levels, inputs):
    return "".join(str(levels[net]) for net in reversed(inputs))


def bench_text(gates, inputs, control, pairs, steps):
    """Verilog of the bench that walks every change, free and frozen, from rest at its old levels."""
    connections = [f".{escaped(net)}(data[{index}])" for index, net in enumerate(inputs)]
    connections += [f".{escaped(control)}(control)", ".levels(levels)", ".moving(moving)"]
    data = [f"    before[{index}] = {len(inputs)}'b{bits(before, inputs)}; "
            f"after[{index}] = {len(inputs)}'b{bits(after, inputs)};"
            for index, (before, after) in enumerate(pairs)]
    report = [f'      $display("change %0d {gate.name} free %0d frozen %0d", change, '
              f"moves[FREE][{index}], moves[FROZEN][{index}]);"
              for index, gate in enumerate(gates)]
    return BENCH.format(gates=len(gates), changes=len(pairs), steps=steps, top=len(inputs) - 1,
                        connections=", ".join(connections), data="\n".join(data), report="\n".join(report),
                        end=END)


# simulation

def run_icarus(folder, files):
    """Output of the bench, compiled without -gspecify so that the models' specify delays are left out."""
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise IcarusError(f"no {tool} on the path")
    compiled = folder / "bench.vvp"
    command = ["iverilog", "-g2005", "-s", "bench", "-o", str(compiled)] + [str(path) for path in files]
    build = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if build.returncode or build.stdout:
        raise IcarusError(f"iverilog exit {build.returncode}: {build.stdout}")
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    if run.returncode or run.stderr:
        raise IcarusError(f"vvp exit {run.returncode}: {run.stderr}")
    return run.stdout


def parse(text, gates, changes):
    """Level changes of each gate in the free and frozen runs of each change, by (change, gate)."""
    moves, ended = {}, False
    for line in text.splitlines():
        if match := NO_REST.match(line):
            raise IcarusError(f"change {match[1]}: the {match[2]} run does not come to rest")
        if match := UNKNOWN.match(line):
            raise IcarusError(f"change {match[1]}: the {match[2]} run has unknown levels {match[3]}")
        match = COUNTS.match(line)
        if line == END and not ended:
            ended = True
        elif match and not ended:
            key = (int(match[1]), match[2])
            if key in moves:
                raise IcarusError(f"change {key[0]} gate {key[1]} stands twice")
            moves[key] = (int(match[3]), int(match[4]))
        else:
            raise IcarusError(f"cannot read {line!r}")
    if not ended:
        raise IcarusError("the bench stopped before its end")

    names = [gate.name for gate in gates]
    expected = {(change, name) for change in range(changes) for name in names}
    missing = sorted(expected - set(moves))
    if missing:
        raise IcarusError(f"no counts for {', '.join(f'change {c} gate {g}' for c, g in missing[:5])}")
    unknown = sorted(set(moves) - expected)
    if unknown:
        raise IcarusError(f"counts for no such {', '.join(f'change {c} gate {g}' for c, g in unknown[:5])}")
    return moves


def simulate(folder, instances, inputs, control, pairs, steps=None, inertial=None):
    """Level changes of each gate from Icarus Verilog, and the gates in order."""
    text, gates = network_text(instances, inputs, control, inertial)
    # the step bound of hazard.Network.walk
    steps = 2 * len(gates) + 1 if steps is None else steps
    (folder / "network.v").write_text(text)
    (folder / "bench.v").write_text(bench_text(gates, inputs, control, pairs, steps))
    models = sorted({CELLS / f"{instance.cell}.v" for instance in instances})
    output = run_icarus(folder, [folder / "bench.v", folder / "network.v"] + models)
    (folder / "bench.out").write_text(output)
    print(output, end="")
    return parse(output, gates, len(pairs)), gates


# comparison

def compare(module, instances, inputs, control, moves, verbose=True):
    """Differences between the Icarus counts and those of module's walk and analyse."""
    network = module.Network(instances, inputs, control)
    pairs = module.changes(inputs)
    expected = {(change, gate.name) for change in range(len(pairs)) for gate in network.gates}
    found = [f"change {c} gate {g}: no Icarus counts" for c, g in sorted(expected - set(moves))]
    found += [f"change {c} gate {g}: Icarus counts only" for c, g in sorted(set(moves) - expected)]
    if found:
        return found

    # gate by gate and change by change
    traces = {"free": network.walk(pairs), "frozen": network.walk(pairs, frozen=True)}
    totals = {}
    for gate in network.gates:
        for column, run in enumerate(("free", "frozen")):
            trace = traces[run][gate.net]
            walked = (np.diff(trace, axis=0) != 0).sum(axis=0)
            extra = module.extra_transitions(trace)
            simulated = np.array([moves[change, gate.name][column] for change in range(len(pairs))])
            beyond = np.maximum(simulated - 1, 0)
            for change in np.flatnonzero((walked != simulated) | (extra != beyond)):
                found.append(f"change {change} {gate.name} {run}: Icarus {simulated[change]} moves, "
                             f"{beyond[change]} beyond the first, walk {walked[change]} and {extra[change]}")
            totals[gate.name, run] = int(beyond.sum())

    # totals against analyse
    frozen = {instance.name for instance in instances if control in dict(instance.pins).values()}
    analysed = {count.gate: astuple(count) for count in module.analyse(network, pairs)}
    for gate in network.gates:
        free, held = totals[gate.name, "free"], totals[gate.name, "frozen"]
        if gate.name in frozen:
            wanted = (gate.name, free, free - held, held, True)
            line = f"{gate.name}: free {free}, frozen {held}, removed {free - held}"
        else:
            wanted = (gate.name, free, 0, 0, False)
            line = f"{gate.name}: free {free}"
        if verbose:
            print(f"{line} (analyse {analysed.get(gate.name)})")
        if analysed.get(gate.name) != wanted:
            found.append(f"{gate.name}: Icarus gives {wanted}, analyse {analysed.get(gate.name)}")
    return found


def patched_hazard(folder, patch):
    """A copy of bide/hazard.py with a patch of tests/faults applied, imported under its own name."""
    copy = folder / "bide" / "hazard.py"
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path("bide/hazard.py"), copy)
    run = subprocess.run(["patch", "--force", "-p1", "-d", str(folder), "-i", str(Path(patch).resolve())],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    name = f"hazard_{Path(patch).stem}"
    spec = importlib.util.spec_from_file_location(name, copy)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


def one_step_pulse(network, pairs):
    """First gate outside the frozen set whose free run has a pulse one unit wide."""
    trace = network.walk(pairs)
    for gate in network.gates:
        if gate.name in network.frozen:
            continue
        levels = trace[gate.net]
        pulses = (levels[:-2] != levels[1:-1]) & (levels[2:] == levels[:-2])
        if pulses.any():
            return gate.name
    return None


FRZ16 = frz16.NETWORK + frz16.TIE


@pytest.fixture(scope="module")
def frz16_moves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("frz16")
    moves, _ = simulate(folder, FRZ16, frz16.DATA, frz16.CONTROL, hazard.changes(frz16.DATA))
    return moves


# frz16 itself

def test_icarus_counts_match_the_walk(frz16_moves):
    found = compare(hazard, FRZ16, frz16.DATA, frz16.CONTROL, frz16_moves)
    print("\n".join(found))
    assert found == []


def kinds(found):
    """Kinds of difference: free or frozen for a change of a gate, totals for analyse."""
    return {line.split(":")[0].split()[3] if line.startswith("change ") else "totals" for line in found}


@pytest.mark.parametrize("patch, shown", [
    pytest.param(patch, shown, id=Path(patch).stem)
    for patch, shown in zip(HAZARD_FAULTS, ({"free", "frozen", "totals"}, {"frozen", "totals"}, {"totals"}))
])
def test_planted_fault_in_the_analysis_is_found(patch, shown, frz16_moves, tmp_path):
    module = patched_hazard(tmp_path, patch)
    found = compare(module, FRZ16, frz16.DATA, frz16.CONTROL, frz16_moves, verbose=False)
    print(f"{len(found)} differences, first {found[:3]}")
    assert kinds(found) == shown


def test_planted_inertial_delay_is_found(tmp_path):
    pairs = hazard.changes(frz16.DATA)
    inertial = one_step_pulse(hazard.Network(FRZ16, frz16.DATA, frz16.CONTROL), pairs)
    assert inertial is not None, "no gate outside the frozen set has a pulse one unit wide"
    moves, _ = simulate(tmp_path, FRZ16, frz16.DATA, frz16.CONTROL, pairs, inertial=inertial)
    found = compare(hazard, FRZ16, frz16.DATA, frz16.CONTROL, moves, verbose=False)
    print(f"{inertial} with assign #1: {len(found)} differences, first {found[:3]}")
    assert found


# a frozen gate whose own rise and the start of its hold fall on the same step: A pulses low for one
# unit while B stays high one unit longer, so a hold that read the level before the rise would fall
HOLD_RACE = (
    frz16.gate("first", "bf33_inv_1", A="u", Y="w1"),
    frz16.gate("second", "bf33_inv_1", A="w1", Y="w2"),
    frz16.gate("third", "bf33_inv_1", A="w2", Y="w3"),
    frz16.gate("pulse", "bf33_nand2_1", A="u", B="w1", Y="p"),
    frz16.gate("held", "bf33_fnand2_1", A="p", B="w3", C="c", Y="x"),
)


def test_held_level_is_read_after_the_own_update(tmp_path):
    network = hazard.Network(HOLD_RACE, ("u",), "c")
    pairs = hazard.changes(("u",))
    assert list(network.walk(pairs)["x"][:5, 0]) == [0, 0, 1, 0, 1]
    assert list(network.walk(pairs, frozen=True)["x"][:5, 0]) == [0, 0, 1, 1, 1]
    moves, _ = simulate(tmp_path, HOLD_RACE, ("u",), "c", pairs)
    print(f"held: free {moves[0, 'held'][0]} moves, frozen {moves[0, 'held'][1]}")
    assert moves[0, "held"] == (3, 1)
    assert compare(hazard, HOLD_RACE, ("u",), "c", moves) == []


def test_gate_with_a_one_unit_pulse_is_found():
    pairs = hazard.changes(("u",))
    assert one_step_pulse(hazard.Network(HOLD_RACE, ("u",), "c"), pairs) == "pulse"
    assert one_step_pulse(hazard.Network(HOLD_RACE[:3], ("u",), "c"), pairs) is None


def test_change_at_rest_in_the_step_limit_passes_and_one_past_it_fails(tmp_path):
    network = hazard.Network(HOLD_RACE, ("u",), "c")
    pairs = hazard.changes(("u",))
    steps = len(network.walk(pairs, frozen=True)["x"]) - 1
    moves, _ = simulate(tmp_path, HOLD_RACE, ("u",), "c", pairs, steps=steps)
    assert compare(hazard, HOLD_RACE, ("u",), "c", moves, verbose=False) == []
    with pytest.raises(IcarusError, match="does not come to rest"):
        simulate(tmp_path, HOLD_RACE, ("u",), "c", pairs, steps=steps - 1)


# refusals of the netlist

def test_cell_without_a_model_fails():
    with pytest.raises(IcarusError, match="no Verilog model"):
        network_text((frz16.gate("odd", "bf33_none_1", A="u", Y="x"),), ("u",), "c")


def test_missing_pin_fails():
    with pytest.raises(IcarusError, match="do not match"):
        network_text((frz16.gate("odd", "bf33_nand2_1", A="u", Y="x"),), ("u",), "c")


def test_unknown_pin_fails():
    with pytest.raises(IcarusError, match="do not match"):
        network_text((frz16.gate("odd", "bf33_inv_1", A="u", B="u", Y="x"),), ("u",), "c")


def test_net_with_two_drivers_fails():
    gates = (frz16.gate("one", "bf33_inv_1", A="u", Y="x"), frz16.gate("two", "bf33_inv_1", A="u", Y="x"))
    with pytest.raises(IcarusError, match="more than one driver"):
        network_text(gates, ("u",), "c")


def test_input_without_driver_fails():
    with pytest.raises(IcarusError, match="has no driver"):
        network_text((frz16.gate("odd", "bf33_inv_1", A="v", Y="x"),), ("u",), "c")


def test_cell_with_two_outputs_fails():
    gate = frz16.gate("odd", "bf33_mutex2_1", R1="u", R2="c", G1="x", G2="y")
    with pytest.raises(IcarusError, match="more than one output"):
        network_text((gate,), ("u",), "c")


def test_inertial_gate_that_is_not_there_fails():
    with pytest.raises(IcarusError, match="no gate odd"):
        network_text(HOLD_RACE, ("u",), "c", inertial="odd")


# refusals of the bench's output

GATES = (Gate("one", "x"), Gate("two", "y"))


def output():
    lines = [f"change {change} {gate.name} free 1 frozen 0" for change in range(2) for gate in GATES]
    return lines + [END]


def test_whole_output_is_read():
    moves = parse("\n".join(output()), GATES, 2)
    assert moves == {(change, gate.name): (1, 0) for change in range(2) for gate in GATES}


@pytest.mark.parametrize("case, edit, message", [
    ("garbled", lambda lines: ["change 0 one free 1"] + lines[1:], "cannot read"),
    ("after_end", lambda lines: lines + ["change 0 one free 1 frozen 0"], "cannot read"),
    ("twice", lambda lines: lines[:1] + lines, "stands twice"),
    ("no_end", lambda lines: lines[:-1], "stopped before its end"),
    ("missing_change", lambda lines: lines[:2] + lines[-1:], "no counts for change 1 gate one"),
    ("missing_gate", lambda lines: lines[:1] + lines[2:], "no counts for change 0 gate two"),
    ("unknown_gate", lambda lines: ["change 0 three free 1 frozen 0"] + lines, "no such change 0 gate three"),
    ("change_beyond", lambda lines: ["change 2 one free 1 frozen 0"] + lines, "no such change 2 gate one"),
    ("no_rest", lambda lines: lines[:2] + ["no rest change 1 frozen"], "change 1: the frozen run does not"),
    ("unknown_level", lambda lines: lines[:2] + ["unknown change 1 free levels x1"], "unknown levels x1"),
], ids=lambda value: value if isinstance(value, str) and " " not in value else "")
def test_bad_output_fails(case, edit, message):
    with pytest.raises(IcarusError, match=message):
        parse("\n".join(edit(output())), GATES, 2)


# refusals of the tools

def tool_folder(folder, real=(), fake=None):
    """A folder for PATH with links to some real tools and a script standing in for another."""
    folder.mkdir()
    for tool in real:
        (folder / tool).symlink_to(shutil.which(tool))
    if fake:
        name, script = fake
        (folder / name).write_text(f"#!/bin/sh\n{script}\n")
        (folder / name).chmod(0o755)
    return folder


def small_bench(folder, body):
    path = folder / "bench.v"
    path.write_text(f"`timescale 1ns/1ps\nmodule bench;\n{body}\nendmodule\n")
    return [path]


@pytest.mark.parametrize("tool", TOOLS)
def test_missing_tool_fails(tool, tmp_path, monkeypatch):
    other = [name for name in TOOLS if name != tool]
    monkeypatch.setenv("PATH", str(tool_folder(tmp_path / "bin", real=other)))
    with pytest.raises(IcarusError, match=f"no {tool} on the path"):
        run_icarus(tmp_path, small_bench(tmp_path, "  initial $finish(0);"))


def test_compile_error_fails(tmp_path):
    with pytest.raises(IcarusError, match="iverilog exit [1-9]"):
        run_icarus(tmp_path, small_bench(tmp_path, "  initial begin $finish(0)"))


def test_silent_failing_compile_fails(tmp_path, monkeypatch):
    folder = tool_folder(tmp_path / "bin", real=["vvp"], fake=("iverilog", "exit 1"))
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(IcarusError, match="iverilog exit 1"):
        run_icarus(tmp_path, small_bench(tmp_path, "  initial $finish(0);"))


def test_compile_warning_fails(tmp_path):
    body = "  reg [1:0] wide;\n  part narrow (.a(wide));\nendmodule\nmodule part (input a);"
    with pytest.raises(IcarusError, match="iverilog exit 0: .*warning"):
        run_icarus(tmp_path, small_bench(tmp_path, body))


def test_crash_fails(tmp_path, monkeypatch):
    folder = tool_folder(tmp_path / "bin", real=["iverilog"], fake=("vvp", "exit 3"))
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(IcarusError, match="vvp exit 3"):
        run_icarus(tmp_path, small_bench(tmp_path, "  initial $finish(0);"))


def test_message_on_stderr_fails(tmp_path):
    body = '  initial begin $fdisplay(32\'h8000_0002, "odd"); $finish(0); end'
    with pytest.raises(IcarusError, match="vvp exit 0: odd"):
        run_icarus(tmp_path, small_bench(tmp_path, body))


# refusals of the comparison

@pytest.fixture(scope="module")
def race_moves(tmp_path_factory):
    moves, _ = simulate(tmp_path_factory.mktemp("race"), HOLD_RACE, ("u",), "c", hazard.changes(("u",)))
    return moves


def test_gate_without_icarus_counts_fails(race_moves):
    moves = {key: value for key, value in race_moves.items() if key != (1, "held")}
    assert compare(hazard, HOLD_RACE, ("u",), "c", moves) == ["change 1 gate held: no Icarus counts"]


def test_icarus_counts_of_no_walked_gate_fail(race_moves):
    moves = {**race_moves, (0, "odd"): (0, 0)}
    assert compare(hazard, HOLD_RACE, ("u",), "c", moves) == ["change 0 gate odd: Icarus counts only"]


def test_first_transition_alone_is_found(race_moves):
    # a gate that moves once more from rest has no more transitions beyond the first
    key = next(key for key, value in sorted(race_moves.items()) if value[0] == 0)
    moves = {**race_moves, key: (1, race_moves[key][1])}
    found = compare(hazard, HOLD_RACE, ("u",), "c", moves)
    assert found == [f"change {key[0]} {key[1]} free: Icarus 1 moves, 0 beyond the first, walk 0 and 0"]
