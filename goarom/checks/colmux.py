"""Column-mux balance check: the farthest input's wire path to the output is no longer than the nearest one's.

The path runs through local interconnect, metal 1, metal 2 and n diffusion, the last
carrying it through the pass devices; p diffusion is left out, so that no path runs
through a precharge device and the supply. Within each drawn rectangle a path goes the
rectilinear distance between two points where it enters or leaves: the centre of an
overlap with another rectangle of its layer, the centre of a contact or via, or a pin's
label. Lengths are exact, in half nanometres.
"""

import argparse
import heapq
import re
import sys
from pathlib import Path

import klayout.db as kdb

from goarom import tech
from goarom.checks import open_layout

CONDUCTORS = ["li", "met1", "met2", "ndiff"]
CUTS = {"licon": ("ndiff", "li"), "mcon": ("li", "met1"), "via": ("met1", "met2")}
LABEL_LAYERS = {"li": "li", "met1": "met1", "met2": "met2"}


class BalanceError(Exception):
    pass


def _boxes(region):
    """The rectangles of a region's shapes, each non-rectangular polygon cut into rectangles."""
    boxes = []
    for polygon in region.each():
        if polygon.is_box():
            boxes.append(polygon.bbox())
            continue
        if not all(edge.is_ortho() for edge in polygon.each_edge()):
            raise BalanceError(f"a shape at {polygon.bbox()} is not rectilinear")
        for piece in kdb.Region(polygon).decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
            boxes.append(piece.bbox())
    return boxes


def read(gds, cell):
    layout, top = open_layout(gds, cell, BalanceError)

    def flat(name):
        shapes = top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))
        return kdb.Region([item.shape().polygon.transformed(item.trans()) for item in shapes.each()
                           if item.shape().is_box() or item.shape().is_polygon() or item.shape().is_path()])

    layers = {name: flat(name) for name in ("li", "met1", "met2", "licon", "mcon", "via")}
    well = flat("nwell")
    layers["ndiff"] = flat("diff") - well
    labels = []
    for metal, spec in tech.LABELS.items():
        if metal not in LABEL_LAYERS:
            continue
        for item in top.begin_shapes_rec(layout.layer(*spec)).each():
            if item.shape().is_text():
                text = item.shape().text.transformed(item.trans())
                labels.append((text.string, LABEL_LAYERS[metal], text.x, text.y))
    return layers, labels


class Graph:
    def __init__(self):
        self.points = []
        self.edges = {}

    def node(self, point):
        self.points.append(point)
        self.edges[len(self.points) - 1] = []
        return len(self.points) - 1

    def join(self, members):
        for a in members:
            for b in members:
                if a < b:
                    (ax, ay), (bx, by) = self.points[a], self.points[b]
                    weight = abs(ax - bx) + abs(ay - by)
                    self.edges[a].append((b, weight))
                    self.edges[b].append((a, weight))

    def distances(self, start):
        best = {start: 0}
        queue = [(0, start)]
        while queue:
            distance, node = heapq.heappop(queue)
            if distance > best[node]:
                continue
            for other, weight in self.edges[node]:
                if distance + weight < best.get(other, float("inf")):
                    best[other] = distance + weight
                    heapq.heappush(queue, (distance + weight, other))
        return best


def build_graph(layers, labels):
    """Nodes where a path enters or leaves a rectangle, joined inside each rectangle; returns the label nodes."""
    graph = Graph()
    members = {}
    boxes = {name: _boxes(layers[name]) for name in CONDUCTORS}

    def inside(box, x, y):
        return box.left <= x / 2 <= box.right and box.bottom <= y / 2 <= box.top

    for name, items in boxes.items():
        for n, a in enumerate(items):
            for m in range(n + 1, len(items)):
                b = items[m]
                x0, x1 = max(a.left, b.left), min(a.right, b.right)
                y0, y1 = max(a.bottom, b.bottom), min(a.top, b.top)
                if x0 <= x1 and y0 <= y1:
                    node = graph.node((x0 + x1, y0 + y1))
                    members.setdefault((name, n), []).append(node)
                    members.setdefault((name, m), []).append(node)
    for cut, (lower, upper) in CUTS.items():
        for box in _boxes(layers[cut]):
            centre = (box.left + box.right, box.bottom + box.top)
            node = graph.node(centre)
            for name in (lower, upper):
                for n, item in enumerate(boxes[name]):
                    if inside(item, *centre):
                        members.setdefault((name, n), []).append(node)
    pins = {}
    for text, layer, x, y in labels:
        node = graph.node((2 * x, 2 * y))
        hits = [n for n, item in enumerate(boxes[layer]) if inside(item, 2 * x, 2 * y)]
        if not hits:
            raise BalanceError(f"label {text} at ({x}, {y}) nm is on no {layer}")
        for n in hits:
            members.setdefault((layer, n), []).append(node)
        pins.setdefault(text, []).append(node)
    for nodes in members.values():
        graph.join(nodes)
    return graph, pins


def path_lengths(gds, cell, inputs="IN", output="OUT"):
    """Length in nm of the shortest wire path from each input pin to the output pin."""
    layers, labels = read(gds, cell)
    graph, pins = build_graph(layers, labels)
    pattern = re.compile(rf"^{re.escape(inputs)}\d+$")
    names = sorted((name for name in pins if pattern.match(name)), key=lambda name: int(name[len(inputs):]))
    if len(names) < 2:
        raise BalanceError(f"{cell} has {len(names)} input pins named {inputs}<n>; a mux has at least two")
    if output not in pins:
        raise BalanceError(f"{cell} has no output pin {output}")
    if len(pins[output]) != 1:
        raise BalanceError(f"{cell} has {len(pins[output])} labels {output}")
    reached = graph.distances(pins[output][0])
    lengths = {}
    for name in names:
        found = [reached[node] for node in pins[name] if node in reached]
        if not found:
            raise BalanceError(f"{cell}: input {name} has no wire path to {output}")
        lengths[name] = min(found) / 2
    return lengths


def judge(lengths):
    """(farthest, nearest) inputs and whether the farthest is no longer than the nearest."""
    farthest = max(lengths, key=lambda name: (lengths[name], name))
    nearest = min(lengths, key=lambda name: (lengths[name], name))
    return farthest, nearest, lengths[farthest] <= lengths[nearest]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds", type=Path)
    args = parser.parse_args(argv)
    failed = False
    for cell in args.cells:
        try:
            lengths = path_lengths(args.gds / f"{cell}.gds", cell)
        except BalanceError as error:
            print(f"FAIL {cell}: {error}")
            failed = True
            continue
        farthest, nearest, balanced = judge(lengths)
        if balanced:
            print(f"ok   {cell}: all {len(lengths)} input paths are {lengths[nearest]:g} nm")
        else:
            print(f"FAIL {cell}: farthest input {farthest} runs {lengths[farthest]:g} nm, "
                  f"nearest {nearest} {lengths[nearest]:g} nm")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
