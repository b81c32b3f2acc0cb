"""Rectangle arithmetic for the layout tests."""

import math

import networkx as nx


def inside(inner, outer, margin=0):
    """True when outer contains inner with at least margin on every side."""
    return (outer[0] + margin <= inner[0] and outer[1] + margin <= inner[1]
            and inner[2] + margin <= outer[2] and inner[3] + margin <= outer[3])


def holds(box, x, y):
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


def gap(a, b):
    """Edge or corner distance between two boxes, zero when they touch or overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return math.hypot(dx, dy)


def overlap(a, b):
    """True when the boxes share some area, not just an edge."""
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def groups(boxes):
    """Boxes split into touching groups, each sorted."""
    graph = nx.Graph()
    graph.add_nodes_from(range(len(boxes)))
    for i, a in enumerate(boxes):
        for j in range(i + 1, len(boxes)):
            if gap(a, boxes[j]) == 0:
                graph.add_edge(i, j)
    return [sorted(boxes[i] for i in part) for part in nx.connected_components(graph)]
