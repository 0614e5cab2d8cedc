"""The pattern bench: every address of a block read once, and the words at each strobe judged against its contents."""

import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

from goarom.rom import netlist

ROOT = netlist.ROOT
DECK = ROOT / "benches" / "pattern.sp"
GEOMETRY = ROOT / "rom" / "rom16x16.toml"
PERIOD_NS = 10
# address changes this long after the falling edge, inside the hold window
HOLD_NS = 0.5
EDGE_PS = 50
# a coarse step, which the error control refines at the edges; on the extracted block at tt 27 C a step of
# 100 ps read the same words, with strobe levels within 1.3 mV
STEP_PS = 1000
# a strobe is sampled this long before the falling edge that ends its word
EARLY_PS = 50
HIGH = 0.8
LOW = 0.2
# a period with EN low at its rising edge, written in the order in place of an address
STANDBY = "standby"


class PatternError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Clock:
    """Clock phases of a deck that starts low; the address changes change_ns after each falling edge."""

    low_ns: float
    high_ns: float
    change_ns: float
    edge_ps: float = EDGE_PS

    @property
    def period_ns(self):
        return self.low_ns + self.high_ns


CLOCK = Clock(PERIOD_NS / 2, PERIOD_NS / 2, HOLD_NS)
WAVES = "pattern.txt"
TITLE = "every address of {name} once, compared with its contents at the falling edge"


def order(geometry):
    """Every address once, column group by column group, rows chosen so that a 1 follows a 0 on each column.

    Within the words of one block and mux position, the next row is the unread one that
    gives the most output bits not yet seen going from 0 to 1, the lowest row on a tie.
    """
    split = geometry.split
    words = geometry.contents.words
    found = []
    for block in range(split.blocks):
        for mux in range(split.split):
            rows = list(range(geometry.rows))
            row = rows.pop(0)
            found.append(split.word(block, row, mux))
            seen = set()
            while rows:
                current = words[found[-1]]

                def gain(candidate):
                    value = words[split.word(block, candidate, mux)]
                    return len({j for j in range(geometry.bits) if current[j] == "0" and value[j] == "1"} - seen)

                best = max(rows, key=lambda candidate: (gain(candidate), -candidate))
                value = words[split.word(block, best, mux)]
                seen |= {j for j in range(geometry.bits) if current[j] == "0" and value[j] == "1"}
                rows.remove(best)
                found.append(split.word(block, best, mux))
    return found


def step_source(name, node, times, levels, edge, high="{vdd}"):
    """A pwl source that holds levels[n] from times[n] (ns) on, with edges of edge ns; times[0] is ignored."""
    points = [f"0 {high if levels[0] else '0'}"]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            points.append(f"{times[n]:g}n {high if levels[n - 1] else '0'}")
            points.append(f"{times[n] + edge:g}n {high if levels[n] else '0'}")
    return f"{name} {node} 0 pwl({' '.join(points)})"


def stop_ns(clock, periods):
    """The end of a deck of that many periods: one period past the last, for its strobe, and never before that edge."""
    return clock.period_ns * (periods + 1) + max(clock.change_ns, 0)


def energy_reads(words, count=32):
    """The fixed read pattern of the energy figures: an odd stride over a power-of-two word count, so no address repeats."""
    return [(n * 167 + 13) % words for n in range(count)]


def deck_text(geometry, addresses, geometry_path, clock=CLOCK, title=TITLE, notes=(), waves=WAVES,
              generator="goarom.rom.pattern", step_ps=STEP_PS, enables=None, changes=None, control=None):
    """A deck that reads addresses in order, one per clock period, and writes Q to the waves file.

    enables gives EN for each period (high throughout without it), changes the time after the
    falling edge at which each period's address and EN are applied (the clock's without it), and
    control the lines between .control and .endc in place of the transient and wrdata.
    """
    period, edge = clock.period_ns, clock.edge_ps / 1000
    stop = stop_ns(clock, len(addresses))
    changes = changes or [clock.change_ns] * len(addresses)
    times = [n * period + change for n, change in enumerate(changes)]
    sources = [step_source(f"Va{bit}", f"a{bit}", times, [(address >> bit) & 1 for address in addresses], edge)
               for bit in range(geometry.address_bits)]
    enable = step_source("Ven", "en", times, enables, edge) if enables else "Ven en 0 {vdd}"
    order = [str(address) if not enables or enables[n] else STANDBY for n, address in enumerate(addresses)]
    ports = ["clk", "en"] + [f"a{n}" for n in range(geometry.address_bits)] + [f"q{n}" for n in range(geometry.bits)]
    probes = " ".join(f"v(q{n})" for n in range(geometry.bits))
    control = control or [f"tran {step_ps:g}p {stop:g}n", f"wrdata {waves} {probes}"]
    return "\n".join([
        title.format(name=geometry.name),
        f"* generated by python3 -m {generator} from {geometry_path}; do not edit",
        f"* geometry: {geometry_path}",
        f"* period: {period:g}n",
        f"* order: {' '.join(order)}",
        *(f"* {note}" if note else "*" for note in notes),
        "",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vclk clk 0 pulse(0 {{vdd}} {clock.low_ns:g}n {clock.edge_ps:g}p {clock.edge_ps:g}p "
        f"{clock.high_ns - edge:g}n {period:g}n)",
        enable,
        *sources,
        f"Xdut {' '.join(ports)} vdd vss {geometry.name}",
        ".options klu",
        "",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
        "",
    ])


def periods(deck):
    """Geometry, period in seconds, the address of each period and the periods in standby, from a generated deck.

    A period in standby stands in the address list as the word that Q holds through it.
    """
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise PatternError(f"cannot read {deck}: {error.strerror}") from None
    fields = dict(re.findall(r"^\* (geometry|period|order): (.*)$", text, re.M))
    if set(fields) != {"geometry", "period", "order"}:
        raise PatternError(f"{deck}: no geometry, period and order lines")
    addresses, standby = [], []
    try:
        period = float(fields["period"].rstrip("n")) * 1e-9
        for n, field in enumerate(fields["order"].split()):
            if field == STANDBY and addresses:
                standby.append(n)
                addresses.append(addresses[-1])
            else:
                addresses.append(int(field))
    except ValueError:
        raise PatternError(f"{deck}: garbled period or order line") from None
    return fields["geometry"], period, addresses, standby


def header(deck):
    """Geometry, period in seconds and the address of each period from a generated deck."""
    return periods(deck)[:3]


def read_waves(path, outputs):
    """Time and each output's voltage from wrdata columns: time, value, time, value, ..."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PatternError(f"cannot read the waveforms {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * outputs:
        raise PatternError(f"{path}: expected {2 * outputs} columns of samples, found {data.shape[1]}")
    return data[:, 0], [data[:, 2 * n + 1] for n in range(outputs)]


def judge(words, addresses, period, times, outputs, vdd):
    """Errors and distinct words read; a word whose strobe the run did not reach is an error.

    Read n is strobed at falling edge n and held at Q until one clock-to-Q after falling
    edge n + 1, so it is sampled just before that edge. A level between 20% and 80% of
    the supply is wrong either way. A period in standby is judged against the word that Q
    holds, which it does not add to the words read.
    """
    bits = len(outputs)
    errors, read = 0, set()
    for n, address in enumerate(addresses):
        when = (n + 2) * period - EARLY_PS * 1e-12
        if when > times[-1]:
            errors += 1
            continue
        read.add(address)
        expected = words[address]
        for j in range(bits):
            level = np.interp(when, times, outputs[bits - 1 - j])
            if not (level > HIGH * vdd if expected[j] == "1" else level < LOW * vdd):
                errors += 1
                break
    return errors, len(read)


def write_deck(geometry_path=GEOMETRY, deck=DECK):
    geometry = netlist.load(geometry_path)
    relative = Path(geometry_path).resolve().relative_to(ROOT)
    Path(deck).write_text(deck_text(geometry, order(geometry), relative))


def post(deck=DECK, folder=None, vdd=None, waves=WAVES):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    supply = vdd if vdd is not None else os.environ.get("SIGNOFF_VDD")
    if supply is None:
        raise PatternError("the supply is not known: SIGNOFF_VDD is not set")
    geometry_path, period, addresses, standby = periods(deck)
    geometry = netlist.load(ROOT / geometry_path)
    reads = [address for n, address in enumerate(addresses) if n not in standby]
    if len(set(reads)) != len(reads) or any(not 0 <= a < geometry.words for a in reads):
        raise PatternError(f"{deck}: the order repeats an address or names one outside the block")
    times, outputs = read_waves(folder / waves, geometry.bits)
    return judge(geometry.contents.words, addresses, period, times, outputs, float(supply))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the pattern deck, or judges a run of it.")
    parser.add_argument("action", choices=["deck", "post"])
    parser.add_argument("--geometry", default=GEOMETRY, type=Path)
    parser.add_argument("--deck", default=DECK, type=Path)
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        if args.action == "deck":
            write_deck(args.geometry, args.deck)
            return 0
        errors, read = post(args.deck, args.folder, args.vdd)
    except (PatternError, netlist.NetlistError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    print(f"words = {read}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
