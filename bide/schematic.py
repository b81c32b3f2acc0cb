"""Reader of the cells' SPICE schematics."""

import re
from dataclasses import dataclass, replace
from pathlib import Path

from bide.tech import GRID

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: int
    l: int
    ng: int = 1

    @property
    def is_n(self):
        return self.model == "sg13_hv_nmos"

    @property
    def finger(self):
        return self.w // self.ng


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple

    def device(self, name):
        for dev in self.devices:
            if dev.name == name:
                return dev
        raise SchematicError(f"{self.name}: no device {name}")


def _length_nm(text, where):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unmp]?)", text.strip().lower())
    if not match:
        raise SchematicError(f"{where}: cannot read the size {text!r}")
    metres = float(match.group(1)) * SCALE[match.group(2)]
    nm = round(metres * 1e9)
    if abs(nm - metres * 1e9) > 1e-3:
        raise SchematicError(f"{where}: size {text} is not a whole nm")
    return nm


def parse(text, source="<text>"):
    """Return the subcircuits of a SPICE text, by name."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SchematicError(f"{source}: continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    subckts = {}
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise SchematicError(f"{source}: .subckt {words[1]} inside {current[0]}")
            current = (words[1], tuple(words[2:]), [])
        elif head == ".ends":
            if current is None:
                raise SchematicError(f"{source}: .ends with no .subckt")
            name, ports, devices = current
            subckts[name] = Subckt(name, ports, tuple(devices))
            current = None
        elif head[0] == "x" and current is not None:
            params = {}
            nodes = []
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
                else:
                    nodes.append(word)
            if len(nodes) != 5 or nodes[4] not in MODELS:
                raise SchematicError(f"{source}: {words[0]} is not a four-terminal {' or '.join(MODELS)}")
            where = f"{source}: {words[0]}"
            if "w" not in params or "l" not in params:
                raise SchematicError(f"{where}: w and l are needed")
            if params.get("m", "1") != "1":
                raise SchematicError(f"{where}: m other than 1 is not drawn")
            fingers = params.get("ng", "1")
            if not fingers.isdigit() or int(fingers) < 1:
                raise SchematicError(f"{where}: ng must be a whole number of gates, got {fingers!r}")
            width = _length_nm(params["w"], where)
            if width % (int(fingers) * GRID):
                raise SchematicError(f"{where}: w {width} nm does not split into {fingers} fingers on the {GRID} nm grid")
            current[2].append(Device(words[0], *nodes[:4], nodes[4], width, _length_nm(params["l"], where),
                                     int(fingers)))
        else:
            raise SchematicError(f"{source}: cannot read line {line!r}")
    if current is not None:
        raise SchematicError(f"{source}: .subckt {current[0]} has no .ends")
    return subckts


def fingers(sub):
    """The subcircuit with each device of ng gates split into ng devices of one gate, as they are drawn.

    Like the kit's devices, w is the total width of all fingers.
    """
    devices = []
    for device in sub.devices:
        if device.ng == 1:
            devices.append(device)
            continue
        for index in range(device.ng):
            devices.append(replace(device, name=f"{device.name}.{index + 1}", w=device.finger, ng=1))
    return replace(sub, devices=tuple(devices))


def load(cell, folder="cells"):
    path = Path(folder) / f"{cell}.spice"
    if not path.exists():
        raise SchematicError(f"{path}: no schematic")
    subckts = parse(path.read_text(), str(path))
    if cell not in subckts:
        raise SchematicError(f"{path}: no .subckt {cell}")
    return subckts[cell]
