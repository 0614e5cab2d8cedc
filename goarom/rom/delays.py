"""Clock-to-wordline and clock-to-precharge-off delays of the critical path against the whole macro, both extracted."""

import argparse
import concurrent.futures
import heapq
import re
import sys
from pathlib import Path

from goarom import characterise
from goarom.rom import netlist

ROOT = netlist.ROOT
GEOMETRY = ROOT / "rom" / "rom256x8.toml"
REPORT = ROOT / "reports" / "path_delays.md"
CASES = (("tt_27", 1.2), ("ss_85", 1.14))
PERIOD_NS = 20
EDGE_PS = 50
STEP_PS = 50


class DelayError(Exception):
    pass


def resistor_graph(text):
    """Neighbours and resistances of every node that a resistor touches."""
    graph = {}
    for line in text.splitlines():
        if line[:1] not in ("R", "r"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise DelayError(f"garbled resistor line: {line.strip()}")
        try:
            ohms = float(fields[3])
        except ValueError:
            raise DelayError(f"garbled resistor value: {line.strip()}") from None
        for a, b in ((fields[1], fields[2]), (fields[2], fields[1])):
            graph.setdefault(a, []).append((b, ohms))
    return graph


def far_piece(text, net):
    """The piece of a net farthest in resistance from the piece that bears its name."""
    graph = resistor_graph(text)
    start = next((node for node in graph if node.lower() == net.lower()), None)
    if start is None:
        raise DelayError(f"no resistor touches the net {net}; is the netlist extracted with resistance?")
    distance = {start: 0.0}
    queue = [(0.0, start)]
    while queue:
        here, node = heapq.heappop(queue)
        if here > distance[node]:
            continue
        for other, ohms in graph[node]:
            if not other.lower().startswith(net.lower()):
                continue
            if here + ohms < distance.get(other, float("inf")):
                distance[other] = here + ohms
                heapq.heappush(queue, (here + ohms, other))
    node, ohms = max(distance.items(), key=lambda item: (item[1], item[0]))
    return node, ohms


def deck_text(geometry, cell, wordline, precharge, path):
    """Reads the farthest 0 once from a precharged start: the clock rises at one period."""
    address = geometry.path_words()[0]
    bits = [f"Va{n} a{n} 0 {'{vdd}' if (address >> n) & 1 else '0'}" for n in range(geometry.address_bits)]
    ports = ["clk", "en"] + [f"a{n}" for n in range(geometry.address_bits)] + [f"q{n}" for n in range(geometry.bits)]
    if path:
        ports += ["sense_tp", "bl_tp"]
    period = PERIOD_NS
    return "\n".join([
        f"clock to wordline and precharge off of {cell}, reading word {address}",
        f"* cells: {cell}",
        ".include corner.inc",
        ".include netlists.inc",
        "",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vclk clk 0 pulse(0 {{vdd}} {period / 2:g}n {EDGE_PS}p {EDGE_PS}p {period / 2:g}n {period:g}n)",
        "Ven en 0 {vdd}",
        *bits,
        f"Xdut {' '.join(ports)} vdd vss {cell}",
        ".options klu",
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP_PS}p {period * 3 / 4:g}n",
        "let half = v(vdd)[0] / 2",
        f"meas tran wordline_ps trig v(clk) val=$&half rise=1 targ v(xdut.{wordline}) val=$&half rise=1",
        f"meas tran precharge_off_ps trig v(clk) val=$&half rise=1 targ v(xdut.{precharge}) val=$&half rise=1",
        "let wordline_ps = wordline_ps * 1e12",
        "let precharge_off_ps = precharge_off_ps * 1e12",
        "echo wordline_ps = $&wordline_ps",
        "echo precharge_off_ps = $&precharge_off_ps",
        ".endc",
        ".end",
        "",
    ])


def measure(geometry, extracted, out, workers=1):
    """Both delays of the macro and its path at each case; returns rows of the report."""
    block = geometry.farthest()[0]
    row = geometry.farthest()[2]
    table = characterise.corners()
    runs = []
    for cell, path in ((geometry.name, False), (geometry.path, True)):
        source = Path(extracted) / f"{cell}.spice"
        try:
            text = source.read_text()
        except OSError as error:
            raise DelayError(f"cannot read {source}: {error.strerror}; run signoff extract first") from None
        wordline, _ = far_piece(text, f"wl{block}_{row}")
        precharge, _ = far_piece(text, f"pcb{block}")
        deck = Path(out) / f"{cell}.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(deck_text(geometry, cell, wordline.lower(), precharge.lower(), path))
        runs += [(cell, corner, vdd, deck, source) for corner, vdd in CASES]

    def run(case):
        cell, corner, vdd, deck, source = case
        figures = characterise.run_deck(deck, table[corner], vdd, Path(out) / f"{cell}_{corner}", [source],
                                        expected=("wordline_ps", "precharge_off_ps"))
        return cell, corner, vdd, figures["wordline_ps"], figures["precharge_off_ps"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run, runs))


def report_text(rows, geometry):
    by = {(cell, corner): (wordline, precharge) for cell, corner, _, wordline, precharge in rows}
    lines = ["| corner | supply | delay | macro (ps) | path (ps) | path against macro |", "|---|---|---|---|---|---|"]
    for corner, vdd in CASES:
        macro = by.get((geometry.name, corner))
        path = by.get((geometry.path, corner))
        if macro is None or path is None:
            raise DelayError(f"no figures of both cells at {corner}")
        for n, name in enumerate(("clock to wordline", "clock to precharge off")):
            change = (path[n] - macro[n]) / macro[n] * 100
            lines.append(f"| {corner} | {vdd:g} V | {name} | {macro[n]:.1f} | {path[n]:.1f} | {change:+.1f}% |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--geometry", default=GEOMETRY, type=Path)
    parser.add_argument("--extracted", default=ROOT / "build" / "extracted", type=Path)
    parser.add_argument("--out", default=ROOT / "build" / "delays", type=Path)
    parser.add_argument("--workers", default=1, type=int, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    try:
        geometry = netlist.load(args.geometry)
        rows = measure(geometry, args.extracted, args.out, args.workers)
        print(report_text(rows, geometry), end="")
    except (DelayError, characterise.BenchError, netlist.NetlistError) as error:
        print(f"delays: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
