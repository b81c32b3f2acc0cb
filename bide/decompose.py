"""Search of the F-Gate networks of bf33_frz16."""

import argparse
import collections
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bide import frz16, hazard, logic

FGATES = ("bf33_fnand2_1", "bf33_fnor2_1", "bf33_faoi21_1")
RESTORE = "bf33_inv_1"
CONTROL_PIN = "C"
FRONT = 8
LEAST_OF_EACH = 3
MINTERMS = 16
FULL = (1 << MINTERMS) - 1


class SearchError(ValueError):
    pass


# truth tables over the 16 levels of a[0], a[1], b[0], b[1]

def input_table(bit):
    return sum(1 << value for value in range(MINTERMS) if (value >> bit) & 1)


def product_tables():
    """One table for each bit of y = a * b."""
    tables = [0] * len(frz16.OUTPUTS)
    for value in range(MINTERMS):
        product = (value & 3) * (value >> 2)
        for bit in range(len(tables)):
            if (product >> bit) & 1:
                tables[bit] |= 1 << value
    return tables


@dataclass(frozen=True)
class Kind:
    """An F-Gate with its control high: data pins, output table and the data pins that can be swapped."""
    cell: str
    pins: tuple
    output: str
    table: tuple
    swaps: tuple

    def apply(self, functions):
        """Output table for these input tables, one a data pin."""
        result = 0
        for levels, level in zip(itertools.product((0, 1), repeat=len(self.pins)), self.table):
            if not level:
                continue
            term = FULL
            for function, bit in zip(functions, levels):
                term &= function if bit else FULL ^ function
            result |= term
        return result


def kind_of(cell):
    cell_logic = logic.cell_logic(cell)
    if CONTROL_PIN not in cell_logic.inputs or len(cell_logic.outputs) != 1:
        raise SearchError(f"{cell} is not an F-Gate with pin {CONTROL_PIN}")
    pins = tuple(pin for pin in cell_logic.inputs if pin != CONTROL_PIN)
    (output,) = cell_logic.outputs
    function = cell_logic.function(output)
    table = tuple(function({**dict(zip(pins, levels)), CONTROL_PIN: 1})
                  for levels in itertools.product((0, 1), repeat=len(pins)))
    kind = Kind(cell, pins, output, table, ())

    # pins whose exchange leaves the output as it is
    plain = [input_table(index) for index in range(len(pins))]
    swaps = []
    for first, second in itertools.combinations(range(len(pins)), 2):
        exchanged = list(plain)
        exchanged[first], exchanged[second] = plain[second], plain[first]
        if kind.apply(exchanged) == kind.apply(plain):
            swaps.append((first, second))
    return Kind(cell, pins, output, table, tuple(swaps))


def canonical(kind, inputs):
    """Inputs with each pair of swappable pins in ascending order."""
    inputs = list(inputs)
    for first, second in kind.swaps:
        if inputs[first] > inputs[second]:
            inputs[first], inputs[second] = inputs[second], inputs[first]
    return tuple(inputs)


def irredundant(kind, functions):
    """True when tying any one input to 0 or to 1 changes the gate's output."""
    output = kind.apply(functions)
    for index in range(len(functions)):
        for level in (0, FULL):
            tied = list(functions)
            tied[index] = level
            if kind.apply(tied) == output:
                return False
    return True


@dataclass(frozen=True)
class Signal:
    """A primary input or a front gate: its table, cell, input signals and level."""
    name: str
    table: int
    cell: str = ""
    inputs: tuple = ()
    level: int = 0


def front_gates(kinds, primaries):
    """Front gates of one and two levels, each irredundant, with the tables that no primary input or
    first-level gate already gives. A second-level gate takes at least one first-level gate."""
    seen = {signal.table for signal in primaries} | {0, FULL}
    first = _level(kinds, primaries, seen, 1)
    seen |= {signal.table for signal in first}
    second = _level(kinds, list(primaries) + first, seen, 2)
    return first, second


def _level(kinds, sources, seen, level):
    """Gates over the sources that take at least one gate of the level below, where there is one.

    On the first level a table is given by its first gate alone, so that each table there has one gate.
    """
    gates = []
    for kind in kinds:
        for chosen in itertools.permutations(sources, len(kind.pins)):
            names = tuple(signal.name for signal in chosen)
            if level > 1 and all(signal.level == 0 for signal in chosen):
                continue
            if canonical(kind, names) != names:
                continue
            functions = [signal.table for signal in chosen]
            table = kind.apply(functions)
            if table in seen or not irredundant(kind, functions):
                continue
            if level == 1:
                seen = seen | {table}
            gates.append(Signal(f"{'gh'[level - 1]}{len(gates)}", table, kind.cell, names, level))
    return gates


def last_inputs(kind, target, tables):
    """Every irredundant choice of input tables, in pin order, for which the gate gives target."""
    known = set(tables)
    found = set()
    for head in itertools.permutations(tables, len(kind.pins) - 1):
        # the last pin's level is fixed where the others leave the output open, and free elsewhere
        must_high, must_low, feasible = 0, 0, True
        for levels in itertools.product((0, 1), repeat=len(head)):
            where = FULL
            for function, bit in zip(head, levels):
                where &= function if bit else FULL ^ function
            if not where:
                continue
            base = 0
            for bit in levels:
                base = base * 2 + bit
            low, high = kind.table[2 * base], kind.table[2 * base + 1]
            wanted_high = target & where
            wanted_low = where & (FULL ^ target)
            if low == high:
                if (low and wanted_low) or (not low and wanted_high):
                    feasible = False
                    break
            elif high:
                must_high |= wanted_high
                must_low |= wanted_low
            else:
                must_high |= wanted_low
                must_low |= wanted_high
        if not feasible:
            continue
        free = FULL ^ must_high ^ must_low
        free_bits = [bit for bit in range(MINTERMS) if (free >> bit) & 1]
        if len(free_bits) > 12:
            lasts = [t for t in known if t & must_high == must_high and not t & must_low]
        else:
            lasts = []
            for chosen in itertools.product((0, 1), repeat=len(free_bits)):
                table = must_high | sum(1 << bit for bit, on in zip(free_bits, chosen) if on)
                if table in known:
                    lasts.append(table)
        for last in lasts:
            inputs = head + (last,)
            if len(set(inputs)) < len(inputs):
                continue
            if canonical(kind, inputs) != inputs or not irredundant(kind, inputs):
                continue
            assert kind.apply(inputs) == target
            found.add(inputs)
    return sorted(found)


@dataclass(frozen=True)
class Candidate:
    """Eight front gates and, for each output, the last-level cell and its input signals."""
    front: tuple
    last: tuple


def search(kinds=None, front=FRONT, least=LEAST_OF_EACH):
    """Every network of exactly front gates in front of the four last-level gates, with each F-Gate
    used at least least times over all of them."""
    kinds = kinds or [kind_of(cell) for cell in FGATES]
    primaries = [Signal(name, input_table(bit)) for bit, name in enumerate(frz16.DATA)]
    first, second = front_gates(kinds, primaries)
    primary_tables = {signal.table: signal for signal in primaries}
    first_by_table = {signal.table: signal for signal in first}
    second_by_table = collections.defaultdict(list)
    for signal in second:
        second_by_table[signal.table].append(signal)
    by_name = {signal.name: signal for signal in primaries + first + second}
    ids = {table: index for index, table in enumerate(list(first_by_table) + list(second_by_table))}
    tables = sorted(set(primary_tables) | set(ids))

    # last-level choices of each output, as input tables and ids of the front tables that they need
    outputs = []
    for bit, product in enumerate(product_tables()):
        choices = [(kind.cell, inputs) for kind in kinds for inputs in last_inputs(kind, FULL ^ product, tables)]
        needs = np.full((len(choices), 3), -1, dtype=np.int64)
        for row, (_, inputs) in enumerate(choices):
            for column, table in enumerate(inputs):
                needs[row, column] = ids.get(table, -1)
        outputs.append((bit, choices, needs))
        print(f"decompose: y[{bit}] has {len(choices)} last-level choices", flush=True)
    outputs.sort(key=lambda entry: len(entry[1]))

    def ways(table, assigned):
        """Ways to add the front gate of a table to the assigned ones: each a dict of id to signal."""
        if table in primary_tables or ids[table] in assigned:
            return [{}]
        if table in first_by_table:
            return [{ids[table]: first_by_table[table]}]
        found = []
        for signal in second_by_table[table]:
            added = {ids[table]: signal}
            for name in signal.inputs:
                source = by_name[name]
                if source.level == 1 and ids[source.table] not in assigned:
                    added[ids[source.table]] = source
            found.append(added)
        return found

    found = []

    def walk(level, assigned, last):
        if level == len(outputs):
            counts = collections.Counter([s.cell for s in assigned.values()] + [cell for cell, _ in last])
            if len(assigned) == front and all(counts[kind.cell] >= least for kind in kinds):
                order = sorted(zip([bit for bit, _, _ in outputs], last))
                found.append(Candidate(tuple(sorted(assigned.values(), key=lambda s: (s.level, s.name))),
                                       tuple(choice for _, choice in order)))
            return
        bit, choices, needs = outputs[level]
        budget = front - len(assigned)
        taken = np.zeros(len(ids) + 1, dtype=bool)
        taken[list(assigned)] = True
        taken[-1] = True
        missing = (~taken[needs]).sum(axis=1)
        for row in np.flatnonzero(missing <= budget):
            cell, inputs = choices[row]
            options = [ways(table, assigned) for table in inputs]
            for combination in itertools.product(*options):
                added = {}
                for part in combination:
                    added.update(part)
                if len(assigned) + len(added) > front:
                    continue
                grown = {**assigned, **added}

                # the gates still to come must bring every cell that is short
                counts = collections.Counter([s.cell for s in grown.values()] + [c for c, _ in last] + [cell])
                short = sum(max(0, least - counts[kind.cell]) for kind in kinds)
                if short > front - len(grown) + len(outputs) - level - 1:
                    continue
                sources = tuple(_source(table, grown, ids, primary_tables) for table in inputs)
                walk(level + 1, grown, last + [(cell, sources)])

    walk(0, {}, [])
    return found


def _source(table, assigned, ids, primary_tables):
    if table in primary_tables:
        return primary_tables[table]
    return assigned[ids[table]]


def instances(candidate, kinds):
    """The candidate as frz16 instances: front gates with C tied high, frozen last level, restoring inverters."""
    by_cell = {kind.cell: kind for kind in kinds}
    nets = {name: name for name in frz16.DATA}
    gates = []
    for index, signal in enumerate(candidate.front):
        nets[signal.name] = f"f{index}"
    for index, signal in enumerate(candidate.front):
        pins = dict(zip(by_cell[signal.cell].pins, (nets[name] for name in signal.inputs)))
        gates.append(frz16.gate(f"front{index}", signal.cell, **pins, C=frz16.TIE_HIGH,
                                **{by_cell[signal.cell].output: nets[signal.name]}))
    for bit, (cell, sources) in enumerate(candidate.last):
        kind = by_cell[cell]
        pins = dict(zip(kind.pins, (nets[source.name] for source in sources)))
        gates.append(frz16.gate(f"last{bit}", cell, **pins, C=frz16.CONTROL, **{kind.output: f"y{bit}_n"}))
    for bit, port in enumerate(frz16.OUTPUTS):
        gates.append(frz16.gate(f"restore{bit}", RESTORE, A=f"y{bit}_n", Y=port))
    return tuple(gates)


@dataclass(frozen=True)
class Score:
    """Hazard counts of one candidate over the 240 changes."""
    removed: int
    passed: int
    front: int
    listing: str

    @property
    def extra(self):
        return self.removed + self.passed

    @property
    def share(self):
        return self.removed / self.extra if self.extra else 0.0

    def key(self):
        # largest share first, then most removed, then fewest front glitches, then the listing
        return (-self.share, -self.removed, self.front, self.listing)


def listing(gates):
    return "; ".join(f"{gate.name} {gate.cell} " + " ".join(f"{pin}={net}" for pin, net in gate.pins)
                     for gate in gates)


def score(gates):
    network = hazard.Network(gates + frz16.TIE, frz16.DATA, frz16.CONTROL)
    counts = hazard.analyse(network)
    frozen = [count for count in counts if count.frozen]
    front = sum(count.extra for count in counts if not count.frozen and count.gate.startswith("front"))
    return Score(sum(c.removed for c in frozen), sum(c.passed for c in frozen), front, listing(gates))


def multiplies(gates):
    """True when the network gives y = a * b for every value of a and b."""
    network = hazard.Network(gates + frz16.TIE, frz16.DATA, frz16.CONTROL)
    for value in range(MINTERMS):
        nets = network.settle(frz16.data_levels(value))
        if sum(nets[port] << bit for bit, port in enumerate(frz16.OUTPUTS)) != (value & 3) * (value >> 2):
            return False
    return True


def ranked(scored):
    """Candidates as (score, gates) pairs, best first."""
    return sorted(scored, key=lambda entry: entry[0].key())


def run():
    kinds = [kind_of(cell) for cell in FGATES]
    candidates = search(kinds)
    print(f"decompose: {len(candidates)} networks of {FRONT} front gates", flush=True)
    scored = []
    for candidate in candidates:
        gates = instances(candidate, kinds)
        if not multiplies(gates):
            raise SearchError(f"a candidate does not multiply: {listing(gates)}")
        scored.append((score(gates), gates))
    return ranked(scored)


def table(entries, rows):
    """An RST list-table of the best rows, with the share of every candidate."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Rank", "     - Cells (fnand2, fnor2, faoi21)", "     - Last level (y[0] to y[3])",
             "     - Last level, removed",
             "     - Last level, passed", "     - Share removed", "     - Front gates, extra"]
    for rank, (result, gates) in enumerate(entries[:rows], 1):
        cells = collections.Counter(gate.cell for gate in gates)
        last = [gate.cell.removeprefix("bf33_f").removesuffix("_1") for gate in gates if gate.name.startswith("last")]
        lines += [f"   * - {rank}", f"     - {', '.join(str(cells[cell]) for cell in FGATES)}",
                  f"     - {', '.join(last)}", f"     - {result.removed}", f"     - {result.passed}", f"     - {100 * result.share:.1f}%",
                  f"     - {result.front}"]
    return "\n".join(lines) + "\n"


def report(entries, rows, generator):
    """The candidates page: a table of the best rows and the shares of all of them."""
    shares = collections.Counter(round(100 * result.share) for result, _ in entries)
    spread = ", ".join(f"{count} at {share}%" for share, count in sorted(shares.items(), reverse=True))
    best, _ = entries[0]
    lines = [f".. Written by {generator}, do not edit.", "",
             f"The search found {len(entries)} networks. The {min(rows, len(entries))} with the largest share "
             "of removed transitions at the last level are listed here, best first.", "",
             table(entries, rows),
             f"Shares over all {len(entries)} networks: {spread}.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rows", type=int, default=12)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    entries = run()
    args.out.write_text(report(entries, args.rows, "python -m bide.decompose"))
    best, gates = entries[0]
    print(f"decompose: wrote {args.out}, best share {100 * best.share:.1f}% "
          f"({best.removed} removed, {best.passed} passed)")
    for gate in gates:
        print(f"  {gate.name} {gate.cell} {' '.join(f'{pin}={net}' for pin, net in gate.pins)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
