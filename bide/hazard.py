"""Unit-delay hazard analysis of a gate network."""

import itertools
from dataclasses import dataclass

import networkx as nx
import numpy as np

from bide import logic


class HazardError(ValueError):
    pass


@dataclass(frozen=True)
class Gate:
    """One cell of the network: its output pin and net, and the net on each input pin."""
    name: str
    cell: str
    inputs: tuple
    output: str
    net: str


@dataclass(frozen=True)
class Count:
    """Transitions beyond the first of one gate's output, summed over the changes."""
    gate: str
    extra: int
    removed: int = 0
    passed: int = 0
    frozen: bool = False


def gates_of(instances, control):
    """Gates of a list of instances, each with one output; a tie's outputs become constant nets.

    control names the net of the frozen gates' C pins, which the analysis drives itself.
    """
    gates, constants = [], {}
    for instance in instances:
        try:
            cell = logic.cell_logic(instance.cell)
        except logic.LogicError as error:
            raise HazardError(f"{instance.name}: {error}") from error
        pins = dict(instance.pins)
        missing = [pin for pin in list(cell.inputs) + list(cell.outputs) if pin not in pins]
        unknown = [pin for pin in pins if pin not in cell.inputs and pin not in cell.outputs]
        if missing or unknown:
            raise HazardError(f"{instance.name}: pins {', '.join(missing + unknown)} do not match {instance.cell}")
        if cell.sequential or cell.physical:
            raise HazardError(f"{instance.name}: {instance.cell} is not a combinational gate")
        if cell.constant:
            for pin, text in cell.outputs.items():
                constants[pins[pin]] = logic.Expression(text)({})
            continue
        if len(cell.outputs) != 1:
            raise HazardError(f"{instance.name}: {instance.cell} has more than one output")
        (output,) = cell.outputs
        inputs = tuple((pin, pins[pin]) for pin in cell.inputs)
        gates.append(Gate(instance.name, instance.cell, inputs, output, pins[output]))
    if control in constants:
        raise HazardError(f"the control net {control} is tied")
    return gates, constants


def order(gates, primaries):
    """Gates in an order where each follows the drivers of its inputs."""
    drivers = {}
    for gate in gates:
        if gate.net in drivers or gate.net in primaries:
            raise HazardError(f"net {gate.net} has more than one driver")
        drivers[gate.net] = gate
    graph = nx.DiGraph()
    graph.add_nodes_from(gate.name for gate in gates)
    for gate in gates:
        for pin, net in gate.inputs:
            if net in drivers:
                graph.add_edge(drivers[net].name, gate.name)
            elif net not in primaries:
                raise HazardError(f"{gate.name}: input {pin} on net {net} has no driver")
    try:
        cycle = nx.find_cycle(graph)
    except nx.NetworkXNoCycle:
        by_name = {gate.name: gate for gate in gates}
        return [by_name[name] for name in nx.lexicographical_topological_sort(graph)]
    raise HazardError(f"combinational loop through {', '.join(edge[0] for edge in cycle)}")


class Network:
    """A combinational network of bf33 gates, with primary inputs and a control net for frozen gates."""

    def __init__(self, instances, inputs, control):
        self.inputs = tuple(inputs)
        self.control = control
        self.gates, self.constants = gates_of(instances, control)
        primaries = set(self.inputs) | set(self.constants) | {control}
        self.gates = order(self.gates, primaries)
        self.frozen = {gate.name for gate in self.gates if control in dict(gate.inputs).values()}
        for gate in self.gates:
            if gate.name in self.frozen and not logic.cell_logic(gate.cell).three_state:
                raise HazardError(f"{gate.name}: {gate.cell} on the control net cannot freeze")
        self.tables = {gate.cell: _table(gate.cell, gate.output) for gate in self.gates}

    def settle(self, levels):
        """Every net at rest for these primary input levels, with the control high."""
        nets = {**self.constants, **levels, self.control: 1}
        for gate in self.gates:
            nets[gate.net] = int(self._evaluate(gate, nets, None))
        return nets

    def _evaluate(self, gate, nets, held):
        function, floating = self.tables[gate.cell]
        index = 0
        for _, net in gate.inputs:
            index = index * 2 + nets[net]
        if held is None:
            return function[index]
        return np.where(floating[index], held, function[index])

    def walk(self, pairs, frozen=False):
        """Level of every gate output at each unit step after the inputs move, one column a change.

        Each gate takes the value of its function one unit after its inputs. With frozen true, the
        control net stays low until the network is at rest, so that a frozen gate can rise but otherwise
        holds, and then rises, which releases them.
        """
        columns = len(pairs)
        nets = {net: np.full(columns, level, dtype=np.int64) for net, level in self.constants.items()}
        # settle each starting level once, since 240 changes start from 16 of them
        settled = {}
        for before, _ in pairs:
            key = tuple(sorted(before.items()))
            if key not in settled:
                settled[key] = self.settle(before)
        rest = [settled[tuple(sorted(before.items()))] for before, _ in pairs]
        for gate in self.gates:
            nets[gate.net] = np.array([levels[gate.net] for levels in rest], dtype=np.int64)
        for net in self.inputs:
            nets[net] = np.array([after[net] for _, after in pairs], dtype=np.int64)
        released = np.full(columns, not frozen)
        nets[self.control] = released.astype(np.int64)
        trace = {gate.net: [nets[gate.net]] for gate in self.gates}

        # a network of n gates is at rest after n steps, so more than twice that is a loop
        for _ in range(2 * len(self.gates) + 2):
            after = {gate.net: self._evaluate(gate, nets, nets[gate.net]) for gate in self.gates}
            moved = np.zeros(columns, dtype=bool)
            for gate in self.gates:
                moved |= after[gate.net] != nets[gate.net]
            if not moved.any() and released.all():
                return {net: np.array(levels) for net, levels in trace.items()}
            released |= ~moved
            nets.update(after)
            nets[self.control] = released.astype(np.int64)
            for gate in self.gates:
                trace[gate.net].append(nets[gate.net])
        raise HazardError("the network does not come to rest")


def _table(cell, output):
    """Output level and floating flag of a cell for every level of its inputs, from its logic."""
    cell_logic = logic.cell_logic(cell)
    function = cell_logic.function(output)
    condition = cell_logic.three_state.get(output)
    levels, floating = [], []
    for values in itertools.product((0, 1), repeat=len(cell_logic.inputs)):
        pins = dict(zip(cell_logic.inputs, values))
        levels.append(function(pins))
        floating.append(bool(condition and logic.Expression(condition)(pins)))
    return np.array(levels, dtype=np.int64), np.array(floating)


def extra_transitions(trace):
    """Transitions beyond the first in each column of a trace."""
    moves = (np.diff(trace, axis=0) != 0).sum(axis=0)
    return np.maximum(moves - 1, 0)


def changes(inputs):
    """All ordered pairs of different input levels, 240 for four inputs."""
    values = list(itertools.product((0, 1), repeat=len(inputs)))
    return [(dict(zip(inputs, before)), dict(zip(inputs, after)))
            for before in values for after in values if before != after]


def analyse(network, pairs=None):
    """Transitions beyond the first of every gate over the changes, and at each frozen gate those
    that freezing removes (the output pulled low and back) and those that it passes (an output that
    rises and falls back, whose fall waits for the release)."""
    pairs = changes(network.inputs) if pairs is None else pairs
    free = network.walk(pairs)
    held = network.walk(pairs, frozen=True) if network.frozen else {}
    counts = []
    for gate in network.gates:
        extra = int(extra_transitions(free[gate.net]).sum())
        if gate.name in network.frozen:
            passed = int(extra_transitions(held[gate.net]).sum())
            counts.append(Count(gate.name, extra, extra - passed, passed, True))
        else:
            counts.append(Count(gate.name, extra))
    return counts


def share(counts):
    """Share of the frozen gates' extra transitions that freezing removes, None where they have none."""
    extra = sum(count.extra for count in counts if count.frozen)
    if not extra:
        return None
    return sum(count.removed for count in counts if count.frozen) / extra
