"""One optimiser trial: a candidate geometry rendered into decks and simulated on the full schematic macro."""

import concurrent.futures
import dataclasses
import re
import shutil
from pathlib import Path

import jinja2
import numpy as np

from goarom import characterise
from goarom.rom import contents as rom_contents
from goarom.rom import netlist, pattern

ROOT = netlist.ROOT
TEMPLATES = Path(__file__).with_name("templates")
GEOMETRY = ROOT / "rom" / "rom256x8.toml"
EXTRACTED = ROOT / "build" / "extracted"
GDS = ROOT / "build" / "gds"

PERIOD_NS = 100
EDGE_NS = 0.05
HOLD_NS = 0.5
READS = 32
SCREEN_READS = 4
# the step cap of the energy runs; 1 ns gave the same energy within 0.4% on four reads
ENERGY_CAP_NS = 5
ACCESS_STEP_NS = 0.05
# provisional datasheet figures until the timing is characterised on the extracted macro
SETUP_NS = 4.0
HIGH_NS = 5.0
BAND = 0.1
PRECHARGED = 0.9
# the access-time row's supply at ss_85
ACCESS_VDD = 1.14


class TrialError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Candidate:
    split: int
    blocks: int
    precharge_fingers: int
    driver_fingers: int

    @property
    def label(self):
        return f"m{self.split}_b{self.blocks}_f{self.precharge_fingers}_d{self.driver_fingers}"


def geometry(candidate, base=GEOMETRY):
    """The base geometry's contents and cell names with the candidate's split, blocks and sizes."""
    try:
        start = netlist.load(base)
        image = start.contents
        split = rom_contents.split_of(len(image.words), image.bits, candidate.split, candidate.blocks, image.path)
        found = netlist.Geometry(start.name, image, split, candidate.precharge_fingers, candidate.driver_fingers,
                                 start.decoder, None, start.source)
        netlist.check_geometry(found, candidate.label)
    except (netlist.NetlistError, rom_contents.ContentsError) as error:
        raise TrialError(str(error)) from None
    return found


def legal_pairs(words=256, bits=8):
    """Every (M, B) that the netlister can build for the word count."""
    pairs = []
    for split in sorted(netlist.MUX):
        for blocks in (1, *sorted(netlist.MUX)):
            if split * blocks > words:
                continue
            trial = rom_contents.Split(words, bits, split, blocks)
            if 4 <= trial.row_bits <= 9 and trial.columns % 4 == 0:
                pairs.append((split, blocks))
    return pairs


def capacitors(path):
    """Total capacitance on each net of an extracted netlist, from its C lines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrialError(f"cannot read {path}: {error.strerror}") from None
    totals = {}
    for line in text.splitlines():
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        try:
            value = float(fields[3])
        except (IndexError, ValueError):
            raise TrialError(f"{path}: unreadable capacitor line {line.strip()!r}") from None
        for net in fields[1:3]:
            totals[net.upper()] = totals.get(net.upper(), 0.0) + value
    if not totals:
        raise TrialError(f"{path}: no capacitor lines")
    return totals


def wiring(path=None):
    """Farads of wire per cell on a bitline and on a wordline, from the inner lines of the extracted bit tile.

    The edge lines of the tile lack a neighbour on one side, so only the inner ones stand
    for a line inside the array. A line's capacitance is spread over the cells along it.
    """
    path = Path(path or EXTRACTED / "rom_bittile.spice")
    totals = capacitors(path)
    header = re.search(r"^\.subckt\s+\S+\s+(.*)$", path.read_text(), re.M | re.I)
    if not header:
        raise TrialError(f"{path}: no subcircuit line")
    ports = header.group(1).upper().split()
    bitlines = [port for port in ports if re.fullmatch(r"BL\d+", port)]
    wordlines = [port for port in ports if re.fullmatch(r"WL\d+", port)]
    if len(bitlines) < 3 or len(wordlines) < 3:
        raise TrialError(f"{path}: the tile needs three bitlines and three wordlines to have inner ones")

    def per_cell(lines, cells):
        inner = lines[1:-1]
        missing = [line for line in inner if line not in totals]
        if missing:
            raise TrialError(f"{path}: no capacitance on {', '.join(missing)}")
        return sum(totals[line] for line in inner) / len(inner) / cells

    return per_cell(bitlines, len(wordlines)), per_cell(wordlines, len(bitlines))


def ports(found):
    return " ".join([f"a{n}" for n in range(found.address_bits)] + [f"q{n}" for n in range(found.bits)])


def write_netlists(found, folder, wire):
    """The candidate's decoder and macro with wire capacitance, beside the leaf schematics."""
    folder = Path(folder) / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    files = []
    for cell, text in netlist.cells_of(found, wiring=wire).items():
        (folder / f"{cell}.spice").write_text(text)
        files.append(folder / f"{cell}.spice")
    return netlist.leaf_files() + files


def render(template, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    try:
        return environment.get_template(template).render(**values)
    except jinja2.TemplateError as error:
        raise TrialError(f"{template}: {error}") from None


def energy_deck(found, vdd, reads):
    """The fixed pattern's first reads, after one warm-up read of the last of them, integrated over whole periods."""
    order = pattern.energy_reads(found.words)[:reads]
    addresses = [order[-1]] + order
    times = [n * PERIOD_NS + HOLD_NS for n in range(len(addresses))]
    sources = [pattern.step_source(f"Va{bit}", f"a{bit}", times, [(a >> bit) & 1 for a in addresses], EDGE_NS,
                                   high=f"{vdd:g}")
               for bit in range(found.address_bits)]
    return render("energy.sp.j2", cell=found.name, reads=reads, frequency=f"{1e3 / PERIOD_NS:g} MHz",
                  order=" ".join(map(str, order)), vdd=f"{vdd:g}", period=PERIOD_NS, edge=EDGE_NS,
                  sources=sources, ports=ports(found), step=0.1, cap=ENERGY_CAP_NS,
                  start=PERIOD_NS + HOLD_NS, stop=(reads + 1) * PERIOD_NS + HOLD_NS)


def access_plan(found):
    """The farthest word and its block; the address before it is word 0, in another block where there is one."""
    split = found.split
    block, _, row, _ = found.farthest()
    return split.word(block, row, split.split - 1), block


def access_timeline(setup=SETUP_NS, high=HIGH_NS):
    """Times in ns of the address change, the clock edges of the timed read and the end of the run."""
    change = 2.0
    return {"change": change, "timed_rise": change + setup, "timed_fall": change + setup + high,
            "stop": change + setup + high + 8.0}


def access_deck(found, vdd, setup=SETUP_NS, high=HIGH_NS):
    word, block = access_plan(found)
    times = access_timeline(setup, high)
    level = f"{vdd:g}"
    sources = [pattern.step_source(f"Va{bit}", f"a{bit}", [0, times["change"]], [0, (word >> bit) & 1], EDGE_NS,
                                   high=level)
               for bit in range(found.address_bits)]
    clock = pattern.step_source("Vclk", "clk", [0, times["timed_rise"], times["timed_fall"]], [0, 1, 0], EDGE_NS,
                                high=level)
    # a single block is only entered from standby, so EN rises with the address
    one_block = found.split.blocks == 1
    enable = pattern.step_source("Ven", "en", [0, times["change"]], [0, 1] if one_block else [1, 1], EDGE_NS,
                                 high=level)
    bitlines = [f"xdut.bl{block}_{column}" for column in range(found.columns)]
    expected = found.contents.words[word]
    start = [(line, 0) for line in bitlines]
    start += [(f"xdut.xsense{j}.mq", level if bit == "1" else 0) for j, bit in enumerate(expected)]
    probes = bitlines + [f"xdut.xsense{j}.mq" for j in range(found.bits)] + [f"q{n}" for n in range(found.bits)]
    text = render("access.sp.j2", cell=found.name, word=word, block=block, vdd=level, clock=clock, enable=enable,
                  sources=sources, ports=ports(found), start=start, step=ACCESS_STEP_NS, stop=times["stop"],
                  probes=" ".join(f"v({probe})" for probe in probes))
    return text, {"word": word, "block": block, "columns": found.columns, **times}


def standby_deck(found, vdd):
    nodesets = [("xdut.enl", 0)]
    for j in range(found.bits):
        nodesets += [(f"xdut.xsense{j}.mq", 0), (f"xdut.xsense{j}.sq", f"{vdd:g}")]
    return render("standby.sp.j2", cell=found.name, vdd=f"{vdd:g}", address=range(found.address_bits),
                  ports=ports(found), nodesets=nodesets)


def read_columns(path, count):
    """Time in ns and each probe's voltage from a wrdata file of count probes."""
    try:
        times, waves = pattern.read_waves(path, count)
    except pattern.PatternError as error:
        raise TrialError(str(error)) from None
    return times * 1e9, waves


def settled(times, wave, target, band, start, end):
    """The time from which the wave stays within band of target over [start, end], or None if it is off at end."""
    inside = np.abs(wave - target) <= band
    window = (times >= start) & (times <= end)
    if not window.any():
        return None
    last = np.nonzero(window)[0][-1]
    if not inside[last]:
        return None
    outside = np.nonzero(window & ~inside)[0]
    if not len(outside):
        return start
    n = outside[-1]
    # linear crossing between the last sample outside and the next one
    t0, t1, v0, v1 = times[n], times[n + 1], wave[n] - target, wave[n + 1] - target
    edge = band if v0 > 0 else -band
    return float(t0 + (t1 - t0) * (edge - v0) / (v1 - v0)) if v1 != v0 else float(t1)


def judge_access(times, waves, plan, expected, vdd, setup=SETUP_NS):
    """Precharge, ready and clock-to-Q times of the timed read, and the access time they add up to.

    expected holds the word's bits, most significant first; bit j is Q(bits-1-j), and the
    master latch output MQ of its sense cell is the inverse. A bitline short of 90% of the
    supply at the clock, a latch or Q off its rail, gives the end of the window instead.
    """
    columns, bits = plan["columns"], len(expected)
    if len(waves) != columns + 2 * bits:
        raise TrialError(f"expected {columns + 2 * bits} waveforms, found {len(waves)}")
    change, rise, fall, stop = plan["change"], plan["timed_rise"], plan["timed_fall"], plan["stop"]
    window = stop - change
    band = BAND * vdd
    charged = []
    for wave in waves[:columns]:
        above = np.nonzero((times >= change) & (times <= rise) & (wave >= PRECHARGED * vdd))[0]
        charged.append(times[above[0]] - change if len(above) else window)
    ready, clock_q, wrong = [], [], 0
    for j, bit in enumerate(expected):
        latch = waves[columns + j]
        output = waves[columns + bits + bits - 1 - j]
        latch_level = 0.0 if bit == "1" else vdd
        output_level = vdd if bit == "1" else 0.0
        held = settled(times, latch, latch_level, band, rise, fall)
        shown = settled(times, output, output_level, band, fall, stop)
        if held is None or shown is None:
            wrong += 1
            continue
        ready.append(held - rise)
        clock_q.append(shown - fall)
    precharge = max(charged)
    if wrong or precharge >= window:
        access = window
    else:
        access = setup + max(ready) + max(clock_q)
    return {"precharge_ns": precharge, "ready_ns": max(ready) if ready else window,
            "clock_q_ns": max(clock_q) if clock_q else window, "wrong_bits": wrong, "access_ns": access}


def run(folder, template_text, deck_name, corner, vdd, netlists, expected=()):
    characterise.prepare(folder, corner, vdd, netlists)
    (Path(folder) / deck_name).write_text(template_text)
    try:
        return characterise.parse(characterise.ngspice(folder, deck_name), expected)
    except characterise.BenchError as error:
        raise TrialError(str(error)) from None


def evaluate(candidate, folder, reads=READS, wire=None, base=GEOMETRY, corners=None, workers=1):
    """Every figure of one candidate; any deck that fails or prints no figure fails the trial.

    With more than one worker the decks run side by side, each ngspice on one thread.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    found = geometry(candidate, base)
    wire = wire or wiring()
    table = corners or characterise.corners()
    netlists = write_netlists(found, folder, wire)
    figures = {"wire_bl_ff": wire[0] * 1e15, "wire_wl_ff": wire[1] * 1e15}

    tt = table["tt_27"]
    deck, plan = access_deck(found, ACCESS_VDD)
    jobs = {"energy": (energy_deck(found, tt["vdd"], reads), "energy.sp", tt, tt["vdd"], ["pj_per_read"])}
    for name in ("ss_85", "ss_m40"):
        jobs[f"access_{name}"] = (deck, "access.sp", table[name], ACCESS_VDD, [])
    for name in ("tt_27", "ff_85"):
        vdd = table[name]["vdd"]
        jobs[f"standby_{name}"] = (standby_deck(found, vdd), "standby.sp", table[name], vdd, ["low_ua", "high_ua"])
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run, folder / name, text, deck_name, corner, vdd, netlists, expected)
                   for name, (text, deck_name, corner, vdd, expected) in jobs.items()}
    printed = {name: future.result() for name, future in futures.items()}

    figures["pj_per_read"] = printed["energy"]["pj_per_read"]
    for name in ("ss_85", "ss_m40"):
        times, waves = read_columns(folder / f"access_{name}" / "access.txt", plan["columns"] + 2 * found.bits)
        result = judge_access(times, waves, plan, found.contents.words[plan["word"]], ACCESS_VDD)
        figures[f"precharge_{name}_ns"] = result["precharge_ns"]
        if name == "ss_85":
            figures.update(access_ns=result["access_ns"], ready_ns=result["ready_ns"], clock_q_ns=result["clock_q_ns"],
                           wrong_bits=result["wrong_bits"])
    for name in ("tt_27", "ff_85"):
        figures[f"standby_{name}_ua"] = max(printed[f"standby_{name}"]["low_ua"], printed[f"standby_{name}"]["high_ua"])
    figures["area_um2"] = area(found, folder / "spice")
    return figures


def cell_areas(gds=GDS):
    """Bounding-box area of each drawn leaf cell, in um2."""
    import klayout.db as kdb
    areas = {}
    # a block's layout, such as rom_decoder, holds routing, so only the hand-written leaf cells count
    leaves = {path.stem for path in netlist.leaf_files()}
    for path in sorted(Path(gds).glob("rom_*.gds")):
        if path.stem not in leaves:
            continue
        layout = kdb.Layout()
        layout.read(str(path))
        cell = layout.cell(path.stem)
        if cell is None:
            raise TrialError(f"{path} holds no cell {path.stem}")
        box = cell.dbbox()
        areas[path.stem] = box.width() * box.height()
    if "rom_bittile" not in areas:
        raise TrialError(f"no rom_bittile layout in {gds}: run make build first")
    return areas


# cells drawn only at one size: a sized copy or the undrawn 3-to-8 predecoder takes the area
# per transistor of the drawn cell it grew from
SIBLINGS = [(r"_precharge_f\d+$", "rom_precharge"), (r"^rom_wldrv_f\d+$", "rom_wldrv"), (r"^rom_blocken_p\d+$", "rom_blocken"),
            (r"^rom_predec3$", "rom_predec")]


def area(found, folder, areas=None):
    """Sum of the leaf footprints of the candidate's netlist, without routing; a bit cell is a sixteenth of rom_bittile."""
    areas = dict(areas or cell_areas())
    areas["rom_bit0"] = areas["rom_bit1"] = areas["rom_bittile"] / 16
    texts = [Path(p).read_text() for p in netlist.leaf_files()] + [p.read_text() for p in Path(folder).glob("*.spice")]
    body = {}
    for text in texts:
        for name, lines in re.findall(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S):
            body[name] = [line.split()[-1] if not re.search(r"\bw=", line) else "device"
                          for line in lines.splitlines() if line[:1] in "Xx"]
    transistors = {}

    def count(name):
        if name not in transistors:
            transistors[name] = sum(1 if child == "device" else count(child) for child in body.get(name, []))
        return transistors[name]

    def footprint(name):
        if name in areas:
            return areas[name]
        for rule, drawn in SIBLINGS:
            if re.search(rule, name):
                return areas[drawn] / count(drawn) * count(name)
        if name not in body:
            raise TrialError(f"cell {name} has neither a layout nor a netlist")
        return sum(footprint(child) for child in body[name] if child != "device")

    return footprint(found.name)
