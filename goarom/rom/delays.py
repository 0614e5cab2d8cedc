"""Delays of the critical-path netlist against the whole macro, both extracted with resistance."""

import argparse
import concurrent.futures
import dataclasses
import heapq
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from goarom import characterise
from goarom.rom import netlist

ROOT = netlist.ROOT
GEOMETRY = ROOT / "rom" / "rom256x8.toml"
EXTRACTED = ROOT / "build" / "extracted_rc"
REPORT = ROOT / "reports" / "path_delays.md"
CASES = {"tt_27": 1.2, "ss_85": 1.14}
CHECKED = ("tt_27",)
LIMIT = 0.02
# nets inside the decoder and the sense cells keep the prefix of their instance in the flat extraction
DECODER = "xdec_"
SENSE = "xsense"
MOS = re.compile(r"^sky130_fd_pr__[np]fet")
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)

# the address moves into the farthest word a bit at a time in the low phase, and the farthest 0 is read. Each
# move waits for the edge before it to settle at ss 85 C, because the precharge of the entered block draws far
# less current on the path than on the macro and the supply mesh is resistive
EDGE_PS = 50
BLOCK_NS = 0.5
ROW_NS = 6.5
MUX_NS = 10.5
RISE_NS = 15.5
FALL_NS = 25.5
STOP_NS = 29.5

# the largest step; the error control refines the edges within it. A 500 ps step, as the read decks take, put
# the clock edges of an earlier form of this deck up to 7% late, so the step is set against a 10 ps run (report)
STEP_PS = 50


class DelayError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Edge:
    figure: str
    title: str
    pin: str
    pin_rises: bool
    launch_ns: float
    net: str
    net_rises: bool
    far: bool = True
    within: tuple = ()


@dataclasses.dataclass(frozen=True)
class Extraction:
    graph: dict
    drains: set
    gates: dict


@dataclasses.dataclass(frozen=True)
class Run:
    cell: str
    corner: str
    vdd: float
    figures: dict
    pieces: dict
    cpu_s: float
    analysis_s: float
    memory_mb: float
    folder: Path


def edges(geometry):
    """The edges that the check times, each from a pin to a net of the farthest word's path."""
    split = geometry.split
    block, column, row, _ = geometry.farthest()
    r, k = split.row_bits, split.mux_bits
    q = f"q{geometry.bits - 1 - column // split.split}"
    # the path names the far column's bitline after its test port
    bitlines = (f"bl{block}_", "bl_tp")
    return [
        Edge("clock_wordline_ps", "clock to wordline", "clk", True, RISE_NS, f"wl{block}_{row}", True),
        Edge("clock_precharge_off_ps", "clock to precharge off", "clk", True, RISE_NS, f"pcb{block}", True),
        Edge("clock_q_ps", "clock to Q", "clk", False, FALL_NS, q, False, far=False),
        Edge("row_decode_ps", "row bit to decode", "a0", True, ROW_NS, f"{DECODER}x{block}_{row}", True),
        Edge("mux_select_ps", "mux bit to select", f"a{r}", True, MUX_NS, "cs0", True, within=bitlines),
        Edge("mux_select_inverse_ps", "mux bit to inverted select", f"a{r}", True, MUX_NS, "cs0b", False,
             within=bitlines),
        Edge("block_precharge_on_ps", "block bit to precharge on", f"a{r + k}", True, BLOCK_NS, f"pcb{block}", False),
    ]


def words(geometry):
    """The starting address and the farthest 0, which differ in the lowest row, mux and block bits."""
    split = geometry.split
    if split.blocks < 2:
        raise DelayError(f"{geometry.source}: one block, so no block bit moves the read into the far block")
    farthest = geometry.path_words()[0]
    first = farthest ^ (1 | 1 << split.row_bits | 1 << (split.row_bits + split.mux_bits))
    bit = geometry.farthest()[1] // split.split
    if geometry.contents.words[farthest][bit] != "0":
        raise DelayError(f"{geometry.contents.path}: word {farthest} must read 0 on Q{geometry.bits - 1 - bit}, "
                         f"so that it falls at the strobe")
    return first, farthest


def read_extraction(text):
    """Resistors between the pieces of each net, the pieces on a drain or source, and each gate's channel nodes."""
    graph, drains, gates = {}, set(), {}
    for line in text.splitlines():
        head = line[:1].upper()
        if head == "R":
            fields = line.split()
            if len(fields) < 4:
                raise DelayError(f"garbled resistor line: {line.strip()}")
            try:
                ohms = float(fields[3])
            except ValueError:
                raise DelayError(f"garbled resistor value: {line.strip()}") from None
            for a, b in ((fields[1], fields[2]), (fields[2], fields[1])):
                graph.setdefault(a, []).append((b, ohms))
        elif head == "X":
            fields = line.split()
            model = next((field for field in fields[1:] if "=" not in field and MOS.search(field)), None)
            if model is None:
                continue
            if fields.index(model) != 5:
                raise DelayError(f"garbled device line: {line.strip()}")
            drains.update((fields[1].lower(), fields[3].lower()))
            gates.setdefault(fields[2].lower(), []).extend((fields[1].lower(), fields[3].lower()))
    return Extraction(graph, drains, gates)


def pieces(extraction, net):
    """The named node of a net and every piece that resistors join to it."""
    start = next((node for node in extraction.graph if node.lower() == net.lower()), None)
    if start is None:
        raise DelayError(f"no resistor touches the net {net}; is the netlist extracted with resistance?")
    prefix = net.lower() + "__"
    found, stack = {start}, [start]
    while stack:
        for other, _ in extraction.graph[stack.pop()]:
            if other not in found and other.lower().startswith(prefix):
                found.add(other)
                stack.append(other)
    return found


def far_piece(extraction, net, within=()):
    """The gate on a net that is the most resistance away from the drains that drive it.

    With within, only gates of devices whose drain or source is a piece of a net named with one of those
    prefixes count.
    """
    net_pieces = pieces(extraction, net)
    drivers = [node for node in net_pieces if node.lower() in extraction.drains]
    loads = [node for node in net_pieces if node.lower() in extraction.gates]
    if within:
        loads = [node for node in loads
                 if any(other.startswith(tuple(within)) for other in extraction.gates[node.lower()])]
    if not drivers:
        raise DelayError(f"no device drives the net {net}")
    if not loads:
        raise DelayError(f"no gate loads the net {net}" + (f" on a device of {' or '.join(within)}" if within else ""))
    distance = {node: 0.0 for node in drivers}
    queue = [(0.0, node) for node in drivers]
    heapq.heapify(queue)
    while queue:
        here, node = heapq.heappop(queue)
        if here > distance[node]:
            continue
        for other, ohms in extraction.graph[node]:
            if other in net_pieces and here + ohms < distance.get(other, float("inf")):
                distance[other] = here + ohms
                heapq.heappush(queue, (here + ohms, other))
    node = max(loads, key=lambda load: (distance[load], load))
    return node, distance[node]


def _source(pin, start, moves):
    """A pwl source from its level at start through each move, an edge of EDGE_PS."""
    points = [f"0 {start}"]
    level = start
    for time, target in moves:
        points += [f"{time:g}n {level}", f"{time + EDGE_PS / 1000:g}n {target}"]
        level = target
    return f"V{pin} {pin} 0 pwl({' '.join(points)})"


def deck_text(geometry, cell, probes, path):
    """Moves the address into the farthest 0 and reads it, timing every edge; probes maps each figure to its node."""
    split = geometry.split
    first, farthest = words(geometry)
    master = f"{SENSE}{geometry.farthest()[1] // split.split}_mq"
    ports = ["clk", "en"] + [f"a{n}" for n in range(geometry.address_bits)] + [f"q{n}" for n in range(geometry.bits)]
    if path:
        ports += ["sense_tp", "bl_tp"]
    high, low = "{vdd}", "0"
    clock = _source("clk", low, [(RISE_NS, high), (FALL_NS, low)])
    moves = {edge.pin: edge.launch_ns for edge in edges(geometry) if edge.pin != "clk"}
    address = []
    for n in range(geometry.address_bits):
        start = high if (first >> n) & 1 else low
        end = high if (farthest >> n) & 1 else low
        pin = f"a{n}"
        if start == end:
            address.append(f"V{pin} {pin} 0 {start}")
        elif pin in moves:
            address.append(_source(pin, start, [(moves[pin], end)]))
        else:
            raise DelayError(f"address bit {n} moves between words {first} and {farthest} but times no edge")
    measures, scales = [], []
    for edge in edges(geometry):
        if edge.figure not in probes:
            raise DelayError(f"no node to probe for {edge.title}")
        node = probes[edge.figure]
        target = f"xdut.{node.lower()}" if edge.far else node.lower()
        trigger = "rise" if edge.pin_rises else "fall"
        sense = "rise" if edge.net_rises else "fall"
        measures.append(f"meas tran {edge.figure} trig v({edge.pin}) val=$&half {trigger}=1 td={edge.launch_ns:g}n "
                        f"targ v({target}) val=$&half {sense}=1 td={edge.launch_ns:g}n")
        scales += [f"let {edge.figure} = {edge.figure} * 1e12", f"echo {edge.figure} = $&{edge.figure}"]
    place = "block {} row {} mux {}".format(*split.place(farthest))
    return "\n".join([
        f"clock and address edges of {cell}: word {farthest} ({place}) entered from word {first} and read",
        f"* cells: {cell}",
        ".include corner.inc",
        ".include netlists.inc",
        "",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        clock,
        "Ven en 0 {vdd}",
        *address,
        f"Xdut {' '.join(ports)} vdd vss {cell}",
        "* the master latch of the far column starts as after a read of 1, so that Q falls at the strobe",
        f".ic v(xdut.{master})=0",
        ".options klu",
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP_PS}p {STOP_NS:g}n",
        "let half = v(vdd)[0] / 2",
        *measures,
        *scales,
        "rusage time",
        ".endc",
        ".end",
        "",
    ])


def probes(geometry, extraction):
    """The node each edge is timed at, with its resistance from the driver (none at a pin)."""
    found = {}
    for edge in edges(geometry):
        found[edge.figure] = far_piece(extraction, edge.net, edge.within) if edge.far else (edge.net, None)
    return found


def ngspice(folder, deck_name):
    """Runs one deck on one thread; returns its log, its CPU seconds and its peak memory in MB."""
    log_path = Path(folder) / "run.log"
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                       env=dict(os.environ, OMP_NUM_THREADS="1"))
        except OSError as error:
            raise DelayError(f"cannot run ngspice: {error.strerror}") from None
        # wait4 gives this run's own CPU time, which the report's cost table needs
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text()
    if process.returncode:
        raise DelayError(f"ngspice exited with {process.returncode} on {deck_name}; see {log_path}")
    trouble = [line for line in text.splitlines() if re.search(r"\berror\b|failed|could not find|warning", line, re.I)]
    if trouble:
        raise DelayError(f"{deck_name}: {trouble[0].strip()}; see {log_path}")
    return text, usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1024


def figures_of(text, geometry, where):
    """The figure of every edge, in ps, and ngspice's own analysis time."""
    try:
        figures = characterise.parse(text, [edge.figure for edge in edges(geometry)])
    except characterise.BenchError as error:
        raise DelayError(f"{where}: {error}") from None
    for name, value in figures.items():
        if value <= 0:
            raise DelayError(f"{where}: {name} is {value:g} ps")
    analysis = ANALYSIS.search(text)
    if not analysis:
        raise DelayError(f"{where}: ngspice printed no analysis time")
    try:
        seconds = float(analysis.group(1))
    except ValueError:
        raise DelayError(f"{where}: the analysis time is printed as {analysis.group(1)!r}") from None
    return figures, seconds


def run_case(geometry, cell, corner, vdd, deck, source, found, out, table):
    if corner not in table:
        raise DelayError(f"no corner {corner} in the limits")
    folder = Path(out) / f"{cell}_{corner}"
    try:
        characterise.prepare(folder, table[corner], vdd, [source])
    except characterise.BenchError as error:
        raise DelayError(str(error)) from None
    (folder / deck.name).write_text(deck.read_text())
    text, cpu, memory = ngspice(folder, deck.name)
    figures, analysis = figures_of(text, geometry, folder)
    return Run(cell, corner, vdd, figures, found, cpu, analysis, memory, folder)


def measure(geometry, extracted, out, corners=CHECKED, workers=1, cells=None):
    """Every edge of the macro and its path, or of the cells given, at each corner, as runs."""
    if not geometry.path:
        raise DelayError(f"{geometry.source} names no critical-path netlist")
    table = characterise.corners()
    jobs = []
    for cell in cells or (geometry.name, geometry.path):
        path = cell == geometry.path
        source = Path(extracted) / f"{cell}.spice"
        try:
            text = source.read_text()
        except OSError as error:
            raise DelayError(f"cannot read {source}: {error.strerror}; run signoff extract with resistance first") \
                from None
        found = probes(geometry, read_extraction(text))
        deck = Path(out) / f"{cell}.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(deck_text(geometry, cell, {figure: node for figure, (node, _) in found.items()}, path))
        jobs += [(geometry, cell, corner, CASES[corner], deck, source, found, out, table) for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run_case(*job), jobs))


def misses(geometry, runs, limit=LIMIT):
    """Edges on which the path and the macro differ by more than the limit at a corner, the worst first."""
    by = {(run.cell, run.corner): run.figures for run in runs}
    found = []
    for corner in dict.fromkeys(run.corner for run in runs):
        macro, path = by.get((geometry.name, corner)), by.get((geometry.path, corner))
        if macro is None or path is None:
            raise DelayError(f"no figures of both {geometry.name} and {geometry.path} at {corner}")
        for edge in edges(geometry):
            if edge.figure not in macro or edge.figure not in path:
                raise DelayError(f"no {edge.title} of both cells at {corner}")
            change = (path[edge.figure] - macro[edge.figure]) / macro[edge.figure]
            if abs(change) > limit:
                found.append((abs(change), corner, edge, macro[edge.figure], path[edge.figure], change))
    found.sort(key=lambda item: (-item[0], item[1], item[2].figure))
    return [item[1:] for item in found]


def miss_text(miss):
    corner, edge, macro, path, change = miss
    return f"{edge.title} at {corner}: path {path:.1f} ps, macro {macro:.1f} ps ({change * 100:+.2f}%)"


def delay_table(geometry, runs):
    by = {(run.cell, run.corner): run for run in runs}
    lines = ["| corner | supply | edge | macro (ps) | path (ps) | path against macro |", "|---|---|---|---|---|---|"]
    for corner in dict.fromkeys(run.corner for run in runs):
        macro, path = by[(geometry.name, corner)], by[(geometry.path, corner)]
        for edge in edges(geometry):
            before, after = macro.figures[edge.figure], path.figures[edge.figure]
            lines.append(f"| {corner} | {macro.vdd:g} V | {edge.title} | {before:.1f} | {after:.1f} | "
                         f"{(after - before) / before * 100:+.2f}% |")
    return "\n".join(lines) + "\n"


def node_table(geometry, runs):
    lines = ["| edge | net | macro node (from its driver) | path node (from its driver) |", "|---|---|---|---|"]
    macro = next(run for run in runs if run.cell == geometry.name)
    path = next(run for run in runs if run.cell == geometry.path)

    def node(run, edge):
        name, ohms = run.pieces[edge.figure]
        return f"`{name}`" if ohms is None else f"`{name}` ({ohms:,.0f} Ohm)"

    for edge in edges(geometry):
        lines.append(f"| {edge.title} | `{edge.net}` | {node(macro, edge)} | {node(path, edge)} |")
    return "\n".join(lines) + "\n"


def cost_table(runs):
    lines = ["| run | CPU (s) | ngspice analysis (s) | CPU per simulated ns (s) | peak memory (MB) |",
             "|---|---|---|---|---|"]
    for run in runs:
        lines.append(f"| {run.folder.name} | {run.cpu_s:.1f} | {run.analysis_s:.1f} | {run.cpu_s / STOP_NS:.2f} | "
                     f"{run.memory_mb:,.0f} |")
    return "\n".join(lines) + "\n"


def size(source):
    """Devices and resistors of an extracted netlist."""
    devices = resistors = 0
    for line in Path(source).read_text().splitlines():
        head = line[:1].upper()
        devices += head == "X"
        resistors += head == "R"
    return devices, resistors


REPORT_HEAD = """# Critical path against the macro

`rom256x8_path` stands in for the macro in the timing benches, so its delays must match those of the whole macro.
`python3 -m goarom.rom.delays` runs one deck on each cell, both extracted with resistance, and fails when any edge
of the path differs from the macro's by more than {limit:g}%. CI runs it at tt 27 C, and `--report` adds ss 85 C at
1.14 V and writes this file.

The deck starts from word {first} with the clock low, and an `.ic` sets the master latch of the far column as a read
of 1 leaves it. In the low phase the address moves into word {farthest} one bit at a time: the block bit at
{block:g} ns, the row bit at {row:g} ns and the mux bit at {mux:g} ns. Each move waits until the edge before it has
settled at ss 85 C, because the entered block's precharge draws far less current on the path than on the macro and
the supply mesh is resistive. The clock rises at {rise:g} ns and falls at {fall:g} ns, every edge of the stimulus
takes {edge:g} ps, and the run ends at {stop:g} ns. Delays are taken between 50% crossings of the supply. A net is
timed at its far gate, the one with the most resistance from the nearest drain that drives the net.

| edge | launched by | timed at |
|---|---|---|
| clock to wordline | `CLK` rising | far gate of the wordline, rising |
| clock to precharge off | `CLK` rising | far gate of the precharge clock, rising |
| clock to Q | `CLK` falling | `Q` pin of the far column, falling |
| row bit to decode | lowest row bit, rising | far gate of the row decoder's output, rising |
| mux bit to select | lowest mux bit, rising | far gate of the mux select among the far block's multiplexers, rising |
| mux bit to inverted select | lowest mux bit, rising | the same for the inverted mux select, falling |
| block bit to precharge on | lowest block bit, rising, with the clock low | far gate of the precharge clock, falling |

The largest `tran` step is {step:g} ps, and ngspice's error control refines each edge within it. The step was checked
once, on the untrimmed path at tt 27 C (3,265 devices): against the same deck with a 10 ps step, no figure of the
50 ps run differed by more than 0.24% and none of a 100 ps run by more than 0.50%. On an earlier form of the deck,
a 500 ps step put the clock edges up to 7% late.

"""


def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def report_text(geometry, runs, extracted):
    first, farthest = words(geometry)
    head = REPORT_HEAD.format(limit=LIMIT * 100, first=first, farthest=farthest, block=BLOCK_NS, row=ROW_NS,
                              mux=MUX_NS, rise=RISE_NS, fall=FALL_NS, edge=EDGE_PS, stop=STOP_NS, step=STEP_PS)
    cells = []
    for cell in (geometry.name, geometry.path):
        devices, resistors = size(Path(extracted) / f"{cell}.spice")
        cells.append(f"`{cell}` has {devices:,} devices and {resistors:,} resistors")
    found = misses(geometry, runs)
    verdict = ("Every edge of the path is within the limit at every corner run." if not found
               else "These edges are outside the limit: " + "; ".join(map(miss_text, found)) + ".")
    return "\n".join([
        head + "## Delays",
        "",
        f"The runs are in `{_shown(Path(runs[0].folder).parent)}`, on the netlists in `{_shown(extracted)}`, where "
        f"{cells[0]} and {cells[1]}. {verdict}",
        "",
        delay_table(geometry, runs),
        "## Timed nodes",
        "",
        node_table(geometry, runs),
        "## Cost",
        "",
        f"Each run simulates {STOP_NS:g} ns on one thread. The CPU time is that of the ngspice process, the analysis "
        "time is ngspice's own, and the memory is the process's peak resident set.",
        "",
        cost_table(runs),
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--geometry", default=GEOMETRY, type=Path)
    parser.add_argument("--extracted", default=EXTRACTED, type=Path, help="folder of the RC extractions")
    parser.add_argument("--out", default=ROOT / "build" / "delays", type=Path)
    parser.add_argument("--workers", default=2, type=int, help="ngspice runs at a time")
    parser.add_argument("--report", nargs="?", const=REPORT, type=Path,
                        help="also run ss 85 C and write the report (default reports/path_delays.md)")
    args = parser.parse_args(argv)
    try:
        geometry = netlist.load(args.geometry)
        corners = tuple(CASES) if args.report else CHECKED
        runs = measure(geometry, args.extracted, args.out, corners, args.workers)
        results = [dict(dataclasses.asdict(run), folder=str(run.folder)) for run in runs]
        (args.out / "results.json").write_text(json.dumps(results, indent=1) + "\n")
        print(delay_table(geometry, runs), end="")
        print(cost_table(runs), end="")
        if args.report:
            args.report.write_text(report_text(geometry, runs, args.extracted))
        found = misses(geometry, runs)
    except (DelayError, netlist.NetlistError) as error:
        print(f"delays: {error}", file=sys.stderr)
        return 1
    for miss in found:
        print(f"delays: FAIL {miss_text(miss)}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
