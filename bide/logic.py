"""Cell logic and the timing arcs it implies."""

import itertools
import re
from collections import deque
from dataclasses import dataclass, field


class LogicError(ValueError):
    pass


# Liberty function syntax
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")
OPERATORS = set("!'^&*|+")


@dataclass(frozen=True)
class Expression:
    text: str

    def pins(self):
        return sorted(set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", self.text)))

    def __call__(self, levels):
        tokens = _tokens(self.text)
        value, rest = _parse_or(tokens, levels)
        if rest:
            raise LogicError(f"function {self.text!r}: cannot read {''.join(t[1] for t in rest)!r}")
        return value


def _tokens(text):
    found = []
    position = 0
    while position < len(text.rstrip()):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise LogicError(f"function {text!r}: cannot read it")
        name, constant, symbol = match.groups()
        if name:
            found.append(("pin", name))
        elif constant:
            found.append(("constant", constant))
        elif symbol in OPERATORS or symbol in "()":
            found.append(("symbol", symbol))
        else:
            raise LogicError(f"function {text!r}: unknown symbol {symbol!r}")
        position = match.end()
    return found


def _parse_or(tokens, levels):
    value, tokens = _parse_and(tokens, levels)
    while tokens and tokens[0] in (("symbol", "|"), ("symbol", "+")):
        right, tokens = _parse_and(tokens[1:], levels)
        value = value | right
    return value, tokens


def _parse_and(tokens, levels):
    value, tokens = _parse_xor(tokens, levels)
    while tokens and tokens[0] in (("symbol", "&"), ("symbol", "*")):
        right, tokens = _parse_xor(tokens[1:], levels)
        value = value & right
    return value, tokens


# Liberty binds ^ tighter than &
def _parse_xor(tokens, levels):
    value, tokens = _parse_not(tokens, levels)
    while tokens and tokens[0] == ("symbol", "^"):
        right, tokens = _parse_not(tokens[1:], levels)
        value = value ^ right
    return value, tokens


def _parse_not(tokens, levels):
    if not tokens:
        raise LogicError("function ends early")
    kind, text = tokens[0]
    if (kind, text) == ("symbol", "!"):
        value, tokens = _parse_not(tokens[1:], levels)
        value = 1 - value
    elif (kind, text) == ("symbol", "("):
        value, tokens = _parse_or(tokens[1:], levels)
        if not tokens or tokens[0] != ("symbol", ")"):
            raise LogicError("function has an unclosed bracket")
        tokens = tokens[1:]
    elif kind == "pin":
        if text not in levels:
            raise LogicError(f"function names {text}, which has no level")
        value, tokens = int(levels[text]), tokens[1:]
    elif kind == "constant":
        value, tokens = int(text), tokens[1:]
    else:
        raise LogicError(f"function has {text!r} where a term belongs")
    while tokens and tokens[0] == ("symbol", "'"):
        value, tokens = 1 - value, tokens[1:]
    return value, tokens


# What a cell is in a row: a logic cell, a well tap, or a fill that carries the row across a gap
KINDS = ("logic", "tap", "fill")


@dataclass(frozen=True)
class CellLogic:
    """Inputs, output functions, three-state conditions and internal nodes with their next state.

    kind is one of KINDS. A tap or a fill has no pins but its rails, so it has no logic. A logic cell
    with no inputs, such as a tie, has fixed output levels and neither internal nodes nor three-state outputs.
    steer gives inner nets of the schematic their level in each state, as a function of the internal
    nodes, where the outputs alone do not steer an operating point into the state held.
    """
    inputs: tuple
    outputs: dict
    three_state: dict = field(default_factory=dict)
    state: dict = field(default_factory=dict)
    kind: str = "logic"
    steer: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.kind not in KINDS:
            raise LogicError(f"kind {self.kind!r} is not one of {', '.join(KINDS)}")
        if self.kind != "logic" and (self.inputs or self.outputs or self.three_state or self.state):
            raise LogicError(f"a {self.kind} cell has no inputs, outputs or internal nodes")
        if self.kind == "logic" and not self.inputs and self.state:
            raise LogicError("a cell with no inputs has no internal nodes")
        if self.kind == "logic" and not self.inputs and self.three_state:
            raise LogicError("a cell with no inputs has no three-state outputs")
        for net, text in self.steer.items():
            unknown = [name for name in Expression(text).pins() if name not in self.state]
            if unknown:
                raise LogicError(f"the level of {net} names {', '.join(unknown)}, which are not internal nodes")

    @property
    def tap(self):
        return self.kind == "tap"

    @property
    def fill(self):
        return self.kind == "fill"

    @property
    def constant(self):
        """True for a logic cell with no inputs, whose outputs are fixed levels, such as a tie."""
        return self.kind == "logic" and not self.inputs

    @property
    def physical(self):
        """True for a cell that only builds the row, which synthesis must neither use nor touch."""
        return self.kind != "logic"

    def function(self, output):
        return Expression(self.outputs[output])

    @property
    def sequential(self):
        return bool(self.state)


# Liberty timing types of the edges that move an output
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")

# Logic of the built cells, with functions in Liberty syntax
CELLS = {
    "bf33_inv_1": CellLogic(inputs=("A",), outputs={"Y": "!A"}),
    "bf33_buf_1": CellLogic(inputs=("A",), outputs={"Y": "A"}),
    "bf33_buf_4": CellLogic(inputs=("A",), outputs={"Y": "A"}),
    "bf33_dly_1": CellLogic(inputs=("A",), outputs={"Y": "A"}),
    "bf33_fnor2_1": CellLogic(inputs=("A", "B", "C"), outputs={"Y": "!(A|B)"}, three_state={"Y": "(A|B)&!C"}),
    "bf33_faoi21_1": CellLogic(inputs=("A1", "A2", "B", "C"), outputs={"Y": "!(A1&A2 | B)"},
                               three_state={"Y": "(A1&A2 | B)&!C"}),
    "bf33_nand2_1": CellLogic(inputs=("A", "B"), outputs={"Y": "!(A&B)"}),
    "bf33_fnand2_1": CellLogic(inputs=("A", "B", "C"), outputs={"Y": "!(A&B)"}, three_state={"Y": "A&B&!C"}),
    "bf33_c2_1": CellLogic(inputs=("A", "B"), outputs={"Y": "IQ"}, state={"IQ": "A&B | (A|B)&IQ"}),
    "bf33_c2r_1": CellLogic(inputs=("A", "B", "R"), outputs={"Y": "IQ"}, state={"IQ": "!R & (A&B | (A|B)&IQ)"}),
    # With both requests high, the grant that was not given stays refused. The race of two requests
    # that rise together has no next state here, because one input moves at a time.
    "bf33_mutex2_1": CellLogic(inputs=("R1", "R2"), outputs={"G1": "IQ1", "G2": "IQ2"},
                               state={"IQ1": "R1 & !IQ2", "IQ2": "R2 & !IQ1"},
                               steer={"o1": "!IQ1", "o2": "!IQ2"}),
    "bf33_tie_1": CellLogic(inputs=(), outputs={"HI": "1", "LO": "0"}),
    "bf33_tap_1": CellLogic(inputs=(), outputs={}, kind="tap"),
    "bf33_fill_1": CellLogic(inputs=(), outputs={}, kind="fill"),
    "bf33_fill_2": CellLogic(inputs=(), outputs={}, kind="fill"),
}


def cell_logic(cell):
    if cell not in CELLS:
        raise LogicError(f"{cell}: no logic description")
    return CELLS[cell]


def states(pins):
    """Every assignment of 0 and 1 to the pins, in counting order."""
    for levels in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, levels))


# states of a cell with internal nodes and three-state outputs

@dataclass(frozen=True)
class CellState:
    """Input levels, internal node levels, and output levels, held where the output floats."""
    inputs: tuple
    nodes: tuple = ()
    outputs: tuple = ()
    floating: frozenset = frozenset()

    @property
    def levels(self):
        return {**dict(self.inputs), **dict(self.nodes)}

    def output(self, pin):
        return dict(self.outputs)[pin]


def _check_names(cell, logic_of):
    known = set(logic_of.inputs) | set(logic_of.state)
    texts = list(logic_of.outputs.items()) + list(logic_of.three_state.items()) + list(logic_of.state.items())
    for name, text in texts:
        unknown = [pin for pin in Expression(text).pins() if pin not in known]
        if unknown:
            raise LogicError(f"{cell}: function of {name} names {', '.join(unknown)}, which are not inputs")
    extra = [pin for pin in logic_of.three_state if pin not in logic_of.outputs]
    if extra:
        raise LogicError(f"{cell}: three_state of {', '.join(extra)}, which are not outputs")


def next_nodes(logic_of, inputs, nodes):
    """The internal nodes once they stop moving at these inputs, or None where they race for ever."""
    # n nodes have 2 ** n states, so a walk that has not stopped by then is a loop
    for _ in range(2 ** len(nodes) + 1):
        after = {node: Expression(text)({**inputs, **nodes}) for node, text in logic_of.state.items()}
        if after == nodes:
            return nodes
        nodes = after
    return None


def settle(cell, inputs, previous=None):
    """The cell's state once its inputs have taken these levels, from the previous state."""
    logic_of = cell_logic(cell)
    _check_names(cell, logic_of)
    nodes = dict(previous.nodes) if previous else {node: 0 for node in logic_of.state}
    nodes = next_nodes(logic_of, inputs, nodes)
    if nodes is None:
        raise LogicError(f"{cell}: internal nodes do not settle at {inputs}")
    levels = {**inputs, **nodes}
    outputs, floating = {}, set()
    for pin, text in logic_of.outputs.items():
        condition = logic_of.three_state.get(pin)
        if condition and Expression(condition)(levels):
            floating.add(pin)
            outputs[pin] = previous.output(pin) if previous else 0
        else:
            outputs[pin] = Expression(text)(levels)
    ordered = tuple((pin, inputs[pin]) for pin in logic_of.inputs)
    return CellState(ordered, tuple(sorted(nodes.items())), tuple(sorted(outputs.items())), frozenset(floating))


def power_up(cell):
    """Every input low and every internal node at 0, as Liberty takes a state at power-up."""
    return settle(cell, {pin: 0 for pin in cell_logic(cell).inputs})


def toggle(cell, state, pin):
    inputs = dict(state.inputs)
    inputs[pin] = 1 - inputs[pin]
    return settle(cell, inputs, state)


@dataclass(frozen=True)
class Toggle:
    """One input edge that moves an output, into a level or out of Z (enable) or into Z (disable)."""
    cell: str
    related: str
    rising: bool
    output: str
    kind: str
    output_rising: bool
    start: CellState

    @property
    def side(self):
        return tuple(sorted((pin, level) for pin, level in self.start.inputs if pin != self.related))

    @property
    def sense(self):
        if self.kind == "combinational":
            return "positive_unate" if self.rising == self.output_rising else "negative_unate"
        return "positive_unate" if self.rising else "negative_unate"

    @property
    def name(self):
        kinds = {"combinational": "", "three_state_enable": "_enable", "three_state_disable": "_disable"}
        held = "".join(f"_{pin}{level}" for pin, level in self.side)
        return f"{self.related}{'r' if self.rising else 'f'}_{self.output}{kinds[self.kind]}{held}"

    def when(self):
        return when(self.side)

    def end(self):
        return toggle(self.cell, self.start, self.related)


def classify(before, after, output):
    """Kind of an output's move and whether it counts as rising, or None where it does not move."""
    old, new = before.output(output), after.output(output)
    if output in after.floating:
        if output in before.floating:
            return None
        # 0 to Z takes the rise tables of a disable arc, 1 to Z the fall tables
        return "three_state_disable", old == 0
    if output in before.floating:
        return ("three_state_enable", new == 1) if new != old else None
    return ("combinational", new == 1) if new != old else None


def reachable(cell):
    """Every state reachable from power-up, with the shortest input sequence to each."""
    first = power_up(cell)
    paths = {first: ()}
    queue = deque([first])
    while queue:
        state = queue.popleft()
        for pin in cell_logic(cell).inputs:
            after = toggle(cell, state, pin)
            if after not in paths:
                paths[after] = paths[state] + (pin,)
                queue.append(after)
    return paths


def toggles(cell):
    """Every distinct input edge that moves an output, each from the first state that shows it."""
    logic_of = cell_logic(cell)
    found = {}
    for state in reachable(cell):
        for pin in logic_of.inputs:
            after = toggle(cell, state, pin)
            for output in logic_of.outputs:
                moved = classify(state, after, output)
                if moved is None:
                    continue
                edge = Toggle(cell, pin, not dict(state.inputs)[pin], output, moved[0], moved[1], state)
                found.setdefault((edge.related, edge.rising, edge.output, edge.kind, edge.side), edge)
    return list(found.values())


def timing_sense(edges):
    """One sense for the edges of a timing group, non_unate where they disagree."""
    senses = {edge.sense for edge in edges}
    if not senses:
        raise LogicError("no arcs")
    return senses.pop() if len(senses) == 1 else "non_unate"


def when(levels):
    """A Liberty condition from (pin, level) pairs, empty for none."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels)


def arc_edges(cell):
    """Output directions (True for rising) that each combinational arc of the cell takes, keyed by
    related pin, output and when condition. Only a racing cell splits its arcs by side state."""
    split = races(cell)
    found = {}
    for edge in toggles(cell):
        if edge.kind == "combinational":
            found.setdefault((edge.related, edge.output, edge.when() if split else ""), set()).add(edge.output_rising)
    return found


def races(cell):
    """True for a cell whose internal nodes can race without settling, as a mutex's grants do."""
    return bool(cell_logic(cell).state) and any("X" in after for _, _, after in statetable(cell))


def statetable(cell):
    """Liberty statetable rows of all internal nodes together: input levels, their present levels, next levels.

    A row whose next levels do not hang on the present ones gives "-" for them, and one where no node
    moves gives N. Otherwise each present state has its own row, with N for a node that keeps its level
    and X for nodes that race without settling.
    """
    logic_of = cell_logic(cell)
    _check_names(cell, logic_of)
    nodes = list(logic_of.state)
    level = {0: "L", 1: "H"}
    rows = []
    for levels in states(logic_of.inputs):
        inputs = " ".join(level[levels[pin]] for pin in logic_of.inputs)
        present = list(states(nodes))
        after = [next_nodes(logic_of, levels, dict(now)) for now in present]
        if None not in after and all(a == after[0] for a in after):
            rows.append((inputs, " ".join("-" for _ in nodes), " ".join(level[after[0][n]] for n in nodes)))
        elif all(a == now for a, now in zip(after, present)):
            rows.append((inputs, " ".join("-" for _ in nodes), " ".join("N" for _ in nodes)))
        else:
            for now, then in zip(present, after):
                moved = ["X" if then is None else "N" if then[n] == now[n] else level[then[n]] for n in nodes]
                rows.append((inputs, " ".join(level[now[n]] for n in nodes), " ".join(moved)))
    return rows
