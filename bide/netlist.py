"""Structural Verilog of the macros, read back as a SPICE schematic."""

import argparse
import re
import sys
from pathlib import Path

from bide import schematic
from bide.frz16 import Instance, Macro, Port
from bide.schematic import SchematicError

SUPPLIES = ("VDD", "VSS")

# no $ in names, which SPICE would read as the start of a comment
NAME = r"[A-Za-z_][A-Za-z0-9_]*"
NET = rf"{NAME}(?:\[\d+\])?"
PIN = rf"\.{NAME}\s*\(\s*{NET}\s*\)"
TIMESCALE = re.compile(r"`timescale\s+\d+\s*[munpf]?s\s*/\s*\d+\s*[munpf]?s")
MODULE = re.compile(rf"module\s+({NAME})\s*\(\s*({NAME}(?:\s*,\s*{NAME})*)?\s*\)\s*;")
DIRECTION = re.compile(rf"(input|output)(?:\s*\[(\d+):(\d+)\])?\s+({NAME}(?:\s*,\s*{NAME})*)\s*;")
WIRE = re.compile(rf"wire\s+({NAME}(?:\s*,\s*{NAME})*)\s*;")
INSTANCE = re.compile(rf"({NAME})\s+({NAME})\s*\(\s*((?:{PIN}(?:\s*,\s*{PIN})*)?)\s*\)\s*;")
CONNECTION = re.compile(rf"\.({NAME})\s*\(\s*({NET})\s*\)")
KEYWORDS = {"module", "macromodule", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1"}
BIT = re.compile(rf"({NAME})\[(\d+)\]")


class NetlistError(ValueError):
    pass


def _names(text):
    return [name.strip() for name in text.split(",")]


def _statements(text):
    """(line number, statement) for every line that holds one, with comments and blank lines dropped."""
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("//", 1)[0].strip()
        if line:
            statements.append((number, line))
    return statements


def parse_verilog(text, source="<text>", folder="cells"):
    """The Macro of a structural Verilog text, with its instances' pins in the order written."""
    header = None
    order = []
    directions = {}
    wires = []
    instances = []
    ended = False

    # read the statements
    for number, line in _statements(text):
        where = f"{source}:{number}"
        if ended:
            raise NetlistError(f"{where}: {line!r} stands after endmodule")
        if header is None:
            if TIMESCALE.fullmatch(line):
                continue
            match = MODULE.fullmatch(line)
            if not match:
                raise NetlistError(f"{where}: cannot read {line!r} before the module header")
            header = match.group(1)
            order = _names(match.group(2)) if match.group(2) else []
            for name in order:
                if order.count(name) > 1:
                    raise NetlistError(f"{where}: port {name} stands twice in the module header")
            continue
        if line == "endmodule":
            ended = True
            continue
        match = DIRECTION.fullmatch(line)
        if match:
            direction, high, low, names = match.groups()
            width = 1
            if high is not None:
                if int(low) != 0 or int(high) < 1:
                    raise NetlistError(f"{where}: bus range [{high}:{low}] is not [n:0] with n of 1 or more")
                width = int(high) + 1
            for name in _names(names):
                if name not in order:
                    raise NetlistError(f"{where}: {direction} {name} is not in the module header")
                if name in directions:
                    raise NetlistError(f"{where}: port {name} is declared twice")
                directions[name] = Port(name, direction, width)
            continue
        match = WIRE.fullmatch(line)
        if match:
            for name in _names(match.group(1)):
                if name in order:
                    raise NetlistError(f"{where}: wire {name} is also a port")
                if name in wires:
                    raise NetlistError(f"{where}: wire {name} is declared twice")
                wires.append(name)
            continue
        match = INSTANCE.fullmatch(line)
        if match and match.group(1) not in KEYWORDS:
            cell, name, connections = match.groups()
            instances.append((where, Instance(name, cell, tuple(CONNECTION.findall(connections)))))
            continue
        raise NetlistError(f"{where}: cannot read {line!r}")

    # check the module as a whole
    if header is None:
        raise NetlistError(f"{source}: no module header")
    if not ended:
        raise NetlistError(f"{source}: no endmodule")
    for name in order:
        if name not in directions:
            raise NetlistError(f"{source}: port {name} has no input or output declaration")
    ports = tuple(directions[name] for name in order)
    _check_names(ports, wires)
    _check_instances(ports, wires, instances, folder)
    return Macro(header, ports, tuple(instance for _, instance in instances))


def _check_names(ports, wires):
    names = {}
    for name in [port.name for port in ports] + wires:
        # SPICE folds case, so two such names would become one node
        if name.upper() in names:
            raise NetlistError(f"{name} and {names[name.upper()]} differ only in case, which SPICE does not tell apart")
        if name.upper() in SUPPLIES:
            raise NetlistError(f"{name} is the name of a supply, which the schematic adds itself")
        names[name.upper()] = name


def _check_instances(ports, wires, instances, folder):
    widths = {port.name: port.width for port in ports}
    seen = set()
    for where, instance in instances:
        if instance.name in seen:
            raise NetlistError(f"{where}: instance {instance.name} stands twice")
        seen.add(instance.name)

        # pins against the cell's own ports
        cell = cell_ports(instance.cell, folder)
        pins = [pin for pin, _ in instance.pins]
        for pin in pins:
            if pins.count(pin) > 1:
                raise NetlistError(f"{where}: {instance.name} connects pin {pin} twice")
            if pin in SUPPLIES:
                raise NetlistError(f"{where}: {instance.name}.{pin} is a supply, which the schematic ties itself")
            if pin not in cell:
                raise NetlistError(f"{where}: {instance.name}.{pin} is not a port of {instance.cell} ({' '.join(cell)})")
        open_ports = [port for port in cell if port not in pins and port not in SUPPLIES]
        if open_ports:
            raise NetlistError(f"{where}: {instance.name} leaves {instance.cell} port {', '.join(open_ports)} unconnected")

        # nets against the ports and wires
        for pin, net in instance.pins:
            bit = BIT.fullmatch(net)
            name = bit.group(1) if bit else net
            if name not in widths and name not in wires:
                raise NetlistError(f"{where}: {instance.name}.{pin} is on {net}, which is neither a port nor a wire")
            width = widths.get(name, 1)
            if bit and width == 1:
                raise NetlistError(f"{where}: {instance.name}.{pin} takes a bit of {name}, which is not a bus")
            if not bit and width > 1:
                raise NetlistError(f"{where}: {instance.name}.{pin} is on the whole bus {name}, not one bit")
            if bit and int(bit.group(2)) >= width:
                raise NetlistError(f"{where}: {instance.name}.{pin} is on {net}, outside {name}[{width - 1}:0]")


def read_verilog(path, folder="cells"):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no Verilog netlist")
    return parse_verilog(path.read_text(), str(path), folder)


def cell_ports(cell, folder="cells"):
    """Ports of a cell in the order of its .subckt line."""
    try:
        return schematic.load(cell, folder).ports
    except SchematicError as error:
        raise NetlistError(str(error)) from None


def write_spice(design, source, folder="cells"):
    """The schematic of a macro read by read_verilog: its port bits in Verilog order and the supplies, and one
    X line for each instance."""
    bits = [bit for port in design.ports for bit in port.bits]
    lines = [f"* {design.name}: written by make macro (python -m bide.netlist) from {source}, do not edit",
             f".subckt {design.name} {' '.join(bits + list(SUPPLIES))}"]

    # order each instance's nets as its cell's .subckt line
    for instance in design.instances:
        pins = dict(instance.pins)
        nets = [port if port in SUPPLIES else pins[port] for port in cell_ports(instance.cell, folder)]
        lines.append(f"X{instance.name} {' '.join(nets)} {instance.cell}")

    lines.append(f".ends {design.name}")
    return "\n".join(lines) + "\n"


def schematic_text(path, folder="cells"):
    """The schematic of the macro in a structural Verilog file."""
    return write_spice(read_verilog(path, folder), path, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bide.netlist", description=__doc__)
    parser.add_argument("--verilog", type=Path, required=True, help="structural Verilog of the macro")
    parser.add_argument("--spice", type=Path, required=True, help="schematic to write")
    parser.add_argument("--cells", type=Path, default=Path("cells"), help="folder of the cells' schematics")
    arguments = parser.parse_args(argv)
    try:
        text = schematic_text(arguments.verilog, arguments.cells)
    except NetlistError as error:
        print(f"bide.netlist: {error}", file=sys.stderr)
        return 1
    arguments.spice.write_text(text)
    print(f"wrote {arguments.spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
