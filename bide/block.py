"""Netlist and flow settings of the routed block."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from bide import logic
from bide.lef import SUPPLIES
from bide.library import corner_libs, read_toml
from bide.tech import METAL1_PITCH, METAL2_PITCH
from bide.template import ROW

DESIGN = "bf33_block"
COPIES = 6
DATA_INPUTS = 4
CONTROL = "C"
TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LEF_LIST = "lefs.txt"


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class Macro:
    name: str
    kind: str
    width: float
    inputs: tuple
    outputs: tuple

    @property
    def signal(self):
        return bool(self.inputs or self.outputs)

    @property
    def constant(self):
        """True for a cell with outputs and no inputs, such as a tie."""
        return bool(self.outputs) and not self.inputs


def read_macro(path, name):
    """Class, width and signal pins of one cell from its LEF."""
    path = Path(path)
    if not path.exists():
        raise BlockError(f"{name}: no LEF at {path}")
    text = path.read_text()
    body = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if not body:
        raise BlockError(f"{path}: no MACRO {name}")
    kind = re.search(r"^\s*CLASS\s+([^;]+?)\s*;", body.group(1), re.M)
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body.group(1), re.M)
    if not kind or not size:
        raise BlockError(f"{path}: {name} has no CLASS or SIZE")

    # signal pins by direction
    inputs, outputs = [], []
    for pin, pin_body in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body.group(1), re.M | re.S):
        direction = re.search(r"DIRECTION\s+(\w+)", pin_body)
        use = re.search(r"USE\s+(\w+)", pin_body)
        if not direction:
            raise BlockError(f"{path}: pin {pin} of {name} has no DIRECTION")
        if pin in SUPPLIES or (use and use.group(1) in ("POWER", "GROUND")):
            continue
        if direction.group(1) == "INPUT":
            inputs.append(pin)
        elif direction.group(1) == "OUTPUT":
            outputs.append(pin)
        else:
            raise BlockError(f"{path}: pin {pin} of {name} is {direction.group(1)}, which the block cannot drive")
    # CORE alone, or the subclass after it (WELLTAP, SPACER)
    words = kind.group(1).split()
    if words[0] != "CORE":
        raise BlockError(f"{path}: {name} is of CLASS {kind.group(1)}, not a row cell of CLASS CORE")
    return Macro(name, " ".join(words[1:]), float(size.group(1)), tuple(inputs), tuple(outputs))


def row_cells(config):
    """The configuration's row cells: the library's, and each [[cell]] that is not a block."""
    cells = list(config.get("library", {}).get("cells", []))
    blocks = {c["name"] for c in config.get("cell", []) if not c.get("row", True)}
    cells += [c["name"] for c in config.get("cell", []) if c["name"] not in blocks]
    # a library cell with its own [[cell]] values stays a row cell, once
    return [cell for cell in dict.fromkeys(cells) if cell not in blocks]


def lef_paths(config, cell):
    """The cell's own LEF and the site LEF, from the library's lef patterns."""
    patterns = config.get("library", {}).get("lef", [])
    own = [p.format(cell=cell) for p in patterns if "{cell}" in p]
    site = [p for p in patterns if "{cell}" not in p]
    if len(own) != 1 or len(site) != 1:
        raise BlockError(f"library.lef must name one cell LEF pattern and one site LEF, got {patterns}")
    return own[0], site[0]


def lefs(config, macros, pdk_root):
    """Every LEF of the block in reading order: the kit's technology LEF, the site, then each cell."""
    paths = [lef_paths(config, m.name) for m in macros]
    if not paths:
        raise BlockError("no row cell to read the LEF of")
    return [f"{pdk_root}/{TECH_LEF}", paths[0][1], *(own for own, _ in paths)]


def fgate(name):
    """An F-Gate: an output that floats while its control input is low."""
    return bool(logic.cell_logic(name).three_state)


def netlist(macros, copies=COPIES, inputs=DATA_INPUTS, design=DESIGN):
    """Structural Verilog with copies of every signal cell, each input fed by an earlier net.

    Each input takes the oldest net that nothing reads yet, or else the nets in turn, so the
    instances form chains and every net is read. Every F-Gate's C is the block input c.
    The nets that are still unread at the end leave as block outputs, except the outputs of a
    tie, which are there to tie inputs and are left open.
    """
    logic_cells = [m for m in macros if m.signal]
    if not logic_cells:
        raise BlockError("no cell with signal pins to place")
    if copies < 1 or inputs < 1:
        raise BlockError(f"need at least one copy and one input, got {copies} and {inputs}")

    data = [f"d{index}" for index in range(inputs)]
    nets, unread = list(data), list(data)
    turn = 0
    instances, control, fixed = [], False, set()
    for copy in range(copies):
        for macro in logic_cells:
            pins = {}
            for pin in macro.inputs:
                if pin == CONTROL and fgate(macro.name):
                    pins[pin] = "c"
                    control = True
                elif unread:
                    pins[pin] = unread.pop(0)
                else:
                    pins[pin] = nets[turn % len(nets)]
                    turn += 1
            for pin in macro.outputs:
                net = f"n{len(nets) - len(data)}"
                pins[pin] = net
                nets.append(net)
                unread.append(net)
                if macro.constant:
                    fixed.add(net)
            instances.append((macro.name, f"u{len(instances)}", pins))

    # ports, with the tie outputs that nothing reads left open
    left_open = {net for net in unread if net in fixed}
    unread = [net for net in unread if net not in left_open]
    outputs = [f"q{index}" for index in range(len(unread))]
    rename = dict(zip(unread, outputs))
    ports = (["c"] if control else []) + data + outputs
    lines = [f"// {design}: written by make block from the cell list of signoff/bf33.toml",
             f"module {design} ({', '.join(ports)});"]
    lines += [f"  input {port};" for port in (["c"] if control else []) + data]
    lines += [f"  output {port};" for port in outputs]
    wires = [net for net in nets[len(data):] if net not in rename and net not in left_open]
    lines += [f"  wire {net};" for net in wires]

    # instances
    for cell, instance, pins in instances:
        connections = ", ".join(f".{pin}({'' if net in left_open else rename.get(net, net)})"
                                for pin, net in pins.items())
        lines.append(f"  {cell} {instance} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def settings(config, macros, netlist_path, libs, template=ROW):
    """Tcl variables that the flow's steps source; libs are the corners' Liberty files, typical first."""
    tap = config.get("library", {}).get("tap")
    names = {m.name for m in macros}
    if tap not in names:
        raise BlockError(f"the tap {tap!r} of the library is not a row cell")
    fills = [m.name for m in sorted(macros, key=lambda m: -m.width) if m.kind == "SPACER"]
    if not fills:
        raise BlockError("no row cell of class CORE SPACER to fill the rows with")
    if not libs:
        raise BlockError("the specification names no corner Liberty")
    tech_lef, site_lef, *cell_lefs = lefs(config, macros, "$::env(PDK_ROOT)")
    values = [
        ("design", DESIGN),
        ("netlist", netlist_path),
        ("tech_lef", tech_lef),
        ("site_lef", site_lef),
        ("cell_lefs", cell_lefs),
        ("liberty", libs[0]),
        ("site", "bf33_site"),
        ("tap_master", tap),
        ("fill_masters", fills),
        ("tap_distance", f"{template.tap_pitch_max / 2000:g}"),
        ("track_x", f"{template.track_offset / 1000:g}"),
        ("pitch_x", f"{METAL2_PITCH / 1000:g}"),
        ("pitch_y", f"{METAL1_PITCH / 1000:g}"),
        ("rail_width", f"{template.rail_width / 1000:g}"),
    ]
    lines = [f"# {DESIGN} flow settings: written by make block from signoff/bf33.toml"]
    for name, value in values:
        if isinstance(value, list):
            value = "[list " + " ".join(value) + "]"
        lines.append(f"set {name} {value}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bide.block")
    parser.add_argument("--config", default="signoff/bf33.toml")
    parser.add_argument("--limits", default="signoff/bf33.limits.toml")
    parser.add_argument("--out", default="build/block")
    parser.add_argument("--copies", type=int, default=COPIES)
    args = parser.parse_args(argv)
    try:
        config = read_toml(args.config, "configuration")
        macros = [read_macro(lef_paths(config, cell)[0], cell) for cell in row_cells(config)]
        out = Path(args.out)
        verilog = out / f"{DESIGN}.v"
        text = netlist(macros, args.copies)
        flow = settings(config, macros, str(verilog), corner_libs(args.limits))

        # name the kit's technology LEF in full, for the stream step outside OpenROAD
        if not os.environ.get("PDK_ROOT"):
            raise BlockError("PDK_ROOT is not set, so the kit's technology LEF has no path")
        stream = lefs(config, macros, os.environ["PDK_ROOT"])
    except (BlockError, logic.LogicError, ValueError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    verilog.write_text(text)
    (out / "settings.tcl").write_text(flow)
    (out / LEF_LIST).write_text("\n".join(stream) + "\n")
    print(f"block: {verilog}, {out / 'settings.tcl'} and {out / LEF_LIST}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
