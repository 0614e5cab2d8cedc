"""Reads of the critical path packed into few periods, for the margin and access benches and the timing searches."""

import dataclasses
import math
from pathlib import Path

from goarom.rom import netlist, pattern, timing_file

# the first transient enters the far block at the setup edge with its column at 0 V, reads the full row and then
# the row read as 1 straight after it; the second wakes the macro from standby by EN at the setup edge
FIRST = ("entered", "zero", "after_zero")
CASES = FIRST + ("woken",)
EXPECTED = {"entered": 1, "zero": 0, "after_zero": 1, "woken": 1}
HIGH, LOW = pattern.HIGH, pattern.LOW
EDGE_NS = pattern.EDGE_PS / 1000
# the clock starts low for this long before the first address change, with the macro as the .ic leaves it
LEAD_NS = 1.0
# the trip-point tie closes this long after the last strobe, and the run goes on for TRIP_TAIL_NS after that
# strobe; the trip point must then have settled to within DRIFT_MV over the last SETTLE_NS. On the path at
# ss, 1.14 V and -40 C it came within 1.4 mV of its final value 8 ns after the tie, and moved by 0.5 mV/ns then
TIE_NS = 0.5
TRIP_TAIL_NS = 10.0
SETTLE_NS = 1.0
DRIFT_MV = 2.0
# bitline and sense node are sampled just before the strobe edge, Q just before the next one or the end of its
# transient, which must leave time for clock-to-Q (3.11 ns at ss, 1.14 V, -40 C)
BEFORE_NS = 0.025
Q_BEFORE_NS = 0.05
MIN_TAIL_NS = 4.0


class CyclesError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Timing:
    """Phase times of one deck. The first read and the woken read change their inputs setup_ns before the
    rise; every later read changes its address hold_ns after the fall before it, and EN falls
    enable_hold_ns after the rise of the last first-transient read when that is given."""

    setup_ns: float
    hold_ns: float
    high_ns: float
    low_ns: float
    enable_setup_ns: float = None
    enable_hold_ns: float = None
    tail_ns: float = 5.0

    def __post_init__(self):
        for name in ("setup_ns", "high_ns", "low_ns", "tail_ns"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise CyclesError(f"{name} must be a positive time, not {value}")
        if not math.isfinite(self.hold_ns) or self.hold_ns >= self.low_ns:
            raise CyclesError(f"the address must change inside the low phase: hold {self.hold_ns} ns, low "
                              f"{self.low_ns} ns")
        if self.enable_setup_ns is not None and not self.enable_setup_ns > 0:
            raise CyclesError(f"enable_setup_ns must be positive, not {self.enable_setup_ns}")
        if self.tail_ns < MIN_TAIL_NS:
            raise CyclesError(f"a tail of {self.tail_ns} ns leaves Q of the last read no time to settle")


def datasheet(setup_ns, hold_ns, high_ns, low_ns, tail_ns=5.0):
    """The bench timing from datasheet values: every address change exactly at the setup edge."""
    low = max(low_ns, setup_ns + hold_ns)
    return Timing(setup_ns, low - setup_ns, high_ns, low, tail_ns=tail_ns)


def words(geometry):
    """Zero, one and away: the far block's full row, the row read as 1, and the word that differs from it in every
    address bit, so that the block, mux and row paths all switch at the setup edge."""
    zero, one = geometry.path_words()
    if geometry.split.blocks < 2:
        raise CyclesError(f"{geometry.name}: one block, so no block can be entered from another")
    return zero, one, one ^ (geometry.words - 1)


def expected_word(geometry, word):
    """The word that the critical path holds at an address of its far block, most significant bit first."""
    block, column, zero_row, one_row = geometry.farthest()
    at_block, row, mux = geometry.split.place(word)
    if at_block != block:
        raise CyclesError(f"word {word} is not in the far block {block}, which alone holds cells on the path")
    bits = []
    for j in range(geometry.bits):
        c = j * geometry.split.split + mux
        stored_zero = row == zero_row or (c == column and row != one_row)
        bits.append("0" if stored_zero else "1")
    return "".join(bits)


def _transient(reads, timing, en_start, last, trip):
    """Clock, address and EN changes, strobes and Q checks of one transient from its reads.

    reads is a list of (case or None, word); the first read changes its inputs at the setup edge.
    """
    clock, address, enable = [(0.0, 0)], [], [(0.0, en_start)]
    strobes, checks, changes = {}, {}, {}
    rise = timing.setup_ns + LEAD_NS if reads[0][0] != "woken" else max(timing.setup_ns,
                                                                        timing.enable_setup_ns or 0) + LEAD_NS
    falls = []
    for n, (case, word) in enumerate(reads):
        if n:
            rise = falls[-1] + timing.low_ns
            change = falls[-1] + timing.hold_ns
        elif case == "woken":
            change = rise - timing.setup_ns
            enable.append((rise - (timing.enable_setup_ns or timing.setup_ns), 1))
        else:
            change = rise - timing.setup_ns
        address.append((change, word))
        clock += [(rise, 1), (rise + timing.high_ns, 0)]
        falls.append(rise + timing.high_ns)
        if case:
            strobes[case] = falls[-1]
            changes[case] = change
    if timing.enable_hold_ns is not None and reads[-1][0] == last:
        rises = [time for time, level in clock if level == 1]
        enable.append((rises[-1] + timing.enable_hold_ns, 0))
    stop = falls[-1] + (TRIP_TAIL_NS if trip else timing.tail_ns)
    for n, (case, _) in enumerate(reads):
        if case:
            checks[case] = falls[n + 1] - Q_BEFORE_NS if n + 1 < len(falls) else stop - 0.01
    tie = falls[-1] + TIE_NS if trip else None
    return {"clock": clock, "address": address, "enable": enable, "strobes": strobes, "checks": checks,
            "changes": changes, "stop": stop, "tie": tie, "falls": falls}


def plan(geometry, timing, cases=CASES, trip=True):
    """The transients that hold the given cases; the trip point is found at the end of the last."""
    unknown = [case for case in cases if case not in CASES]
    if unknown or not cases:
        raise CyclesError(f"unknown or no cases: {unknown or cases}")
    zero, one, away = words(geometry)
    first = [case for case in FIRST if case in cases]
    transients = []
    if first:
        reads = [("entered" if "entered" in cases else None, one)]
        order = {"zero": zero, "after_zero": one}
        last = first[-1]
        for case in ("zero", "after_zero"):
            if FIRST.index(last) >= FIRST.index(case):
                reads.append((case if case in cases else None, order[case]))
        transients.append(("first", reads, 1, last))
    if "woken" in cases:
        transients.append(("woken", [("woken", one)], 0, "woken"))
    built = []
    for n, (name, reads, en_start, last) in enumerate(transients):
        entry = _transient(reads, timing, en_start, last, trip=trip and n == len(transients) - 1)
        entry["address"].insert(0, (0.0, away))
        entry.update(name=name, reads=reads)
        built.append(entry)
    return {"zero": zero, "one": one, "away": away, "transients": built}


def source(name, node, changes, high="{vdd}"):
    """A pwl source from (time in ns, level) pairs; the first pair is the level at 0."""
    points = [f"0 {high if changes[0][1] else 0}"]
    for (_, before), (time, level) in zip(changes, changes[1:]):
        if level != before:
            points += [f"{time:.6g}n {high if before else 0}", f"{time + EDGE_NS:.6g}n {high if level else 0}"]
    return f"{name} {node} 0 pwl({' '.join(points)})"


def vector(changes):
    """The same levels as an alter vector, with the supply taken from the run."""
    points = []
    last = changes[0][1]
    points.append(f"0 {'$&supply' if last else 0}")
    for time, level in changes[1:]:
        if level != last:
            points += [f"{time:.6g}n {'$&supply' if last else 0}", f"{time + EDGE_NS:.6g}n {'$&supply' if level else 0}"]
            last = level
    return f"[ {' '.join(points)} ]"


def address_sources(geometry, changes, name="Va"):
    return [source(f"{name}{n}", f"a{n}", [(time, (word >> n) & 1) for time, word in changes])
            for n in range(geometry.address_bits)]


def _pin(geometry, bit):
    return f"q{geometry.bits - 1 - bit}"


def _stimulus(geometry, entry, tie):
    """Every pwl source of one transient as (instance, node, changes)."""
    sources = [("Vclk", "clk", entry["clock"]), ("Ven", "en", entry["enable"])]
    sources += [(f"Va{n}", f"a{n}", [(time, (word >> n) & 1) for time, word in entry["address"]])
                for n in range(geometry.address_bits)]
    if tie is not None:
        sources.append(("Vtie", "tie", [(0.0, 0), (entry["tie"], 1)] if tie and entry["tie"] else [(0.0, 0)]))
    return sources


def _case_lines(geometry, case, entry, expected):
    """Measures of one case, and its level and wrong flag kept in variables across transients."""
    strobe = entry["strobes"][case] - BEFORE_NS
    check = entry["checks"][case]
    lines = [f"meas tran bl_{case} find v(bl_tp) at={strobe:.6g}n",
             f"meas tran sn_{case} find v(sense_tp) at={strobe:.6g}n"]
    lines += [f"meas tran q{n}_{case} find v(q{n}) at={check:.6g}n" for n in range(geometry.bits)]
    lines.append("let wrong = 0")
    for j, bit in enumerate(expected):
        pin = _pin(geometry, j)
        test = f"{pin}_{case} lt hi" if bit == "1" else f"{pin}_{case} gt lo"
        lines += [f"if {test}", "  let wrong = 1", "end"]
    if EXPECTED[case]:
        lines += [f"let level = sn_{case}", f"if bl_{case} lt sn_{case}", f"  let level = bl_{case}", "end"]
    else:
        lines += [f"let level = sn_{case}", f"if bl_{case} gt sn_{case}", f"  let level = bl_{case}", "end"]
    lines += [f"set level_{case} = \"$&level\"", f"set wrong_{case} = \"$&wrong\""]
    return lines


def tie_lines(bit):
    return ["* after the last strobe the switch ties the sense node to a copy of its inverter's output, so it",
            "* settles at the trip point of this instance; a dc sweep of the node needs gmin stepping at every point",
            "Stp sense_tp tp tie 0 tie",
            ".model tie sw vt=0.5 vh=0 ron=1 roff=1e12",
            f"Btp tp 0 v=v(xdut.xsense{bit}.so)",
            ""]


def read_lines(geometry, p):
    """One comment line for each read of the far block: its transient, word, input change, strobe and window end."""
    lines = []
    for entry in p["transients"]:
        for case, time in entry["strobes"].items():
            word = p["one"] if EXPECTED[case] else p["zero"]
            lines.append(f"* read {case}: transient {entry['name']} word {word} expect {expected_word(geometry, word)} "
                         f"change {entry['changes'][case]:.6f}n strobe {time:.6f}n end {entry['checks'][case]:.6f}n")
    return lines


def deck_text(geometry, timing, cases=CASES, title=None, notes=(), step_ns=1.0, drift_mv=DRIFT_MV, waves=None,
              includes=(), margins=True):
    """A deck that reads the cases, finds the trip point at the end and prints mv and each case's margin.

    A case that reads a wrong Q prints the negative supply as its margin. mv is printed only
    when the trip point has settled. Without margins the deck only writes Q of each transient
    to waves, with a line for each read that a post can judge.
    """
    p = plan(geometry, timing, cases, trip=margins)
    zero, one, away = p["zero"], p["one"], p["away"]
    far, column, _, _ = geometry.farthest()
    bit = column // geometry.split.split
    pin = _pin(geometry, bit)
    transients = p["transients"]
    ports = ["clk", "en"] + [f"a{n}" for n in range(geometry.address_bits)] + [f"q{n}" for n in range(geometry.bits)]
    first = transients[0]
    netlist = [f"{name} {node} 0 {'pwl(0 0 1 0)' if name == 'Vtie' else source(name, node, changes)[len(name) + len(node) + 4:]}"
               for name, node, changes in _stimulus(geometry, first, len(transients) == 1 if margins else None)]
    ordered = [case for case in CASES if case in cases]
    ic = ["v(bl_tp)=0"] + [f"v(xdut.bl{far}_{c})=0" for c in range(geometry.columns) if c != column]
    ic += [f"v(xdut.mo{far}_{j})=0" for j in range(geometry.bits)]
    ic += [f"v(xdut.xsense{j}.{node})={{vdd}}" for j in range(geometry.bits) for node in ("mq", "sq")]
    ic.append("v(xdut.xctrl.enh)=0")
    lines = [
        title or f"bitline margin of {geometry.path} against the trip point of its own sense inverter",
        *(f"* {note}" for note in notes),
        f"* words: {away} in block {geometry.split.place(away)[0]}, then {one} (read as 1) and {zero} (the full "
        f"row, read as 0) of block {far}; column {column} on {pin.upper()} is bl_tp",
        f"* setup {timing.setup_ns:g}n, hold {timing.hold_ns:g}n after the fall, high {timing.high_ns:g}n, low "
        f"{timing.low_ns:g}n" + (f", EN setup {timing.enable_setup_ns:g}n" if timing.enable_setup_ns else "")
        + (f", EN falls {timing.enable_hold_ns:g}n after the last rise" if timing.enable_hold_ns is not None else ""),
        *(f"* transient {entry['name']}: " + ", ".join(f"{case or 'word'} {word}" for case, word in entry["reads"])
          + f", strobes {', '.join(f'{case} {time:.6g}n' for case, time in entry['strobes'].items())}"
          for entry in transients),
        *(read_lines(geometry, p) if not margins else []),
        "",
        *(f".include {name}" for name in includes),
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        *netlist,
        f"Xdut {' '.join(ports)} sense_tp bl_tp vdd vss {geometry.path}",
        "",
        *(tie_lines(bit) if margins else []),
        "* the far block's columns and mux outputs start at 0 V, as in a block left long ago, every output",
        "* register at Q = 0 and the enable hold of the control cleared",
        *(f".ic {' '.join(ic[n:n + 6])}" for n in range(0, len(ic), 6)),
        "* gmin stepping from the start, because plain Newton does not reach the operating point of this netlist",
        ".options klu noopiter",
        "",
        ".control",
        "set num_threads=1",
        "let supply = @vdd[dc]",
        f"let hi = {HIGH:g} * supply",
        f"let lo = {LOW:g} * supply",
    ]
    for n, entry in enumerate(transients):
        last = n == len(transients) - 1
        if n:
            lines += [f"alter @{name.lower()}[pwl] = {vector(changes)}"
                      for name, node, changes in _stimulus(geometry, entry, last if margins else None)]
        elif last and margins:
            lines.append(f"alter @vtie[pwl] = {vector([(0.0, 0), (entry['tie'], 1)])}")
        lines.append(f"tran {step_ns:g}n {entry['stop']:.6g}n")
        if not margins:
            lines.append(f"wrdata {entry['name']}_{waves} " + " ".join(f"v(q{k})" for k in range(geometry.bits)))
            continue
        for case in ordered:
            if case in entry["strobes"]:
                word = one if EXPECTED[case] else zero
                lines += _case_lines(geometry, case, entry, expected_word(geometry, word))
        if last:
            stop = entry["stop"]
            lines += [f"meas tran trip find v(sense_tp) at={stop - 0.01:.6g}n",
                      f"meas tran trip_early find v(sense_tp) at={stop - 0.01 - SETTLE_NS:.6g}n",
                      "let drift = abs(trip - trip_early) * 1000"]
    if not margins:
        return "\n".join(lines + [".endc", ".end", ""])
    for n, case in enumerate(ordered):
        if EXPECTED[case]:
            lines.append(f"let m_{case} = ($level_{case} - trip) * 1000")
        else:
            lines.append(f"let m_{case} = (trip - $level_{case}) * 1000")
        lines += [f"if $wrong_{case} gt 0", f"  let m_{case} = -supply * 1000", "end"]
        lines += [f"let mv = m_{case}"] if not n else [f"if m_{case} lt mv", f"  let mv = m_{case}", "end"]
        lines += [
                  f"echo \"mv_{case} = $&m_{case}\"", f"echo \"wrong_{case} = $wrong_{case}\""]
    lines += ["let trip_mv = trip * 1000", "echo \"trip_mv = $&trip_mv\"", "echo \"trip_drift = $&drift\"",
              f"if drift gt {drift_mv:g}",
              f"  echo \"the trip point moved $&drift mV in the last {SETTLE_NS:g} ns of the run, more than {drift_mv:g}\"",
              "else", "  echo \"mv = $&mv\"", "end", ".endc", ".end", ""]
    return "\n".join(lines)


def write_deck(render, geometry_path, deck, timing_path):
    """Types out a deck from a geometry and the datasheet timing; render takes both and the geometry's path."""
    geometry = netlist.load(geometry_path)
    sheet = timing_file.load(timing_path)
    relative = Path(geometry_path).resolve().relative_to(netlist.ROOT)
    Path(deck).write_text(render(geometry, sheet, relative))
