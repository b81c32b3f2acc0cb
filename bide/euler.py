"""Column order of a cell's strips by Euler paths."""

import networkx as nx

from bide.layout import Break, LayoutError, line_up, place_strip


def strip_graph(devices):
    """The devices of one strip as a multigraph: a node per terminal net, an edge per device."""
    graph = nx.MultiGraph()
    for device in devices:
        graph.add_edge(device.drain, device.source, key=device.name, gate=device.gate)
    return graph


def least_trails(graph):
    """How many trails cover every edge: half the odd nodes of each component, and at least one."""
    count = 0
    for component in nx.connected_components(graph):
        odd = sum(1 for node in component if graph.degree(node) % 2)
        count += max(1, odd // 2)
    return count


def trails(graph):
    """Every strip that covers the graph with the fewest trails, as item lists.

    A strip alternates terminal nets and gate nets. Where one trail ends and the next begins, a Break
    stands in place of the terminal. Parallel edges of one gate are interchangeable, so each step
    tries one of them.
    """
    if graph.number_of_edges() == 0:
        raise LayoutError("a strip needs at least one device")
    budget = least_trails(graph)
    edges = list(graph.edges(keys=True, data="gate"))
    found = set()

    def walk(node, used, items, count):
        if len(used) == len(edges):
            found.add(tuple(items))
            return
        tried = set()
        for left, right, key, gate in edges:
            if key in used or node not in (left, right):
                continue
            other = right if left == node else left
            if (other, gate) in tried:
                continue
            tried.add((other, gate))
            walk(other, used | {key}, items + [gate, other], count)
        if not tried and count < budget:
            for start in sorted({end for left, right, key, _ in edges if key not in used for end in (left, right)}):
                walk(start, used, items[:-1] + [Break(items[-1], start)], count + 1)

    for start in sorted(graph.nodes):
        walk(start, frozenset(), [start], 1)
    return sorted(found, key=repr)


def uncontacted(items, other, ports, gates):
    """Replace by None each inner node that needs no contact: a net of this strip alone, between two gates."""
    terminals = [item for item in items[0::2] if not isinstance(item, Break)]
    terminals += [item for item in other[0::2] if not isinstance(item, Break)]
    result = list(items)
    for index in range(2, len(items) - 2, 2):
        net = items[index]
        if isinstance(net, Break) or net in ports or net in gates or net in ("VDD", "VSS"):
            continue
        if terminals.count(net) == 1:
            result[index] = None
    return tuple(result)


def contacts(items, spans, x0, length, widths):
    """x of each terminal's contact by net, for a strip placed at x0 with spans."""
    terminals, _, _ = place_strip(x0, items, length, spans, widths)
    found = {}
    for net, _, _, x in terminals:
        if net is not None:
            found.setdefault(net, []).append(x)
    return found


def strip_widths(items, devices):
    """Each gate's width in a strip, from a device of that gate between the same nets, each device once."""
    found = []
    free = list(devices)
    for index in range(len(items) // 2):
        left, right = items[2 * index], items[2 * index + 2]
        left = left.right if isinstance(left, Break) else left
        right = right.left if isinstance(right, Break) else right
        match = next((d for d in free if d.gate == items[2 * index + 1] and {d.drain, d.source} == {left, right}), None)
        if match is None:
            raise LayoutError(f"no free device on gate {items[2 * index + 1]} between {left} and {right}")
        free.remove(match)
        found.append(match.w)
    return found


def euler_strips(sub):
    """The n and p strips of a cell, each an Euler path of its devices, lined up with the fewest breaks.

    Among the pairs whose shared gates can share columns, the narrowest is taken, then the one with
    the fewest contacts on signal nets (the least diffusion on switching nodes), then the one whose
    nets found in both strips lie nearest above each other, then the one whose gates come first in
    the port order.
    """
    n_devices = [d for d in sub.devices if d.is_n]
    p_devices = [d for d in sub.devices if not d.is_n]
    if not n_devices or not p_devices:
        raise LayoutError(f"{sub.name}: both strips need devices")
    lengths = {d.l for d in sub.devices}
    if len(lengths) != 1:
        raise LayoutError(f"{sub.name}: the gate columns need one length, got {sorted(lengths)}")
    length = lengths.pop()
    gates = {d.gate for d in sub.devices}
    order = {net: index for index, net in enumerate(sub.ports)}

    best = None
    n_paths = trails(strip_graph(n_devices))
    p_paths = trails(strip_graph(p_devices))
    for n_path in n_paths:
        for p_path in p_paths:
            n_widths, p_widths = strip_widths(n_path, n_devices), strip_widths(p_path, p_devices)
            n_items = uncontacted(n_path, p_path, sub.ports, gates)
            p_items = uncontacted(p_path, n_path, sub.ports, gates)
            try:
                (n_x0, n_spans), (p_x0, p_spans) = line_up([n_items, p_items], length, 0, [n_widths, p_widths])
            except LayoutError:
                continue
            n_right = place_strip(n_x0, n_items, length, n_spans, n_widths)[2]
            p_right = place_strip(p_x0, p_items, length, p_spans, p_widths)[2]
            n_at = contacts(n_items, n_spans, n_x0, length, n_widths)
            p_at = contacts(p_items, p_spans, p_x0, length, p_widths)
            apart = sum(min(abs(a - b) for a in n_at[net] for b in p_at[net]) for net in n_at if net in p_at)
            ranks = tuple(order.get(net, len(order)) for net in n_items[1::2] + p_items[1::2])
            signal = sum(1 for net in n_items[0::2] + p_items[0::2]
                         if net is not None and not isinstance(net, Break) and net not in ("VDD", "VSS"))
            key = (max(n_right, p_right), signal, apart, ranks, repr((n_items, p_items)))
            if best is None or key < best[0]:
                best = (key, n_items, p_items)
    if best is None:
        raise LayoutError(f"{sub.name}: no pair of Euler paths lets the shared gates share columns")
    return best[1], best[2]
