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
# ss, 1.14 V and -40 C it came within 1.4 mV of its final value 8 ns after the tie, and moved by 0.5 mV/ns then.
# The tie waits for the master latch of the last read to close: at ss, 1.14 V, 85 C MEN fell 1.3 ns after the
# clock pin on the RC path, and 1.6 ns after the middle of a 1 ns clock edge on the hrhc path
TIE_NS = 4.0
TRIP_TAIL_NS = 13.5
SETTLE_NS = 1.0
DRIFT_MV = 2.0
# bitline and sense node are read where MEN, the master enable of every rom_sense, falls through half the
# supply after the strobe's falling clock edge and before the next rising one; Q is read just before the next
# falling edge or the end of its transient, which must leave time for clock-to-Q
MEN = "v(xdut.men)"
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
    clock_edge_ns: float = EDGE_NS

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
        edge = self.clock_edge_ns
        if not (math.isfinite(edge) and 0 < edge < min(self.high_ns, self.low_ns, LEAD_NS + self.setup_ns)):
            raise CyclesError(f"a clock edge of {edge} ns does not fit the high, low and setup times")


def datasheet(setup_ns, hold_ns, high_ns, low_ns, tail_ns=5.0, clock_edge_ns=EDGE_NS):
    """The bench timing from datasheet values: every address change exactly at the setup edge."""
    low = max(low_ns, setup_ns + hold_ns)
    return Timing(setup_ns, low - setup_ns, high_ns, low, tail_ns=tail_ns, clock_edge_ns=clock_edge_ns)


def clock_shift(timing):
    """How far each clock ramp starts before its pin time, so that every 50% point stays where a
    ramp of EDGE_NS puts it."""
    return (timing.clock_edge_ns - EDGE_NS) / 2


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
    shift = clock_shift(timing)
    windows = {}
    for n, (case, _) in enumerate(reads):
        if case:
            end = falls[n] + timing.low_ns - shift if n + 1 < len(falls) else (tie if trip else stop)
            windows[case] = (falls[n] - shift, end)
    return {"clock": clock, "address": address, "enable": enable, "strobes": strobes, "checks": checks,
            "changes": changes, "stop": stop, "tie": tie, "falls": falls, "windows": windows}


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


def source(name, node, changes, high="{vdd}", edge_ns=EDGE_NS, shift_ns=0.0):
    """A pwl source from (time in ns, level) pairs; the first pair is the level at 0. Each ramp lasts
    edge_ns and starts shift_ns before its time."""
    points = [f"0 {high if changes[0][1] else 0}"]
    for (_, before), (time, level) in zip(changes, changes[1:]):
        if level != before:
            start = time - shift_ns
            points += [f"{start:.6g}n {high if before else 0}", f"{start + edge_ns:.6g}n {high if level else 0}"]
    return f"{name} {node} 0 pwl({' '.join(points)})"


def vector(changes, edge_ns=EDGE_NS, shift_ns=0.0):
    """The same levels as an alter vector, with the supply taken from the run."""
    points = []
    last = changes[0][1]
    points.append(f"0 {'$&supply' if last else 0}")
    for time, level in changes[1:]:
        if level != last:
            start = time - shift_ns
            points += [f"{start:.6g}n {'$&supply' if last else 0}",
                       f"{start + edge_ns:.6g}n {'$&supply' if level else 0}"]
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


def _ramps(name, timing):
    """Edge and shift of a source's ramps: the clock's own, every other source's EDGE_NS."""
    if name == "Vclk":
        return {"edge_ns": timing.clock_edge_ns, "shift_ns": clock_shift(timing)}
    return {"edge_ns": EDGE_NS, "shift_ns": 0.0}


def _case_lines(geometry, case, entry, expected):
    """Measures of one case, and its level, closing flag and wrong flag kept in variables across transients.

    The level is read where MEN falls through half the supply inside the case's window; a case without
    that crossing keeps closed_<case> at 0 and no level.
    """
    start, end = entry["windows"][case]
    check = entry["checks"][case]
    when = f"when men_gap=0 fall=1 from={start:.6g}n to={end:.6g}n"
    lines = [f"let men_{case} = -1", f"meas tran men_{case} {when}", f"set closed_{case} = 0",
             f"if men_{case} ge 0", f"  set closed_{case} = 1",
             f"  meas tran bl_{case} find v(bl_tp) {when}",
             f"  meas tran sn_{case} find v(sense_tp) {when}"]
    if EXPECTED[case]:
        lines += [f"  let level = sn_{case}", f"  if bl_{case} lt sn_{case}", f"    let level = bl_{case}", "  end"]
    else:
        lines += [f"  let level = sn_{case}", f"  if bl_{case} gt sn_{case}", f"    let level = bl_{case}", "  end"]
    lines += [f"  set level_{case} = \"$&level\"", "end"]
    lines += [f"meas tran q{n}_{case} find v(q{n}) at={check:.6g}n" for n in range(geometry.bits)]
    lines.append("let wrong = 0")
    for j, bit in enumerate(expected):
        pin = _pin(geometry, j)
        test = f"{pin}_{case} lt hi" if bit == "1" else f"{pin}_{case} gt lo"
        lines += [f"if {test}", "  let wrong = 1", "end"]
    lines.append(f"set wrong_{case} = \"$&wrong\"")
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


# plain Newton does not reach the operating point of the extracted path, and gmin stepping is slower than optran
OP_LINES = ["* the operating point by a 2 ns transient at the starting levels (optran), without Newton or gmin "
            "stepping", ".options klu"]


def deck_text(geometry, timing, cases=CASES, title=None, notes=(), step_ns=1.0, drift_mv=DRIFT_MV, waves=None,
              includes=(), margins=True, cell=None):
    """A deck that reads the cases, finds the trip point at the end and prints mv and each case's margin.

    A case that reads a wrong Q prints the negative supply as its margin. mv is printed only
    when the trip point has settled and MEN fell in the window of every case. Without margins
    the deck only writes Q of each transient to waves, with a line for each read that a post
    can judge. cell names another subcircuit with the ports of geometry.path.
    """
    p = plan(geometry, timing, cases, trip=margins)
    zero, one, away = p["zero"], p["one"], p["away"]
    far, column, _, _ = geometry.farthest()
    bit = column // geometry.split.split
    pin = _pin(geometry, bit)
    transients = p["transients"]
    ports = ["clk", "en"] + [f"a{n}" for n in range(geometry.address_bits)] + [f"q{n}" for n in range(geometry.bits)]
    first = transients[0]
    netlist = [f"{name} {node} 0 pwl(0 0 1 0)" if name == "Vtie" else source(name, node, changes, **_ramps(name, timing))
               for name, node, changes in _stimulus(geometry, first, len(transients) == 1 if margins else None)]
    ordered = [case for case in CASES if case in cases]
    ic = ["v(bl_tp)=0"] + [f"v(xdut.bl{far}_{c})=0" for c in range(geometry.columns) if c != column]
    ic += [f"v(xdut.mo{far}_{j})=0" for j in range(geometry.bits)]
    ic += [f"v(xdut.xsense{j}.{node})={{vdd}}" for j in range(geometry.bits) for node in ("mq", "sq")]
    ic.append("v(xdut.xctrl.enh)=0")
    lines = [
        title or f"bitline margin of {cell or geometry.path} against the trip point of its own sense inverter",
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
        f"Xdut {' '.join(ports)} sense_tp bl_tp vdd vss {cell or geometry.path}",
        "",
        *(tie_lines(bit) if margins else []),
        "* the far block's columns and mux outputs start at 0 V, as in a block left long ago, every output",
        "* register at Q = 0 and the enable hold of the control cleared",
        *(f".ic {' '.join(ic[n:n + 6])}" for n in range(0, len(ic), 6)),
        *(OP_LINES if margins else ["* gmin stepping from the start, because plain Newton does not reach the operating "
                                    "point of this netlist", ".options klu noopiter"]),
        "",
        ".control",
        "set num_threads=1",
        *(["optran 0 0 0 100p 2n 0"] if margins else []),
        "let supply = @vdd[dc]",
        f"let hi = {HIGH:g} * supply",
        f"let lo = {LOW:g} * supply",
    ]
    for n, entry in enumerate(transients):
        last = n == len(transients) - 1
        if n:
            lines += [f"alter @{name.lower()}[pwl] = {vector(changes, **_ramps(name, timing))}"
                      for name, node, changes in _stimulus(geometry, entry, last if margins else None)]
        elif last and margins:
            lines.append(f"alter @vtie[pwl] = {vector([(0.0, 0), (entry['tie'], 1)])}")
        lines.append(f"tran {step_ns:g}n {entry['stop']:.6g}n")
        if not margins:
            lines.append(f"wrdata {entry['name']}_{waves} " + " ".join(f"v(q{k})" for k in range(geometry.bits)))
            continue
        lines.append(f"let men_gap = {MEN} - 0.5 * supply")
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
    lines.append("let open = 0")
    windows = {case: entry["windows"][case] for entry in transients for case in entry["windows"]}
    for n, case in enumerate(ordered):
        start, end = windows[case]
        lines.append(f"let m_{case} = -supply * 1000")
        lines.append(f"if $closed_{case} gt 0")
        if EXPECTED[case]:
            lines.append(f"  let m_{case} = ($level_{case} - trip) * 1000")
        else:
            lines.append(f"  let m_{case} = (trip - $level_{case}) * 1000")
        lines += [f"  if $wrong_{case} gt 0", f"    let m_{case} = -supply * 1000", "  end",
                  f"  echo \"mv_{case} = $&m_{case}\"", "else", "  let open = open + 1",
                  f"  echo \"{case}: MEN does not fall through half the supply between {start:.6g} ns and {end:.6g} ns\"",
                  "end"]
        lines += [f"let mv = m_{case}"] if not n else [f"if m_{case} lt mv", f"  let mv = m_{case}", "end"]
        lines.append(f"echo \"wrong_{case} = $wrong_{case}\"")
    lines += ["let trip_mv = trip * 1000", "echo \"trip_mv = $&trip_mv\"", "echo \"trip_drift = $&drift\"",
              f"if drift gt {drift_mv:g}",
              f"  echo \"the trip point moved $&drift mV in the last {SETTLE_NS:g} ns of the run, more than {drift_mv:g}\"",
              "else", "  if open gt 0", "    echo \"no mv: MEN did not fall in $&open cases\"", "  else",
              "    echo \"mv = $&mv\"", "  end", "end", ".endc", ".end", ""]
    return "\n".join(lines)


def write_deck(render, geometry_path, deck, timing_path):
    """Types out a deck from a geometry and the datasheet timing; render takes both and the geometry's path."""
    geometry = netlist.load(geometry_path)
    sheet = timing_file.load(timing_path)
    relative = Path(geometry_path).resolve().relative_to(netlist.ROOT)
    Path(deck).write_text(render(geometry, sheet, relative))
