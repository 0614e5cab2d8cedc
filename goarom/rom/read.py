"""The read bench of a macro: hard words in the short form, every address in the full form, both at the setup edge."""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

from goarom.rom import netlist, pattern

ROOT = netlist.ROOT
GEOMETRY = ROOT / "rom" / "rom256x8.toml"
BENCHES = ROOT / "benches"
FORMS = ("short", "full")
WAVES = "read.txt"
TITLES = {"short": "hard words of {name} read at the setup edge, compared with its contents at the falling edge",
          "full": "every address of {name} read at the setup edge, compared with its contents at the falling edge"}

# provisional timing, until the setup, hold and phase times are characterised on the extracted macro; the setup
# and low sums are of cell-bench figures at ss, 1.14 V (85 C, the precharge at -40 C), each rounded up to ROUND_NS
CELL_BENCHES = ROOT / "reports" / "cell_benches.md"
SETUP_PATH = {"rom_selbuf, address to block select": ("selbuf", "ss_85", "delay_ps"),
              "rom_blocken, block entry to precharge on": ("blocken", "ss_85", "enter_ps"),
              "rom_precharge, 64-cell bitline from 0 V": ("precharge", "ss_m40", "charge_ps")}
LOW_PATH = {"rom_blocken, clock fall to precharge on": ("blocken", "ss_85", "pcb_ps"),
            "rom_precharge, 64-cell bitline from 0 V": ("precharge", "ss_m40", "charge_ps")}
CLOCK_Q = ("sense", "ss_85", "clk_q_ps")
MARGIN = 1.3
# the cell benches miss the macro's wiring: a high time summed from them (4.5 ns) read every 0 of the short deck
# as 1 on the extracted rom256x8 at ss, so the high time is the shortest of a sweep of 5.5, 6.5 and 7.5 ns that
# read every word there at 1.2 V, with a margin
HIGH_SWEEP_NS = {"rom256x8": {"ss_m40": 6.5, "ss_85": 7.5}}
HIGH_MARGIN = 1.2
ROUND_NS = 0.5
# the pattern bench's hold, not derived from any cell figure
HOLD_NS = pattern.HOLD_NS

# a coarse step, which the error control refines at the edges. The short deck that signoff sim ran on the
# schematic at tt 27 C, run again in ngspice with a step of 100 ps, read the same words with strobe levels within
# 1.4 mV. Inner nets sampled between the coarse points are off by up to 0.6 V on edges, so Q is judged only at
# the strobes. signoff sim of the short deck on the schematic took about 55 CPU seconds at tt 27 C and at ss 85 C,
# 1.14 V
STEP_PS = 1000


class ReadError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Timing:
    setup_ns: float
    hold_ns: float
    high_ns: float
    low_ns: float
    notes: tuple

    def clock(self):
        """The low phase holds the hold and the setup, so the address changes at both ends of its window."""
        return pattern.Clock(max(self.low_ns, self.setup_ns + self.hold_ns), self.high_ns, self.hold_ns)


def _rounded(picoseconds, margin):
    return math.ceil(picoseconds * margin / 1000 / ROUND_NS - 1e-9) * ROUND_NS


def _terms(path):
    return " + ".join(f"{value:g}p ({name})" for name, value in path.items())


def cell_figure(bench, corner, figure, report=CELL_BENCHES):
    """One figure of the cell-bench report, in its own unit."""
    try:
        text = Path(report).read_text()
    except OSError as error:
        raise ReadError(f"cannot read the cell-bench report {report}: {error.strerror}") from None
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 6 and cells[0] == bench and cells[1] == corner and cells[3] == figure:
            try:
                return float(cells[4])
            except ValueError:
                raise ReadError(f"{report}: {bench} {figure} at {corner} is {cells[4]!r}, not a number") from None
    raise ReadError(f"{report} has no {bench} {figure} at {corner}")


def timing(geometry, report=CELL_BENCHES):
    setup_path = {name: cell_figure(*key, report) for name, key in SETUP_PATH.items()}
    low_path = {name: cell_figure(*key, report) for name, key in LOW_PATH.items()}
    clock_q = cell_figure(*CLOCK_Q, report)
    if geometry.name not in HIGH_SWEEP_NS:
        raise ReadError(f"{geometry.source}: no high time has been swept on the extracted {geometry.name}")
    swept = HIGH_SWEEP_NS[geometry.name]
    setup = _rounded(sum(setup_path.values()), MARGIN)
    slowest = max(swept.values())
    high = _rounded(slowest * 1000, HIGH_MARGIN)
    low = _rounded(sum(low_path.values()), MARGIN)
    sweep = ", ".join(f"{value:g}n at {corner}" for corner, value in swept.items())
    notes = (f"setup {setup:g}n >= {MARGIN:g} x ({_terms(setup_path)})",
             f"high {high:g}n >= {HIGH_MARGIN:g} x {slowest:g}n, the shortest swept high time that read every word on "
             f"the extracted {geometry.name} ({sweep}, 1.2 V)",
             f"low {low:g}n >= {MARGIN:g} x ({_terms(low_path)}), stretched to setup + hold",
             f"hold {HOLD_NS:g}n, the pattern bench's")
    result = Timing(setup, HOLD_NS, high, low, notes)
    clock = result.clock()
    if clock_q * MARGIN / 1000 + pattern.EARLY_PS / 1000 > clock.period_ns:
        raise ReadError(f"a period of {clock.period_ns:g} ns leaves no valid Q before the strobe of the next word")
    return result


def _cells(geometry):
    """Every bit cell as (block, column, row, word, output bit)."""
    split = geometry.split
    for block in range(split.blocks):
        for column in range(geometry.columns):
            for row in range(geometry.rows):
                yield block, column, row, split.word(block, row, column % split.split), column // split.split


def _pin(geometry, bit):
    return f"Q{geometry.bits - 1 - bit}"


def _pins(geometry, bits):
    return " ".join(_pin(geometry, bit) for bit in sorted(bits))


def _where(geometry, word):
    block, row, mux = geometry.split.place(word)
    return f"block {block} row {row} mux {mux}"


def farthest_zero(geometry):
    """Word and output bit of the farthest 0: the far corner of Geometry.farthest() if it holds a 0.

    Otherwise the farthest 0 of the contents, by block, then column along the poly wordline,
    then row along the metal-1 bitline.
    """
    words = geometry.contents.words
    block, column, row, _ = geometry.farthest()
    zeros = [(b, c, r, word, bit) for b, c, r, word, bit in _cells(geometry) if words[word][bit] == "0"]
    if not zeros:
        raise ReadError(f"{geometry.contents.path}: the contents hold no 0, so there is no farthest 0 to read")
    found = max(zeros)
    corner = found[:3] == (block, column, row)
    return found[3], found[4], corner


def rises(geometry, before, after):
    """Output bits that go from 0 to 1 when after is read straight after before."""
    words = geometry.contents.words
    return {bit for bit in range(geometry.bits) if words[before][bit] == "0" and words[after][bit] == "1"}


def _pairs(geometry, used):
    """Ordered pairs of distinct unused words on one block and mux position, with the bits that rise."""
    split = geometry.split
    for block in range(split.blocks):
        for mux in range(split.split):
            group = [split.word(block, row, mux) for row in range(geometry.rows)]
            for before in group:
                for after in group:
                    if before != after and before not in used and after not in used:
                        bits = rises(geometry, before, after)
                        if bits:
                            yield before, after, bits


def rise_pair(geometry, zero):
    """The pair with the most bits rising on a column; on a tie, the one that starts at the farthest 0."""
    found = [(len(bits), before == zero, -before, -after, bits) for before, after, bits in _pairs(geometry, set())]
    if not found:
        raise ReadError(f"{geometry.contents.path}: no word reads 1 straight after a 0 on the same column")
    best = max(found, key=lambda item: item[:4])
    return -best[2], -best[3], best[4]


def entry_pair(geometry, used, zero_block):
    """Two words of one block and mux position for a block entered with columns at 0 V, with the bits that rise.

    The most bits first, then the farthest 0's block, which saves the read that sets it up.
    """
    if geometry.split.blocks < 2:
        raise ReadError(f"{geometry.contents.path}: one block, so no block can be entered from another")
    found = [(len(bits), geometry.split.place(before)[0] == zero_block, -before, -after, bits)
             for before, after, bits in _pairs(geometry, used)]
    if not found:
        raise ReadError(f"{geometry.contents.path}: no two words left on one block and mux position read a 0 and "
                        f"then a 1 on the same column")
    best = max(found, key=lambda item: item[:4])
    return -best[2], -best[3], best[4]


def other_block(geometry, word, used):
    """A word of another block: the same row and mux position in the next block that has it unused."""
    split = geometry.split
    block, row, mux = split.place(word)
    for step in range(1, split.blocks):
        candidate = split.word((block + step) % split.blocks, row, mux)
        if candidate not in used:
            return candidate
    others = [w for w in range(geometry.words) if split.place(w)[0] != block and w not in used]
    if not others:
        raise ReadError(f"{geometry.contents.path}: every word of the other blocks is taken")
    return others[0]


def zero_setup(geometry, zero, used):
    """A word of the farthest 0's block to read before it, preferring one that holds 1 on the zero's columns."""
    split = geometry.split
    block, _, mux = split.place(zero)
    candidates = [w for w in range(geometry.words) if split.place(w)[0] == block and w not in used]
    if not candidates:
        raise ReadError(f"{geometry.contents.path}: no word of block {block} is left to set up the farthest 0")

    def flips(word):
        return len(rises(geometry, zero, word)) if split.place(word)[2] == mux else -1

    return max(candidates, key=lambda word: (flips(word), -word))


def hard_reads(geometry):
    """The short read order and a comment for each case."""
    split = geometry.split
    zero, zero_bit, corner = farthest_zero(geometry)
    zero_block = split.place(zero)[0]
    low, high, rising = rise_pair(geometry, zero)
    used = {zero, low, high}
    before, after, entered = entry_pair(geometry, used, zero_block)
    used |= {before, after}
    away = other_block(geometry, before, used)
    used.add(away)
    addresses = [before, away, after]

    notes = [f"1 in a block just entered: {before} ({_where(geometry, before)}) leaves the columns of "
             f"{_pins(geometry, entered)} at 0 V, {away} moves to block {split.place(away)[0]}, and {after} enters "
             f"block {split.place(after)[0]} again at the setup edge and reads 1 on them, so those columns "
             f"precharge from near 0 V within the setup time (most columns of any pair left; Design review of the "
             f"architecture, finding 1)"]

    if split.place(addresses[-1])[0] != zero_block:
        setup = zero_setup(geometry, zero, used)
        used.add(setup)
        addresses.append(setup)
        notes.append(f"{setup} ({_where(geometry, setup)}) sets up the farthest 0 in its own block, so its column "
                     f"starts fully precharged")
    addresses.append(zero)
    block, row, _ = split.place(zero)
    column = split.column(zero_bit, split.place(zero)[2])
    where = "the far ends of its wordline and bitline" if corner else "the farthest 0 that the contents hold"
    notes.append(f"farthest 0: {zero} ({_where(geometry, zero)}) reads 0 on {_pin(geometry, zero_bit)} from column "
                 f"{column} of block {block}, row {row}, {where}")

    if low != zero:
        addresses.append(low)
    addresses.append(high)
    notes.append(f"1 straight after 0: {high} ({_where(geometry, high)}) after {low} on the same columns, rising "
                 f"on {_pins(geometry, rising)} (most bits of any pair)")
    return addresses, notes


def deck_text(geometry, form, geometry_path):
    plan = timing(geometry)
    if form == "short":
        addresses, notes = hard_reads(geometry)
    else:
        addresses = pattern.order(geometry)
        notes = ["every address once, column group by column group, so that a 1 follows a 0 on each column"]
    clock = plan.clock()
    lines = [*notes, "", "provisional timing, not yet characterised:", *plan.notes,
             f"address change {clock.change_ns:g}n after each falling edge, {plan.setup_ns:g}n before the rising edge"]
    return pattern.deck_text(geometry, addresses, geometry_path, clock, TITLES[form], lines, WAVES,
                             "goarom.rom.read", STEP_PS)


def deck_path(form, folder=BENCHES):
    return Path(folder) / f"read_{form}.sp"


def write_decks(geometry_path=GEOMETRY, folder=BENCHES):
    geometry = netlist.load(geometry_path)
    relative = Path(geometry_path).resolve().relative_to(ROOT)
    for form in FORMS:
        deck_path(form, folder).write_text(deck_text(geometry, form, relative))


def post(form, folder=None, vdd=None, decks=BENCHES):
    if form not in FORMS:
        raise ReadError(f"no read form {form!r}; use {' or '.join(FORMS)}")
    return pattern.post(deck_path(form, decks), folder, vdd, WAVES)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the read decks, or judges a run of one.")
    parser.add_argument("action", choices=["deck", "post"])
    parser.add_argument("--geometry", default=GEOMETRY, type=Path)
    parser.add_argument("--form", default="short", help="short or full (post)")
    parser.add_argument("--decks", default=BENCHES, type=Path, help="folder of the decks")
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        if args.action == "deck":
            write_decks(args.geometry, args.decks)
            return 0
        errors, read = post(args.form, args.folder, args.vdd, args.decks)
    except (ReadError, pattern.PatternError, netlist.NetlistError) as error:
        print(f"read: {error}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    print(f"words = {read}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
