"""The read bench of a macro, hard words in the short form and every address in the full form, and the minimum-supply
bench on the same reads."""

import argparse
import dataclasses
import sys
from pathlib import Path

from goarom.rom import netlist, pattern, timing_file

ROOT = netlist.ROOT
GEOMETRY = ROOT / "rom" / "rom256x8.toml"
TIMING = ROOT / "rom" / "rom256x8_timing.toml"
BENCHES = ROOT / "benches"
FORMS = ("short", "full")
WAVES = "read.txt"
TITLES = {"short": "hard words of {name} at the datasheet timing, compared with its contents at the falling edge",
          "full": "every address of {name} at the datasheet timing, compared with its contents at the falling edge"}
VMIN_TITLES = {"short": "lowest supply at which {name} reads the hard words of the read bench, found by bisection",
               "full": "lowest supply at which {name} reads every address, found by bisection"}

# a coarse step, which the error control refines at the edges. The short deck that signoff sim ran on the
# schematic at tt 27 C, run again in ngspice with a step of 100 ps, read the same words with strobe levels within
# 1.4 mV. Inner nets sampled between the coarse points are off by up to 0.6 V on edges, so Q is judged only at
# the strobes. signoff sim of the short deck on the schematic took about 55 CPU seconds at tt 27 C and at ss 85 C,
# 1.14 V
STEP_PS = 1000

# supply bisection: the corner's own supply first, then STEPS halvings of the span down to FLOOR_V, which is
# taken as failing without a run
FLOOR_V = 0.6
STEPS = 6


class ReadError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Timing:
    setup_ns: float
    hold_ns: float
    high_ns: float
    low_ns: float
    clock_q_ns: float

    def clock(self):
        """The low phase holds the hold and the setup, so the address changes at both ends of its window."""
        return pattern.Clock(max(self.low_ns, self.setup_ns + self.hold_ns), self.high_ns, self.hold_ns)

    def change_ns(self, at_setup):
        """When a period's address and EN change, after the falling edge that starts it."""
        return self.clock().low_ns - self.setup_ns if at_setup else self.hold_ns


@dataclasses.dataclass(frozen=True)
class Read:
    """One clock period of a deck: its address, EN at its rising edge, and whether both change at the setup edge."""

    address: int
    enabled: bool = True
    at_setup: bool = False


def timing(path=TIMING):
    try:
        values = timing_file.load(path)
    except timing_file.TimingError as error:
        raise ReadError(str(error)) from None
    plan = Timing(values["setup_ns"], values["hold_ns"], values["high_ns"], values["low_ns"], values["clock_q_ns"])
    period = plan.clock().period_ns
    if plan.hold_ns <= -plan.high_ns:
        raise ReadError(f"the timing file {path}: a hold of {plan.hold_ns:g} ns moves the address before the rising "
                        f"edge of the read that it ends")
    if plan.clock_q_ns + pattern.EARLY_PS / 1000 >= period:
        raise ReadError(f"the timing file {path}: a period of {period:g} ns leaves no valid Q before the strobe of "
                        f"the next word, {plan.clock_q_ns:g} ns of clock to Q and {pattern.EARLY_PS} ps ahead")
    return plan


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


def _best_pair(geometry, used, preference, what):
    """The pair with the most bits rising, then the preferred block, then the lowest words."""
    found = [(len(bits), preference(geometry.split.place(before)[0]), -before, -after, bits)
             for before, after, bits in _pairs(geometry, used)]
    if not found:
        raise ReadError(f"{geometry.contents.path}: no two words left on one block and mux position read a 0 and "
                        f"then a 1 on the same column{what}")
    best = max(found, key=lambda item: item[:4])
    return -best[2], -best[3], best[4]


def entry_pair(geometry, used, zero_block):
    """Two words of one block and mux position for a block entered with columns at 0 V, with the bits that rise.

    The most bits first, then the farthest 0's block, which saves the read that sets it up.
    """
    if geometry.split.blocks < 2:
        raise ReadError(f"{geometry.contents.path}: one block, so no block can be entered from another")
    return _best_pair(geometry, used, lambda block: block == zero_block, "")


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


def woken_pair(geometry, used):
    """Two words of one block and mux position for a block woken with columns at 0 V, with the bits that rise.

    The most bits first, then the block farthest from the periphery.
    """
    return _best_pair(geometry, used, lambda block: block, " for the block woken from standby")


def next_block(geometry, word):
    """The same row and mux position in the next block."""
    split = geometry.split
    block, row, mux = split.place(word)
    return split.word((block + 1) % split.blocks, row, mux)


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
    reads = [Read(before), Read(away), Read(after, at_setup=True)]

    notes = [f"1 in a block just entered: {before} ({_where(geometry, before)}) leaves the columns of "
             f"{_pins(geometry, entered)} at 0 V, {away} moves to block {split.place(away)[0]}, and {after} enters "
             f"block {split.place(after)[0]} again at the setup edge and reads 1 on them, so those columns "
             f"precharge from near 0 V within the setup time (most columns of any pair left; Design review of the "
             f"architecture, finding 1)"]

    if split.place(after)[0] != zero_block:
        setup = zero_setup(geometry, zero, used)
        used.add(setup)
        reads.append(Read(setup))
        notes.append(f"{setup} ({_where(geometry, setup)}) sets up the farthest 0 in its own block, so its column "
                     f"starts fully precharged")
    reads.append(Read(zero))
    block, row, _ = split.place(zero)
    column = split.column(zero_bit, split.place(zero)[2])
    where = "the far ends of its wordline and bitline" if corner else "the farthest 0 that the contents hold"
    notes.append(f"farthest 0: {zero} ({_where(geometry, zero)}) reads 0 on {_pin(geometry, zero_bit)} from column "
                 f"{column} of block {block}, row {row}, {where}")

    if low != zero:
        reads.append(Read(low))
    reads.append(Read(high))
    notes.append(f"1 straight after 0: {high} ({_where(geometry, high)}) after {low} on the same columns, rising "
                 f"on {_pins(geometry, rising)} (most bits of any pair)")

    # the address leaves the block in standby, so that its precharge cannot start before ENL falls
    asleep, woken, risen = woken_pair(geometry, used)
    parked = next_block(geometry, asleep)
    reads += [Read(asleep), Read(parked, enabled=False), Read(woken, at_setup=True)]
    notes.append(f"1 in a block woken from standby: {asleep} ({_where(geometry, asleep)}) leaves the columns of "
                 f"{_pins(geometry, risen)} at 0 V, EN falls as the address moves to {parked} in block "
                 f"{split.place(parked)[0]}, and Q holds {asleep} through one period in {pattern.STANDBY} with the "
                 f"clock running. EN rises with the address of {woken} at the setup edge, so block "
                 f"{split.place(woken)[0]} wakes and precharges those columns from near 0 V before it reads 1 on them "
                 f"(most columns of any pair left; Design review of the architecture, finding 37)")
    return reads, notes


def reads_of(geometry, form):
    if form == "short":
        return hard_reads(geometry)
    return ([Read(address) for address in pattern.order(geometry)],
            ["every address once, column group by column group, so that a 1 follows a 0 on each column"])


def shown(reads):
    """The word that Q must show at the strobe of each period: the one read, or in standby the one held."""
    words = []
    for read in reads:
        words.append(read.address if read.enabled or not words else words[-1])
    return words


def vmin_control(geometry, reads, clock):
    """Bisects the supply in one run, judging every strobe after each transient, and prints the lowest that passed."""
    words, bits, count = geometry.contents.words, geometry.bits, len(reads)
    strobes = " ".join(f"{(n + 2) * clock.period_ns - pattern.EARLY_PS / 1000:.12g}n" for n in range(count))
    wants = [f"compose want{pin} values {' '.join(words[address][bits - 1 - pin] for address in shown(reads))}"
             for pin in range(bits)]
    pins = " ".join(str(pin) for pin in range(bits))
    return [
        "* strobe times, and the level that each output must show at each",
        f"compose strobes values {strobes}",
        *wants,
        "",
        "* bisection state, kept in the constants plot across resets",
        "let top = @vdd[dc]",
        f"let low = {FLOOR_V:g}",
        "let high = top",
        "let supply = top",
        "let step = 0",
        "let failed = 0",
        "let wrong = 0",
        "let n = 0",
        "let i = 0",
        "let when = 0",
        "let last = 0",
        "let fraction = 0",
        "let level = 0",
        "let good = 0",
        "let bad = 0",
        "",
        f"while step le {STEPS}",
        "  save " + " ".join(f"v(q{pin})" for pin in range(bits)),
        f"  tran {STEP_PS:g}p {pattern.stop_ns(clock, count):g}n",
        "",
        "  * judge every strobe; one that the run did not reach is wrong",
        "  let last = time[length(time) - 1]",
        "  let wrong = 0",
        "  let n = 0",
        "  while n lt length(strobes)",
        "    let when = strobes[n]",
        "    if when ge last",
        "      let wrong = wrong + 1",
        "    else",
        "      let i = nint(mean(time le when) * length(time)) - 1",
        "      let fraction = (when - time[i]) / (time[i + 1] - time[i])",
        "      let bad = 0",
        f"      foreach pin {pins}",
        "        let level = q{$pin}[i] + (q{$pin}[i + 1] - q{$pin}[i]) * fraction",
        f"        let good = want{{$pin}}[n] * (level gt {pattern.HIGH:g} * supply) + (1 - want{{$pin}}[n]) * "
        f"(level lt {pattern.LOW:g} * supply)",
        "        if good eq 0",
        "          let bad = 1",
        "        end",
        "      end",
        "      let wrong = wrong + bad",
        "    end",
        "    let n = n + 1",
        "  end",
        f'  echo "vmin: $&wrong of {count} strobes wrong at $&supply V"',
        "",
        "  * the first run is at the supply of the corner, and must pass",
        "  if step eq 0",
        "    if wrong gt 0",
        '      echo "vmin: no volts, because the run at the supply of the corner read wrong"',
        "      let failed = 1",
        "      break",
        "    end",
        "  else",
        "    if wrong eq 0",
        "      let high = supply",
        "    else",
        "      let low = supply",
        "    end",
        "  end",
        "  destroy all",
        "  let step = step + 1",
        f"  if step le {STEPS}",
        "    let supply = (low + high) / 2",
        "    alterparam vdd = $&supply",
        "    reset",
        "  end",
        "end",
        "",
        "if failed eq 0",
        '  echo "volts = $&high"',
        "end",
    ]


def reads_deck(geometry, reads, geometry_path, plan, title, notes=(), timing_path=TIMING, control=None):
    """A deck of reads at the given timing; with control, its lines replace the transient and wrdata."""
    clock = plan.clock()
    source = Path(timing_path).resolve()
    source = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source
    placed = [str(read.address) for read in reads if read.at_setup]
    change = f"address and EN change {plan.hold_ns:g}n after each falling edge"
    if placed:
        change += f", except that those of {' and '.join(placed)} change {plan.setup_ns:g}n before the rising edge"
    lines = [*notes, "",
             f"timing of {source}: setup {plan.setup_ns:g}n, hold {plan.hold_ns:g}n, high {plan.high_ns:g}n, "
             f"low {plan.low_ns:g}n, clock to Q {plan.clock_q_ns:g}n",
             f"low phase {clock.low_ns:g}n, the longer of the low time and setup + hold", change]
    enables = None if all(read.enabled for read in reads) else [int(read.enabled) for read in reads]
    changes = [plan.change_ns(read.at_setup) for read in reads]
    return pattern.deck_text(geometry, [read.address for read in reads], geometry_path, clock, title, lines, WAVES,
                             "goarom.rom.read", STEP_PS, enables, changes, control)


def deck_text(geometry, form, geometry_path, timing_path=TIMING, bench="read"):
    plan = timing(timing_path)
    reads, notes = reads_of(geometry, form)
    if bench == "vmin":
        bisection = (f"bisection: the supply of the corner first, then {STEPS} halvings of the span from {FLOOR_V:g} V "
                     f"up to it, {(1.2 - FLOOR_V) / 2 ** STEPS * 1000:g} mV at 1.2 V")
        return reads_deck(geometry, reads, geometry_path, plan, VMIN_TITLES[form], [bisection, "", *notes],
                          timing_path, vmin_control(geometry, reads, plan.clock()))
    return reads_deck(geometry, reads, geometry_path, plan, TITLES[form], notes, timing_path)


def deck_path(form, folder=BENCHES, bench="read"):
    return Path(folder) / f"{bench}_{form}.sp"


def write_decks(geometry_path=GEOMETRY, folder=BENCHES, timing_path=TIMING):
    geometry = netlist.load(geometry_path)
    relative = Path(geometry_path).resolve().relative_to(ROOT)
    for bench in ("read", "vmin"):
        for form in FORMS:
            deck_path(form, folder, bench).write_text(deck_text(geometry, form, relative, timing_path, bench))


def post(form, folder=None, vdd=None, decks=BENCHES):
    if form not in FORMS:
        raise ReadError(f"no read form {form!r}; use {' or '.join(FORMS)}")
    return pattern.post(deck_path(form, decks), folder, vdd, WAVES)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the read and vmin decks, or judges a run of a read deck.")
    parser.add_argument("action", choices=["deck", "post"])
    parser.add_argument("--geometry", default=GEOMETRY, type=Path)
    parser.add_argument("--timing", default=TIMING, type=Path, help="characterised timing file (deck)")
    parser.add_argument("--form", default="short", help="short or full (post)")
    parser.add_argument("--decks", default=BENCHES, type=Path, help="folder of the decks")
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        if args.action == "deck":
            write_decks(args.geometry, args.decks, args.timing)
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
