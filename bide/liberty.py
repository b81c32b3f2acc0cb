"""Liberty reader."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np


class LibertyError(ValueError):
    pass


class Point(NamedTuple):
    slew: float
    load: float


# Every figure is read from a table at this input slew (ns) and output load (pF).
# The load is about four bf33_inv_1 inputs.
TABLE_POINT = Point(0.174, 0.0234)

# Grid values are matched to a relative 1e-6, so that 0.174 and 0.1740 are one point.
# Anything further off is refused by value_at, which never interpolates.
GRID_TOLERANCE = 1e-6

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)
TEMPLATES = ("lu_table_template", "power_lut_template")

# units of the project's Liberty dialect
UNITS = {
    "time_unit": "1ns",
    "voltage_unit": "1V",
    "leakage_power_unit": "1pW",
}
LOAD_UNIT = ("1", "pf")

TOKEN = re.compile(r"""
    (?P<space>(?:\s|\\[ \t]*\r?\n)+)
  | (?P<comment>/\*.*?\*/)
  | (?P<line_comment>//[^\n]*)
  | (?P<string>"(?:[^"\\\n]|\\\r?\n|\\[^\r\n])*")
  | (?P<punctuation>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?![/*]))+)
""", re.X | re.S)


@dataclass(eq=False)
class Group:
    kind: str
    names: list
    source: str
    line: int
    parent: "Group | None" = field(default=None, repr=False)
    attributes: dict = field(default_factory=dict, repr=False)
    attribute_lines: dict = field(default_factory=dict, repr=False)
    complex_attributes: list = field(default_factory=list, repr=False)
    groups: list = field(default_factory=list, repr=False)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    @property
    def library(self):
        group = self
        while group.parent is not None:
            group = group.parent
        return group

    def where(self, line=None):
        return f"{self.source}:{self.line if line is None else line}"

    def label(self):
        """A short path such as sg13g2_inv_1 pin Y timing from A."""
        parts = []
        group = self
        while group is not None and group.kind != "library":
            if group.kind == "cell":
                parts.append(group.name)
            elif group.kind == "pin":
                parts.append(f"pin {group.name}")
            elif "related_pin" in group.attributes:
                parts.append(f"{group.kind} from {group.attributes['related_pin']}")
            else:
                parts.append(f"{group.kind} {group.name}".rstrip())
            group = group.parent
        return " ".join(reversed(parts)) or f"library {self.name}"

    def get(self, name, default=None):
        return self.attributes.get(name, default)

    def require(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.where()}: {self.label()} has no {name}")
        return self.attributes[name]

    def number(self, name):
        value = self.require(name)
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise LibertyError(
                f"{self.where(self.attribute_lines[name])}: {self.label()} {name} is not a number ({value!r})"
            )
        return number

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def complex(self, name):
        """Argument lists of every complex attribute of that name, in file order."""
        return [values for attribute, values, _ in self.complex_attributes if attribute == name]


class Table(NamedTuple):
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray
    variables: tuple
    where: str
    label: str


# tokens

def tokens(text, source):
    """(kind, text, line) of every token, comments and white space dropped."""
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"{source}:{line}: {unreadable(text, position)}")
        kind = match.lastgroup
        if kind in ("string", "punctuation", "word"):
            found.append((kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    last_line = max(1, text.count("\n") + (0 if text.endswith("\n") else 1))
    return found, last_line


def unreadable(text, position):
    rest = text[position:]
    if rest.startswith("/*"):
        return "comment is never closed"
    if rest.startswith('"'):
        return "string is never closed on its line"
    if rest.startswith("\\"):
        return "backslash is not at the end of a line"
    return f"cannot read {rest.splitlines()[0][:40]!r}"


def unquote(token):
    kind, text, _ = token
    if kind != "string":
        return text
    return re.sub(r"\\\r?\n", "", text[1:-1]).replace('\\"', '"')


# parser

class Parser:
    def __init__(self, text, source):
        self.source = source
        self.tokens, self.last_line = tokens(text, source)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, inside):
        token = self.peek()
        if token is None:
            raise LibertyError(f"{self.source}:{self.last_line}: file ends inside {inside}")
        self.position += 1
        return token

    def fail(self, token, message):
        raise LibertyError(f"{self.source}:{token[2]}: {message}")

    def library(self):
        library = None
        while self.peek() is not None:
            token = self.peek()
            if token[1] == "}":
                self.fail(token, "closing brace with no open group")
            item = self.statement(None)
            if not isinstance(item, Group) or item.kind != "library":
                self.fail(token, f"expected a library group, found {token[1]!r}")
            if library is not None:
                self.fail(token, "second library group in one file")
            library = item
        if library is None:
            raise LibertyError(f"{self.source}:{self.last_line}: no library group")
        return library

    def statement(self, parent):
        head = self.take("a group")
        if head[0] != "word":
            self.fail(head, f"cannot read {head[1]!r}")
        name = head[1]
        token = self.take(f"attribute {name}")

        # simple attribute
        if token[1] == ":":
            value = self.take(f"attribute {name}")
            if value[1] == ";":
                self.fail(value, f"attribute {name} has no value")
            if value[0] == "punctuation":
                self.fail(value, f"cannot read {value[1]!r} as the value of {name}")
            end = self.take(f"attribute {name}")
            if end[1] != ";":
                self.fail(end, f"attribute {name} is not closed by a semicolon (found {end[1]!r})")
            if parent is None:
                self.fail(head, f"attribute {name} stands outside the library group")
            if name in parent.attributes:
                first = parent.attribute_lines[name]
                self.fail(head, f"{name} is given twice in {parent.label()} (first at line {first})")
            parent.attributes[name] = unquote(value)
            parent.attribute_lines[name] = head[2]
            return None

        if token[1] == ";":
            self.fail(token, f"attribute {name} has no value")
        if token[1] != "(":
            self.fail(head, f"cannot read {name!r} followed by {token[1]!r}")
        arguments = self.arguments(name)
        end = self.take(f"{name} ({', '.join(arguments)})")

        # complex attribute
        if end[1] == ";":
            if parent is None:
                self.fail(head, f"attribute {name} stands outside the library group")
            parent.complex_attributes.append((name, arguments, head[2]))
            return None

        # group
        if end[1] != "{":
            self.fail(end, f"{name} ({', '.join(arguments)}) is followed by {end[1]!r}, not by ; or {{")
        group = Group(name, arguments, self.source, head[2], parent)
        while True:
            token = self.peek()
            if token is None:
                raise LibertyError(
                    f"{self.source}:{self.last_line}: file ends inside {name} ({', '.join(arguments)}),"
                    f" which opens at line {head[2]}"
                )
            if token[1] == "}":
                self.position += 1
                break
            self.statement(group)
        if parent is not None:
            parent.groups.append(group)
        return group

    def arguments(self, name):
        found = []
        if self.peek() is not None and self.peek()[1] == ")":
            self.position += 1
            return found
        while True:
            value = self.take(f"the arguments of {name}")
            if value[0] == "punctuation":
                self.fail(value, f"cannot read {value[1]!r} in the arguments of {name}")
            found.append(unquote(value))
            end = self.take(f"the arguments of {name}")
            if end[1] == ")":
                return found
            if end[1] != ",":
                self.fail(end, f"cannot read {end[1]!r} in the arguments of {name}")


def parse(text, source="<text>"):
    """The library group of a Liberty text, with every attribute and child group."""
    return Parser(text, str(source)).library()


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}:0: no Liberty file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}:0: cannot read ({error})") from error
    return parse(text, path)


# units

def check_units(library):
    """Refuse a library whose units are not those of the project's dialect."""
    for name, expected in UNITS.items():
        value = library.require(name)
        if value.replace(" ", "").lower() != expected.lower():
            line = library.attribute_lines[name]
            raise LibertyError(f"{library.where(line)}: {name} is {value!r}, expected {expected!r}")
    loads = library.complex("capacitive_load_unit")
    if len(loads) != 1:
        raise LibertyError(f"{library.where()}: library {library.name} has {len(loads)} capacitive_load_unit")
    if tuple(value.strip().lower() for value in loads[0]) != LOAD_UNIT:
        raise LibertyError(f"{library.where()}: capacitive_load_unit is {tuple(loads[0])}, expected (1,pf)")


# look-ups

def one(groups, what, owner):
    if not groups:
        raise LibertyError(f"{owner.where()}: {owner.label()} has no {what}")
    if len(groups) > 1:
        raise LibertyError(f"{groups[1].where()}: {owner.label()} has {what} twice")
    return groups[0]


def cell(library, name):
    return one([g for g in library.children("cell") if name in g.names], f"cell {name}", library)


def cells(library):
    return [g.name for g in library.children("cell")]


def pin(cell_group, name):
    return one([g for g in cell_group.children("pin") if name in g.names], f"pin {name}", cell_group)


def pins(cell_group, direction=None):
    found = cell_group.children("pin")
    if direction is not None:
        found = [g for g in found if g.get("direction") == direction]
    return found


def related_pins(group):
    return group.get("related_pin", "").split()


def timing_type(group):
    return group.get("timing_type", "combinational")


def timing(pin_group, related_pin=None, kind=None):
    """Timing groups of a pin, chosen by related pin and timing type."""
    found = pin_group.children("timing")
    if related_pin is not None:
        found = [g for g in found if related_pin in related_pins(g)]
    if kind is not None:
        found = [g for g in found if timing_type(g) == kind]
    return found


def internal_power(pin_group, related_pin=None):
    found = pin_group.children("internal_power")
    if related_pin is not None:
        found = [g for g in found if related_pin in related_pins(g)]
    return found


# tables

def numbers(arguments, where, what):
    found = []
    for argument in arguments:
        for item in argument.split(","):
            try:
                number = float(item)
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                raise LibertyError(f"{where}: {what} holds {item.strip()!r}, not a number")
            found.append(number)
    return found


def template(library, name, where, label):
    found = [g for g in library.groups if g.kind in TEMPLATES and g.name == name]
    if not found:
        raise LibertyError(f"{where}: {label} uses table template {name}, which is not defined")
    return found[0]


def has_table(group, kind):
    return bool(group.children(kind))


def table(group, kind):
    """A table of a timing or power group as numpy arrays."""
    table_group = one(group.children(kind), kind, group)
    where = table_group.where()
    label = f"{group.label()} {kind}"

    # take the variables, and the indexes the table does not give, from its template
    variables = ()
    defaults = {}
    if table_group.name != "scalar":
        shape = template(group.library, table_group.name, where, label)
        variables = tuple(shape.get(f"variable_{n}") for n in (1, 2, 3) if f"variable_{n}" in shape.attributes)
        for index in ("index_1", "index_2"):
            if shape.complex(index):
                defaults[index] = shape.complex(index)[0]

    indexes = []
    for index in ("index_1", "index_2"):
        given = table_group.complex(index)
        arguments = given[0] if given else defaults.get(index)
        if arguments is None:
            indexes.append(np.array([]))
            continue
        values = np.array(numbers(arguments, where, f"{label} {index}"))
        if len(values) == 0 or np.any(np.diff(values) <= 0):
            raise LibertyError(f"{where}: {label} {index} is not increasing")
        indexes.append(values)
    index_1, index_2 = indexes

    # read the rows
    rows = table_group.complex("values")
    if len(rows) != 1:
        raise LibertyError(f"{where}: {label} has {len(rows)} values attributes")
    rows = [numbers([row], where, f"{label} values") for row in rows[0]]
    if len(index_2):
        shape = (len(index_1), len(index_2))
    elif len(index_1):
        shape = (1, len(index_1))
    else:
        shape = (1, 1)
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        sizes = ", ".join(str(len(row)) for row in rows)
        raise LibertyError(f"{where}: {label} has rows of {sizes} values, its indexes give {shape[0]} by {shape[1]}")
    values = np.array(rows)
    if not len(index_2):
        values = values.reshape(-1) if len(index_1) else values.reshape(())
    return Table(index_1, index_2, values, variables, where, label)


def grid_position(index, value):
    matches = np.flatnonzero(np.isclose(index, value, rtol=GRID_TOLERANCE, atol=0))
    return int(matches[0]) if len(matches) == 1 else None


def slew_by_load(found):
    """Refuse a table that is not indexed by input slew, then load."""
    if found.values.ndim != 2:
        raise LibertyError(f"{found.where}: {found.label} is not a table of input slew by load")
    variables = tuple(found.variables) + (None, None)
    if variables[0] not in SLEW_VARIABLES:
        raise LibertyError(f"{found.where}: {found.label} has {variables[0]} as index_1, not the input slew")
    if variables[1] not in LOAD_VARIABLES:
        raise LibertyError(f"{found.where}: {found.label} has {variables[1]} as index_2, not the load")


def value_at(found, slew, load):
    """The table value at a grid point of input slew (ns) and load (pF), never interpolated."""
    slew_by_load(found)
    row = grid_position(found.index_1, slew)
    if row is None:
        raise LibertyError(f"{found.where}: {found.label} has no point at input slew {slew:g} ns")
    column = grid_position(found.index_2, load)
    if column is None:
        raise LibertyError(f"{found.where}: {found.label} has no point at load {load:g} pF")
    return float(found.values[row, column])


def bracket(index, value, where, what):
    """The grid interval that holds a value, and the value's share of the way across it."""
    if not index[0] <= value <= index[-1]:
        raise LibertyError(f"{where} has no interval around {what}, which lies outside {index[0]:g} to {index[-1]:g}")
    if len(index) == 1:
        return 0, 0, 0.0
    upper = min(int(np.searchsorted(index, value, side="right")), len(index) - 1)
    lower = upper - 1
    return lower, upper, float((value - index[lower]) / (index[upper] - index[lower]))


def value_between(found, slew, load):
    """The table value at any input slew (ns) and load (pF) inside its grid, bilinear as in static timing."""
    slew_by_load(found)
    where = f"{found.where}: {found.label}"
    top, bottom, down = bracket(found.index_1, slew, where, f"input slew {slew:g} ns")
    left, right, across = bracket(found.index_2, load, where, f"load {load:g} pF")
    upper = (1 - across) * found.values[top, left] + across * found.values[top, right]
    lower = (1 - across) * found.values[bottom, left] + across * found.values[bottom, right]
    return float((1 - down) * upper + down * lower)
