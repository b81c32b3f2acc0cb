"""Netlist and flow settings of the routed block."""

import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from bide import block, library
from bide.block import BlockError, Macro

CASES = Path(__file__).parent / "cases" / "block"
LIBS = ["lib/bf33_typ_3p3V_25C.lib", "lib/bf33_slow_3p0V_125C.lib"]


def parse(verilog):
    """Ports by direction, and each instance as (cell, name, {pin: net})."""
    ports = {kind: re.findall(rf"^\s*{kind}\s+(\w+);", verilog, re.M) for kind in ("input", "output")}
    instances = []
    for cell, name, body in re.findall(r"^\s*(bf33_\w+)\s+(\w+)\s*\((.*)\);", verilog, re.M):
        instances.append((cell, name, dict(re.findall(r"\.(\w+)\((\w*)\)", body))))
    return ports, instances


def configured():
    config = library.read_toml("signoff/bf33.toml", "configuration")
    macros = [block.read_macro(block.lef_paths(config, cell)[0], cell) for cell in block.row_cells(config)]
    return config, macros


def macro(name, inputs=(), outputs=(), kind="", width=1.0):
    return Macro(name, kind, width, tuple(inputs), tuple(outputs))


# the configured block

def test_every_row_cell_is_instantiated_or_placed_by_the_flow():
    config, macros = configured()
    ports, instances = parse(block.netlist(macros))
    text = block.settings(config, macros, "build/block/bf33_block.v", LIBS)
    used = {cell for cell, _, _ in instances}
    tap = re.search(r"^set tap_master (\S+)$", text, re.M).group(1)
    fills = re.search(r"^set fill_masters \[list (.*)\]$", text, re.M).group(1).split()
    print(f"instantiated {sorted(used)}, tap {tap}, fills {fills}")
    for cell in block.row_cells(config):
        assert cell in used | {tap} | set(fills), cell
    for m in macros:
        assert (m.name in used) == m.signal


def test_no_input_floats_and_every_output_is_read():
    _, macros = configured()
    ports, instances = parse(block.netlist(macros))
    pins = {m.name: m for m in macros}
    driven = set(ports["input"])
    read = set(ports["output"])
    for cell, _, connections in instances:
        assert set(connections) == set(pins[cell].inputs) | set(pins[cell].outputs)
        driven |= {connections[pin] for pin in pins[cell].outputs}
        read |= {connections[pin] for pin in pins[cell].inputs}
    for cell, name, connections in instances:
        for pin in pins[cell].inputs:
            assert connections[pin] in driven, f"{name}.{pin}"
        for pin in pins[cell].outputs:
            assert connections[pin] in read, f"{name}.{pin}"
    assert set(ports["input"]) <= read


def test_fgate_control_comes_from_the_block_input():
    _, macros = configured()
    ports, instances = parse(block.netlist(macros))
    fgates = [connections for cell, _, connections in instances if cell == "bf33_fnand2_1"]
    assert fgates
    assert all(connections["C"] == "c" for connections in fgates)
    assert "c" in ports["input"]


def test_inputs_take_only_earlier_nets():
    _, macros = configured()
    ports, instances = parse(block.netlist(macros))
    pins = {m.name: m for m in macros}
    known = set(ports["input"])
    for cell, name, connections in instances:
        for pin in pins[cell].inputs:
            assert connections[pin] in known, f"{name}.{pin} reads a later net"
        known |= {connections[pin] for pin in pins[cell].outputs}


def test_copies_repeat_every_signal_cell():
    _, macros = configured()
    _, instances = parse(block.netlist(macros, copies=3))
    signal = [m.name for m in macros if m.signal]
    assert [cell for cell, _, _ in instances] == signal * 3


def test_every_instance_line_is_plain_verilog():
    # one named connection for each pin, the open ones empty, separated by a comma and a space
    _, macros = configured()
    lines = [line for line in block.netlist(macros).splitlines() if line.lstrip().startswith("bf33_")]
    print(f"{len(lines)} instances, first {lines[0].strip()}")
    connection = r"\.\w+\(\w*\)"
    for line in lines:
        assert re.fullmatch(rf"  bf33_\w+ u\d+ \({connection}(, {connection})*\);", line), line


def test_every_inner_net_is_a_wire():
    _, macros = configured()
    verilog = block.netlist(macros)
    ports, instances = parse(verilog)
    wires = re.findall(r"^\s*wire\s+(\w+);", verilog, re.M)
    nets = {net for _, _, connections in instances for net in connections.values()}
    print(f"{len(wires)} wires, {len(nets)} nets")
    assert sorted(wires) == sorted(nets - set(ports["input"]) - set(ports["output"]))


def test_every_tie_output_ties_an_input_and_none_leaves_the_block():
    _, macros = configured()
    ports, instances = parse(block.netlist(macros))
    pins = {m.name: m for m in macros}
    read = {connections[pin] for cell, _, connections in instances for pin in pins[cell].inputs}
    ties = [connections for cell, _, connections in instances if cell == "bf33_tie_1"]
    print(f"tie outputs {ties}")
    assert len(ties) == block.COPIES
    for connections in ties:
        assert set(connections) == {"HI", "LO"}
        assert all(net in read and net not in ports["output"] for net in connections.values())


@pytest.mark.parametrize("name, inputs, outputs, constant", [
    ("bf33_tie_1", [], ["HI", "LO"], True),
    ("bf33_inv_1", ["A"], ["Y"], False),
    ("bf33_tap_1", [], [], False),
])
def test_only_a_cell_with_outputs_alone_is_constant(name, inputs, outputs, constant):
    assert macro(name, inputs, outputs).constant == constant


def test_unread_tie_outputs_are_left_open():
    # the first copy's HI ties the second inverter; every other tie output is read by nothing
    verilog = block.netlist([macro("bf33_tie_1", [], ["HI", "LO"]), macro("bf33_inv_1", ["A"], ["Y"])],
                            copies=2, inputs=1)
    print(verilog)
    ports, instances = parse(verilog)
    assert ports == {"input": ["d0"], "output": ["q0", "q1"]}
    assert instances == [("bf33_tie_1", "u0", {"HI": "n0", "LO": ""}), ("bf33_inv_1", "u1", {"A": "d0", "Y": "q0"}),
                         ("bf33_tie_1", "u2", {"HI": "", "LO": ""}), ("bf33_inv_1", "u3", {"A": "n0", "Y": "q1"})]
    assert re.findall(r"^\s*wire\s+(\w+);", verilog, re.M) == ["n0"]


# netlist refusals

def test_no_signal_cell_is_refused():
    with pytest.raises(BlockError, match="no cell with signal pins"):
        block.netlist([macro("bf33_tap_1", kind="WELLTAP")])


@pytest.mark.parametrize("copies, inputs", [(0, 4), (1, 0)])
def test_no_copy_or_no_input_is_refused(copies, inputs):
    with pytest.raises(BlockError, match="at least one copy and one input"):
        block.netlist([macro("bf33_inv_1", ["A"], ["Y"])], copies=copies, inputs=inputs)


def test_one_copy_and_one_input_are_drawn():
    ports, instances = parse(block.netlist([macro("bf33_inv_1", ["A"], ["Y"])], copies=1, inputs=1))
    assert ports == {"input": ["d0"], "output": ["q0"]}
    assert instances == [("bf33_inv_1", "u0", {"A": "d0", "Y": "q0"})]


def test_control_of_a_plain_gate_is_a_data_input():
    ports, instances = parse(block.netlist([macro("bf33_inv_1", ["C"], ["Y"])], copies=1, inputs=1))
    assert "c" not in ports["input"]
    assert instances[0][2]["C"] == "d0"


def test_cell_without_logic_is_refused():
    with pytest.raises(ValueError, match="bf33_missing_1"):
        block.netlist([macro("bf33_missing_1", ["C"], ["Y"])])


# LEF reading

def test_macro_classes_and_pins():
    inv = block.read_macro("lef/bf33_inv_1.lef", "bf33_inv_1")
    tap = block.read_macro("lef/bf33_tap_1.lef", "bf33_tap_1")
    fnand = block.read_macro("lef/bf33_fnand2_1.lef", "bf33_fnand2_1")
    assert (inv.kind, inv.inputs, inv.outputs, inv.width) == ("", ("A",), ("Y",), 1.44)
    assert (tap.kind, tap.signal) == ("WELLTAP", False)
    assert set(fnand.inputs) == {"A", "B", "C"}


def test_cell_with_no_lef_is_refused():
    with pytest.raises(BlockError, match="bf33_missing_1: no LEF at lef/bf33_missing_1.lef"):
        block.read_macro("lef/bf33_missing_1.lef", "bf33_missing_1")


def test_lef_of_another_macro_is_refused():
    with pytest.raises(BlockError, match="no MACRO bf33_tap_1"):
        block.read_macro("lef/bf33_inv_1.lef", "bf33_tap_1")


@pytest.mark.parametrize("case, message", [
    ("no_class.lef", "has no CLASS or SIZE"),
    ("no_size.lef", "has no CLASS or SIZE"),
    ("no_direction.lef", "pin A of bf33_inv_1 has no DIRECTION"),
    ("inout_signal.lef", "pin A of bf33_inv_1 is INOUT"),
    ("block_class.lef", "bf33_inv_1 is of CLASS BLOCK, not a row cell"),
])
def test_garbled_lef_is_refused(case, message):
    with pytest.raises(BlockError, match=message):
        block.read_macro(CASES / case, "bf33_inv_1")


def test_spacer_class_is_read():
    fill = block.read_macro(CASES / "spacer.lef", "bf33_fill_1")
    assert (fill.kind, fill.signal, fill.width) == ("SPACER", False, 0.48)


@pytest.mark.parametrize("case", ["supply_by_name.lef", "supply_by_use.lef"])
def test_supply_pins_are_known_by_name_or_by_use(case):
    inv = block.read_macro(CASES / case, "bf33_inv_1")
    assert (inv.inputs, inv.outputs) == (("A",), ("Y",))


# configuration

def test_row_cells_leave_out_blocks():
    config = {"library": {"cells": ["bf33_inv_1"]},
              "cell": [{"name": "bf33_frz16", "row": False}, {"name": "bf33_c2_1"}]}
    assert block.row_cells(config) == ["bf33_inv_1", "bf33_c2_1"]


def test_library_cell_with_its_own_values_is_one_row_cell():
    config = {"library": {"cells": ["bf33_inv_1", "bf33_mutex2_1"]},
              "cell": [{"name": "bf33_mutex2_1", "vectors": ["R1=1"]}, {"name": "bf33_frz16", "row": False}]}
    assert block.row_cells(config) == ["bf33_inv_1", "bf33_mutex2_1"]


def test_lef_paths_from_the_library_patterns():
    config = {"library": {"lef": ["lef/{cell}.lef", "lef/bf33_site.lef"]}}
    assert block.lef_paths(config, "bf33_inv_1") == ("lef/bf33_inv_1.lef", "lef/bf33_site.lef")


def test_lefs_run_from_the_technology_to_the_site_then_the_cells():
    assert block.lefs(flow_config(), FLOW_MACROS, "/kit") == [
        f"/kit{TECH_LEF}", "lef/bf33_site.lef", "lef/bf33_inv_1.lef", "lef/bf33_tap_1.lef"]


def test_lefs_of_no_cell_are_refused():
    with pytest.raises(BlockError, match="no row cell to read the LEF of"):
        block.lefs(flow_config(), [], "/kit")


@pytest.mark.parametrize("patterns", [
    ["lef/bf33_site.lef"],
    ["lef/{cell}.lef"],
    ["lef/{cell}.lef", "lef/{cell}.abstract.lef", "lef/bf33_site.lef"],
    ["lef/{cell}.lef", "lef/bf33_site.lef", "lef/other_site.lef"],
])
def test_lef_patterns_must_name_one_cell_lef_and_one_site(patterns):
    with pytest.raises(BlockError, match="one cell LEF pattern and one site LEF"):
        block.lef_paths({"library": {"lef": patterns}}, "bf33_inv_1")


# flow settings

def flow_config(tap="bf33_tap_1"):
    return {"library": {"tap": tap, "lef": ["lef/{cell}.lef", "lef/bf33_site.lef"]}}


FLOW_MACROS = [
    macro("bf33_inv_1", ["A"], ["Y"], width=1.44),
    macro("bf33_tap_1", kind="WELLTAP", width=1.92),
]


@pytest.mark.parametrize("order", [(0.48, 0.96), (0.96, 0.48)])
def test_fill_masters_run_widest_first(order):
    fills = [macro(f"bf33_fill_{int(width / 0.48)}", kind="SPACER", width=width) for width in order]
    text = block.settings(flow_config(), FLOW_MACROS + fills, "net.v", LIBS)
    assert "set fill_masters [list bf33_fill_2 bf33_fill_1]" in text


def test_settings_name_the_typical_liberty_and_the_site_first():
    fills = [macro("bf33_fill_1", kind="SPACER", width=0.48)]
    text = block.settings(flow_config(), FLOW_MACROS + fills, "net.v", LIBS)
    assert "set liberty lib/bf33_typ_3p3V_25C.lib" in text
    assert f"set tech_lef $::env(PDK_ROOT){TECH_LEF}" in text
    assert "set site_lef lef/bf33_site.lef" in text
    assert "set cell_lefs [list lef/bf33_inv_1.lef lef/bf33_tap_1.lef lef/bf33_fill_1.lef]" in text
    assert "set tap_distance 15" in text
    assert "set rail_width 0.44" in text


def test_settings_give_the_track_grid():
    fills = [macro("bf33_fill_1", kind="SPACER", width=0.48)]
    text = block.settings(flow_config(), FLOW_MACROS + fills, "net.v", LIBS)
    grid = dict(re.findall(r"^set (track_x|pitch_x|pitch_y) (\S+)$", text, re.M))
    assert grid == {"track_x": "0.24", "pitch_x": "0.48", "pitch_y": "0.42"}


def test_tap_that_is_no_row_cell_is_refused():
    fills = [macro("bf33_fill_1", kind="SPACER", width=0.48)]
    with pytest.raises(BlockError, match="tap 'bf33_missing_1'"):
        block.settings(flow_config("bf33_missing_1"), FLOW_MACROS + fills, "net.v", LIBS)


def test_no_fill_cell_is_refused():
    with pytest.raises(BlockError, match="CORE SPACER"):
        block.settings(flow_config(), FLOW_MACROS, "net.v", LIBS)


def test_no_liberty_is_refused():
    fills = [macro("bf33_fill_1", kind="SPACER", width=0.48)]
    with pytest.raises(BlockError, match="no corner Liberty"):
        block.settings(flow_config(), FLOW_MACROS + fills, "net.v", [])


# command line

def write_config(folder, cells):
    path = folder / "bf33.toml"
    path.write_text(f'[library]\ncells = {cells!r}\nlef = ["lef/{{cell}}.lef", "lef/bf33_site.lef"]\n'
                    'tap = "bf33_tap_1"\n'.replace("'", '"'))
    return path


def test_command_refuses_a_cell_with_no_lef_and_writes_nothing(tmp_path, capsys):
    config = write_config(tmp_path, ["bf33_inv_1", "bf33_missing_1"])
    out = tmp_path / "block"
    assert block.main(["--config", str(config), "--out", str(out)]) == 1
    assert "bf33_missing_1: no LEF" in capsys.readouterr().err
    assert not out.exists()


def test_command_refuses_a_missing_configuration(tmp_path, capsys):
    assert block.main(["--config", str(tmp_path / "none.toml"), "--out", str(tmp_path / "block")]) == 1
    assert "no configuration" in capsys.readouterr().err


def test_command_writes_the_netlist_and_settings_of_the_configured_block(tmp_path, capsys):
    config, macros = configured()
    out = tmp_path / "block"
    assert block.main(["--out", str(out)]) == 0
    print(capsys.readouterr().out)
    verilog = out / "bf33_block.v"
    assert verilog.read_text() == block.netlist(macros)
    libs = library.corner_libs("signoff/bf33.limits.toml")
    assert (out / "settings.tcl").read_text() == block.settings(config, macros, str(verilog), libs)

    # the stream's LEF list, with the kit's path in full
    lefs = (out / "lefs.txt").read_text().splitlines()
    print(f"{len(lefs)} LEF files, first {lefs[0]}")
    assert lefs == block.lefs(config, macros, os.environ["PDK_ROOT"])
    assert all(Path(path).is_file() for path in lefs)


@pytest.mark.parametrize("pdk_root", [None, ""], ids=["unset", "empty"])
def test_command_refuses_no_kit_path_and_writes_nothing(tmp_path, capsys, monkeypatch, pdk_root):
    if pdk_root is None:
        monkeypatch.delenv("PDK_ROOT")
    else:
        monkeypatch.setenv("PDK_ROOT", pdk_root)
    out = tmp_path / "block"
    assert block.main(["--out", str(out)]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert not out.exists()


def test_module_run_exits_with_the_command_status(tmp_path):
    command = [sys.executable, "-m", "bide.block", "--config", str(tmp_path / "none.toml"),
               "--out", str(tmp_path / "block")]
    run = subprocess.run(command, capture_output=True, text=True, timeout=60)
    print(run.stdout, run.stderr)
    assert run.returncode == 1
    assert "no configuration" in run.stderr


# streaming the routed block to GDS

TECH_LEF = "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def stream(tmp_path, gds="build/gds/{cell}.gds", def_path=CASES / "one_inverter.def", omit=(),
           lefs=("lef/bf33_inv_1.lef",), lef_list=None):
    if lef_list is None:
        lef_list = tmp_path / "lefs.txt"
        lef_list.write_text("\n".join([f"{os.environ['PDK_ROOT']}{TECH_LEF}", "lef/bf33_site.lef", *lefs]) + "\n")
    values = {"def": str(def_path), "out": str(tmp_path / "out.gds"), "gds": gds, "lefs": str(lef_list)}
    command = ["klayout", "-zz", "-r", "flow/stream.py"]
    for name, value in values.items():
        if name not in omit:
            command += ["-rd", f"{name}={value}"]
    run = subprocess.run(command, capture_output=True, text=True, timeout=120)
    print(run.stdout, run.stderr)
    return run, tmp_path / "out.gds"


def test_stream_places_the_cells_own_gds(tmp_path):
    run, out = stream(tmp_path)
    assert run.returncode == 0
    library = gdstk.read_gds(str(out))
    top = library.top_level()
    assert [cell.name for cell in top] == ["one_inverter"]
    built = gdstk.read_gds("build/gds/bf33_inv_1.gds").top_level()[0]
    placed = next(cell for cell in library.cells if cell.name == "bf33_inv_1")
    assert len(placed.polygons) == len(built.polygons) > 0
    assert [ref.origin for ref in top[0].references] == [(1.92, 0.0)]


def test_stream_keeps_the_vias_of_the_def(tmp_path):
    run, out = stream(tmp_path, def_path=CASES / "tap_and_inverter.def",
                      lefs=("lef/bf33_inv_1.lef", "lef/bf33_tap_1.lef"))
    assert run.returncode == 0
    streamed = gdstk.read_gds(str(out))
    cells = {cell.name: cell for cell in streamed.cells}
    assert sorted(cells) == ["VIA_Via1_XY", "bf33_inv_1", "bf33_tap_1", "tap_and_inverter"]
    assert cells["VIA_Via1_XY"].polygons
    placed = {ref.cell.name: ref.origin for ref in cells["tap_and_inverter"].references}
    assert placed == {"VIA_Via1_XY": (2.64, 2.5), "bf33_tap_1": (0.0, 0.0), "bf33_inv_1": (1.92, 0.0)}


def test_stream_refuses_a_cell_with_no_gds(tmp_path):
    run, out = stream(tmp_path, gds=str(tmp_path / "{cell}.gds"))
    assert run.returncode == 1
    assert "no GDS of bf33_inv_1" in run.stderr
    assert not out.exists()


def test_stream_refuses_cells_whose_gds_is_empty(tmp_path):
    for name in ("bf33_inv_1", "bf33_tap_1"):
        empty = gdstk.Library()
        empty.add(gdstk.Cell(name))
        empty.write_gds(str(tmp_path / f"{name}.gds"))
    run, out = stream(tmp_path, gds=str(tmp_path / "{cell}.gds"), def_path=CASES / "tap_and_inverter.def",
                      lefs=("lef/bf33_inv_1.lef", "lef/bf33_tap_1.lef"))
    assert run.returncode == 1
    assert "no GDS for bf33_inv_1, bf33_tap_1" in run.stderr
    assert not out.exists()


def test_stream_refuses_a_gds_with_another_top_cell(tmp_path):
    library = gdstk.read_gds("build/gds/bf33_inv_1.gds")
    library.add(gdstk.Cell("stray"))
    library.write_gds(str(tmp_path / "bf33_inv_1.gds"))
    run, out = stream(tmp_path, gds=str(tmp_path / "{cell}.gds"))
    assert run.returncode == 1
    assert "cells outside the block: stray" in run.stderr


@pytest.mark.parametrize("missing", ["def", "lefs", "gds", "out"])
def test_stream_refuses_a_missing_argument(tmp_path, missing):
    run, out = stream(tmp_path, omit=(missing,))
    assert run.returncode == 1
    assert f"-rd {missing}=" in run.stderr


def test_stream_refuses_a_missing_def(tmp_path):
    run, out = stream(tmp_path, def_path=tmp_path / "none.def")
    assert run.returncode == 1
    assert "none.def" in run.stderr


def test_stream_refuses_a_missing_lef_list(tmp_path):
    run, out = stream(tmp_path, lef_list=tmp_path / "none.txt")
    assert run.returncode == 1
    assert f"{tmp_path / 'none.txt'}: no LEF list (make block writes it)" in run.stderr
    assert not out.exists()


def test_stream_refuses_a_lef_list_of_blank_lines(tmp_path):
    lef_list = tmp_path / "blank.txt"
    lef_list.write_text("\n  \n")
    run, out = stream(tmp_path, lef_list=lef_list)
    assert run.returncode == 1
    assert f"{lef_list}: names no LEF" in run.stderr
    assert not out.exists()


def test_stream_refuses_a_listed_lef_that_is_missing(tmp_path):
    # KLayout alone would pass over the missing file and stream a dummy macro
    run, out = stream(tmp_path, lefs=("lef/bf33_inv_1.lef", "lef/bf33_missing_1.lef"))
    assert run.returncode == 1
    assert "no LEF at lef/bf33_missing_1.lef" in run.stderr
    assert not out.exists()


# every component's macro from a listed LEF

@pytest.mark.parametrize("lefs, def_path", [
    (("lef/bf33_inv_1.lef", str(CASES / "macro_property.lef")), CASES / "one_inverter.def"),
    (("lef/bf33_inv_1.lef",), CASES / "component_over_lines.def"),
], ids=["macro property", "component over lines"])
def test_stream_reads_macros_past_properties_and_line_breaks(tmp_path, lefs, def_path):
    run, out = stream(tmp_path, def_path=def_path, lefs=lefs)
    assert run.returncode == 0
    assert "Macro not found" not in run.stdout + run.stderr
    assert [cell.name for cell in gdstk.read_gds(str(out)).cells] == ["bf33_inv_1", def_path.stem]


@pytest.mark.parametrize("def_path, lefs, missing", [
    (CASES / "one_inverter.def", (), "bf33_inv_1"),
    (CASES / "tap_and_inverter.def", ("lef/bf33_inv_1.lef",), "bf33_tap_1"),
    (CASES / "tap_and_inverter.def", ("lef/bf33_tap_1.lef",), "bf33_inv_1"),
    (CASES / "tap_and_inverter.def", (), "bf33_inv_1, bf33_tap_1"),
    (CASES / "one_inverter.def", (str(CASES / "commented_macro.lef"),), "bf33_inv_1"),
    (CASES / "one_inverter.def", (str(CASES / "quoted_macro.lef"),), "bf33_inv_1"),
], ids=["no cell LEF", "no tap LEF", "no inverter LEF", "neither", "in a comment", "in a string"])
def test_stream_refuses_a_macro_that_no_listed_lef_holds(tmp_path, def_path, lefs, missing):
    # KLayout alone would warn and stream a dummy macro of no size
    run, out = stream(tmp_path, def_path=def_path, lefs=lefs)
    assert run.returncode == 1
    assert f"stream: {def_path}: no listed LEF holds MACRO {missing}\n" in run.stderr
    assert not out.exists()


@pytest.mark.parametrize("case, message", [
    ("no_macro_end.lef", "MACRO bf33_inv_1 has no END bf33_inv_1"),
    ("no_macro_name.lef", "MACRO with no name"),
    ("no_property_end.lef", "section PROPERTYDEFINITIONS has no END PROPERTYDEFINITIONS"),
])
def test_stream_refuses_a_garbled_lef(tmp_path, case, message):
    run, out = stream(tmp_path, lefs=("lef/bf33_inv_1.lef", str(CASES / case)))
    assert run.returncode == 1
    assert f"{CASES / case}: {message}" in run.stderr
    assert not out.exists()


@pytest.mark.parametrize("case, message", [
    ("no_components.def", "0 COMPONENTS sections, expected one"),
    ("two_components.def", "2 COMPONENTS sections, expected one"),
    ("no_components_count.def", "cannot read the COMPONENTS section"),
    ("no_components_end.def", "cannot read the COMPONENTS section"),
    ("component_without_macro.def", "cannot read the component '- u0 + PLACED ( 1920 0 ) N'"),
    ("components_miscounted.def", "COMPONENTS 2 but 1 components"),
])
def test_stream_refuses_a_garbled_def(tmp_path, case, message):
    run, out = stream(tmp_path, def_path=CASES / case, lefs=("lef/bf33_inv_1.lef", "lef/bf33_tap_1.lef"))
    assert run.returncode == 1
    assert f"{CASES / case}: {message}" in run.stderr
    assert not out.exists()
