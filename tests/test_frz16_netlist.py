"""bf33_frz16 structural Verilog and the schematic read from it."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bide import frz16, netlist
from bide.netlist import NetlistError
from devices import CORNERS, models, run_ngspice

VERILOG = Path("cells/bf33_frz16.v")
SPICE = Path("cells/bf33_frz16.spice")
TYPICAL = "typ_3p3V_25C"

# pins written out of each cell's port order, so that the schematic must reorder them
CASE = """\
// frz16 reader case
`timescale 1ns/1ps
module frz16_case (a, r, y, g);
  input [1:0] a;
  input r;
  output [1:0] y;
  output g;

  wire n;
  wire spare;

  bf33_inv_1 first (.Y(n), .A(a[0]));
  bf33_faoi21_1 second (.Y(y[0]), .C(r), .B(n), .A2(a[1]), .A1(a[0]));
  bf33_mutex2_1 arbiter (.G2(spare), .G1(g), .R2(n), .R1(r));
  bf33_inv_1 third (.A(n), .Y(y[1]));
endmodule
"""


def subckt_line(cell):
    """Ports of a cell as its own .subckt line gives them."""
    lines = re.findall(rf"^\.subckt {cell} (.*)$", Path(f"cells/{cell}.spice").read_text(), re.M)
    assert len(lines) == 1, f"cells/{cell}.spice has {len(lines)} .subckt lines for {cell}"
    return lines[0].split()


def x_lines(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}


def write_case(folder, text, name="case.v"):
    path = Path(folder) / name
    path.write_text(text)
    return path


# committed files

def test_committed_verilog_is_what_the_description_writes():
    print(f"comparing {VERILOG} with bide.frz16.write_verilog")
    assert VERILOG.read_text() == frz16.write_verilog(frz16.macro()), "run make macro"


def test_committed_schematic_is_what_the_writer_makes_from_the_verilog():
    print(f"comparing {SPICE} with the schematic of {VERILOG}")
    text = SPICE.read_text()
    assert text.splitlines()[0] == ("* bf33_frz16: written by make macro (python -m bide.netlist) "
                                    "from cells/bf33_frz16.v, do not edit")
    assert text == netlist.schematic_text(VERILOG), "run make macro"


def test_verilog_reads_back_as_the_description():
    design = netlist.read_verilog(VERILOG)
    described = frz16.macro()
    print(f"{len(design.instances)} instances and {len(design.ports)} ports read back")
    assert design.name == described.name
    assert design.ports == described.ports
    assert design.instances == described.instances


def test_schematic_ports_are_the_verilog_bits_then_the_supplies():
    head = [line for line in SPICE.read_text().splitlines() if line.startswith(".subckt")]
    bits = [bit for port in frz16.PORTS for bit in port.bits]
    assert head == [f".subckt bf33_frz16 {' '.join(bits)} VDD VSS"]
    assert bits[:4] == ["a[0]", "a[1]", "b[0]", "b[1]"]
    assert SPICE.read_text().splitlines()[-1] == ".ends bf33_frz16"
    assert ".include" not in SPICE.read_text().lower()


def test_committed_schematic_follows_each_cell_port_order():
    lines = x_lines(SPICE.read_text())
    described = frz16.macro().instances
    assert sorted(lines) == sorted(f"X{instance.name}" for instance in described)
    for instance in described:
        ports = subckt_line(instance.cell)
        pins = dict(instance.pins, VDD="VDD", VSS="VSS")
        assert lines[f"X{instance.name}"] == [pins[port] for port in ports] + [instance.cell], instance.name


# port order on a case written out of order

def test_mutex_and_faoi21_nets_follow_their_subckt_lines(tmp_path):
    # neither cell lists its ports alphabetically
    assert subckt_line("bf33_mutex2_1") == ["R1", "R2", "G1", "G2", "VDD", "VSS"]
    assert subckt_line("bf33_faoi21_1") == ["A1", "A2", "B", "C", "Y", "VDD", "VSS"]
    text = netlist.schematic_text(write_case(tmp_path, CASE))
    print(text)
    assert text.splitlines()[1:] == [
        ".subckt frz16_case a[0] a[1] r y[0] y[1] g VDD VSS",
        "Xfirst a[0] n VDD VSS bf33_inv_1",
        "Xsecond a[0] a[1] n r y[0] VDD VSS bf33_faoi21_1",
        "Xarbiter r n g spare VDD VSS bf33_mutex2_1",
        "Xthird n y[1] VDD VSS bf33_inv_1",
        ".ends frz16_case",
    ]


def test_instance_with_supplies_alone_is_read(tmp_path):
    text = CASE.replace("endmodule", "  bf33_tap_1 tap ();\nendmodule")
    lines = x_lines(netlist.schematic_text(write_case(tmp_path, text)))
    assert lines["Xtap"] == ["VDD", "VSS", "bf33_tap_1"]


# refusals

REFUSALS = {
    "unreadable_line": ("  wire spare;", "  wire spare;\n  assign spare = n;", "cannot read 'assign spare = n;'"),
    "dollar_in_name": ("  wire spare;", "  wire sp$are;", r"cannot read 'wire sp\$are;'"),
    "keyword_as_cell": ("  wire spare;", "  wire spare;\n  assign tied (.A(n));", "cannot read 'assign tied"),
    "line_before_header": ("`timescale 1ns/1ps", "reg junk;", "cannot read 'reg junk;' before the module header"),
    "line_after_endmodule": ("endmodule\n", "endmodule\nwire late;\n", "'wire late;' stands after endmodule"),
    "second_module": ("endmodule\n", "endmodule\nmodule other (a);\n", "stands after endmodule"),
    "no_endmodule": ("endmodule\n", "", "no endmodule"),
    "header_port_twice": ("(a, r, y, g);", "(a, r, y, g, r);", "port r stands twice in the module header"),
    "bus_low_not_zero": ("input [1:0] a;", "input [2:1] a;", r"bus range \[2:1\] is not \[n:0\]"),
    "bus_one_bit": ("input [1:0] a;", "input [0:0] a;", r"bus range \[0:0\] is not \[n:0\]"),
    "direction_not_in_header": ("  input r;", "  input r;\n  input extra;", "input extra is not in the module header"),
    "port_declared_twice": ("  input r;", "  input r;\n  output r;", "port r is declared twice"),
    "port_undeclared": ("  output g;\n", "", "port g has no input or output declaration"),
    "wire_is_a_port": ("  wire spare;", "  wire spare;\n  wire r;", "wire r is also a port"),
    "wire_twice": ("  wire spare;", "  wire spare;\n  wire n;", "wire n is declared twice"),
    "names_differ_in_case": ("  wire spare;", "  wire spare, N;", "N and n differ only in case"),
    "supply_name": ("  wire spare;", "  wire spare, vdd;", "vdd is the name of a supply"),
    "instance_twice": ("bf33_inv_1 third", "bf33_inv_1 first", "instance first stands twice"),
    "pin_twice": (".A(n), .Y(y[1])", ".A(n), .A(n), .Y(y[1])", "third connects pin A twice"),
    "supply_pin": (".A(n), .Y(y[1])", ".A(n), .Y(y[1]), .VDD(n)", r"third\.VDD is a supply"),
    "cell_without_schematic": ("bf33_inv_1 third", "bf33_nocell_1 third", r"cells/bf33_nocell_1\.spice: no schematic"),
    "pin_not_in_subckt": (".A(n), .Y(y[1])", ".A(n), .Z(n), .Y(y[1])", r"third\.Z is not a port of bf33_inv_1"),
    "input_unconnected": (".C(r), ", "", "second leaves bf33_faoi21_1 port C unconnected"),
    "output_unconnected": (".G2(spare), ", "", "arbiter leaves bf33_mutex2_1 port G2 unconnected"),
    "net_undeclared": (".A(n), .Y(y[1])", ".A(m), .Y(y[1])", r"third\.A is on m, which is neither a port nor a wire"),
    "bit_of_wire": (".A(n), .Y(y[1])", ".A(n[0]), .Y(y[1])", r"third\.A takes a bit of n, which is not a bus"),
    "bit_of_scalar_port": (".R1(r)", ".R1(r[0])", r"arbiter\.R1 takes a bit of r, which is not a bus"),
    "whole_bus": (".A(n), .Y(y[1])", ".A(n), .Y(y)", r"third\.Y is on the whole bus y, not one bit"),
    "bit_outside_bus": (".A(n), .Y(y[1])", ".A(n), .Y(y[2])", r"third\.Y is on y\[2\], outside y\[1:0\]"),
}


@pytest.mark.parametrize("case", REFUSALS)
def test_refusal(case, tmp_path):
    old, new, message = REFUSALS[case]
    assert CASE.count(old) == 1, f"{case}: the case text must hold {old!r} once"
    path = write_case(tmp_path, CASE.replace(old, new))
    with pytest.raises(NetlistError, match=message) as refused:
        netlist.schematic_text(path)
    print(f"{case}: {refused.value}")


def test_refusal_names_the_line(tmp_path):
    path = write_case(tmp_path, CASE.replace(".A(n), .Y(y[1])", ".A(m), .Y(y[1])"))
    with pytest.raises(NetlistError, match=rf"^{re.escape(str(path))}:15: "):
        netlist.read_verilog(path)


def test_comments_alone_are_refused(tmp_path):
    with pytest.raises(NetlistError, match="no module header"):
        netlist.read_verilog(write_case(tmp_path, "// title\n`timescale 1ns/1ps\n"))


def test_missing_verilog_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="no Verilog netlist"):
        netlist.read_verilog(tmp_path / "absent.v")


def test_cell_schematic_without_its_subckt_is_refused(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for cell in ("bf33_faoi21_1", "bf33_mutex2_1"):
        shutil.copy(f"cells/{cell}.spice", cells)
    (cells / "bf33_inv_1.spice").write_text(Path("cells/bf33_buf_1.spice").read_text())
    with pytest.raises(NetlistError, match=r"bf33_inv_1\.spice: no \.subckt bf33_inv_1"):
        netlist.read_verilog(write_case(tmp_path, CASE), cells)


def test_garbled_cell_schematic_is_refused(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for cell in ("bf33_faoi21_1", "bf33_mutex2_1"):
        shutil.copy(f"cells/{cell}.spice", cells)
    text = Path("cells/bf33_inv_1.spice").read_text().replace(".ends", "this line means nothing\n.ends")
    (cells / "bf33_inv_1.spice").write_text(text)
    with pytest.raises(NetlistError, match="cannot read line 'this line means nothing'"):
        netlist.read_verilog(write_case(tmp_path, CASE), cells)


# command line

def test_command_writes_the_schematic(tmp_path, capsys):
    spice = tmp_path / "case.spice"
    assert netlist.main(["--verilog", str(write_case(tmp_path, CASE)), "--spice", str(spice)]) == 0
    assert spice.read_text() == netlist.schematic_text(tmp_path / "case.v")
    print(capsys.readouterr().out)


def test_command_refuses_and_writes_nothing(tmp_path, capsys):
    spice = tmp_path / "case.spice"
    path = write_case(tmp_path, CASE.replace(".C(r), ", ""))
    assert netlist.main(["--verilog", str(path), "--spice", str(spice)]) == 1
    assert "port C unconnected" in capsys.readouterr().err
    assert not spice.exists()


# make

def dry_run(*targets):
    run = subprocess.run(["make", "-n", "-B", *targets], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout.splitlines()


def test_make_macro_writes_the_schematic_from_the_written_verilog():
    commands = [line for line in dry_run("macro") if "bide." in line]
    print("\n".join(commands))
    assert commands == [".venv/bin/python -m bide.frz16 --verilog cells/bf33_frz16.v",
                        ".venv/bin/python -m bide.netlist --verilog cells/bf33_frz16.v --spice cells/bf33_frz16.spice"]


def test_make_verilog_builds_the_macro_apart_from_the_cells():
    commands = [line for line in dry_run("verilog") if "bide." in line]
    print("\n".join(commands))
    specify = [line for line in commands if "bide.specify" in line]
    assert len(specify) == 1 and "bf33_frz16" not in specify[0]
    assert ".venv/bin/python -m bide.frz16 --verilog build/verilog/bf33_frz16.v" in commands


# ngspice

def operating_points(log):
    """{value: {node: volts}} from the echo and print lines of the deck."""
    points = {}
    current = None
    for line in log.splitlines():
        match = re.fullmatch(r"value (\d+)", line.strip())
        if match:
            current = points.setdefault(int(match.group(1)), {})
            continue
        match = re.fullmatch(r"v\((\w+)\) = ([-+0-9.eE]+)", line.strip())
        if match and current is not None:
            current[match.group(1)] = float(match.group(2))
    return points


def test_ngspice_reads_the_schematic_with_the_cells(tmp_path):
    corner = CORNERS[TYPICAL]
    root = Path.cwd()
    design = netlist.read_verilog(VERILOG)
    cells = sorted({instance.cell for instance in design.instances})
    data = ("a0", "a1", "b0", "b1")
    outputs = ("y0", "y1", "y2", "y3", "fack", "rdy", "hgnt")

    # idle controller: no freeze, hold, request or reset, so C stays high and y is a times b
    lines = [f"* bf33_frz16 schematic at its operating point for every a and b at {TYPICAL}",
             f".lib {models()} mos_{corner.process}"]
    lines += [f".include {root}/cells/{cell}.spice" for cell in cells]
    lines += [f".include {root}/{SPICE}", f".temp {corner.temp}", f"vvdd vdd 0 {corner.vdd}", "vvss vss 0 0"]
    lines += [f"v{name} {name} 0 0" for name in data]
    lines.append(f"xmacro {' '.join(data)} vss vss vss vss {' '.join(outputs)} vdd vss bf33_frz16")
    lines += [".control", "set num_threads=1"]
    for value in range(16):
        levels = frz16.data_levels(value)
        lines += [f"alter v{name} {corner.vdd if levels[bit] else 0}" for name, bit in zip(data, frz16.DATA)]
        lines += ["op", f"echo value {value}", f"print {' '.join(f'v({name})' for name in outputs)}"]
    lines += [".endc", ".end"]

    print(f"running ngspice on {len(cells)} cells and bf33_frz16")
    points = operating_points(run_ngspice(tmp_path, "frz16_op.sp", "\n".join(lines) + "\n"))
    assert sorted(points) == list(range(16))
    for value, volts in points.items():
        assert sorted(volts) == sorted(outputs), f"value {value}: printed {sorted(volts)}"
        levels = {name: volts[name] > corner.vdd / 2 for name in outputs}
        for name, level in volts.items():
            assert min(level, corner.vdd - level) < 0.1 * corner.vdd, f"value {value}: {name} at {level} V"
        product = (value % 4) * (value // 4)
        assert [levels[f"y{index}"] for index in range(4)] == [bool((product >> index) & 1) for index in range(4)]
        assert (levels["fack"], levels["rdy"], levels["hgnt"]) == (False, True, False), f"value {value}"
        print(f"value {value}: y = {product}")
