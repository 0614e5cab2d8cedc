"""Maximum high time of the macro: how long a 1 on the far column of the critical path lasts with CLK held high."""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import re
import sys
from pathlib import Path

from goarom import characterise
from goarom.rom import cycles, netlist, timing

ROOT = netlist.ROOT
GEOMETRY = ROOT / "rom" / "rom256x8.toml"
OUT = ROOT / "build" / "leak"
# fast nfets and slow pfets leak the 1 away fastest. In the kit's combined models that is sf (nfet vth0 27 mV low,
# lvt pfet |vth0| 149 mV high), not fs, so both skews are run
CORNERS = ("fs_85", "ff_85", "sf_85")
MARGIN_MV = 150
RUN_US = 100.0
LEAD_NS = 2.0
# the tie closes after the held time, and the trip point is read this long after it
AFTER_TIE_NS = 5.0
# ngspice refines the step at the edges and may take up to MAX_STEP_NS while nothing switches
STEP_NS = 1.0
MAX_STEP_NS = 100.0
WAVES = "leak.txt"
RUSAGE = {"analysis_s": r"Total analysis time \(seconds\) = (\S+)", "points": r"Transient timepoints = (\S+)",
          "rejected": r"Rejected timepoints = (\S+)"}


class LeakError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Plan:
    """Times of one run in ns: the clock rises at rise and stays high, and the tie closes at tie."""

    word: int
    bit: int
    rise: float
    tie: float
    stop: float

    @property
    def held_us(self):
        return (self.tie - self.edge) / 1000

    @property
    def edge(self):
        return self.rise + cycles.EDGE_NS / 2


def plan(geometry, run_us=RUN_US):
    if not (math.isfinite(run_us) and run_us > 0):
        raise LeakError(f"the clock must stay high for a positive time, not {run_us} us")
    _, one = geometry.path_words()
    bit = geometry.farthest()[1] // geometry.split.split
    tie = LEAD_NS + cycles.EDGE_NS / 2 + run_us * 1000
    return Plan(one, bit, LEAD_NS, tie, tie + AFTER_TIE_NS)


def step(name, node, time, high):
    """A source that rises once at time ns; the times keep every digit, because the run is long."""
    return f"{name} {node} 0 pwl(0 0 {time:.9g}n 0 {time + cycles.EDGE_NS:.9g}n {high})"


def deck_text(geometry, p, includes=("corner.inc", "netlists.inc")):
    """The far column's 1 read once with CLK held high; then the tie finds the trip point in the same run."""
    far, column, _, one_row = geometry.farthest()
    mux = geometry.split.split - 1
    contacted = sum(cycles.expected_word(geometry, geometry.split.word(far, row, mux))[p.bit] == "0"
                    for row in range(geometry.rows))
    ports = ["clk", "en"] + [f"a{n}" for n in range(geometry.address_bits)] + [f"q{n}" for n in range(geometry.bits)]
    end = p.stop - 0.01
    lines = [
        f"maximum high time of {geometry.path}: a 1 on the far column read with the clock held high",
        f"* word {p.word} reads 1 from row {one_row} of block {far}; column {column} on Q{geometry.bits - 1 - p.bit} "
        f"is bl_tp, with {contacted} contacted cells that stay off",
        f"* CLK rises at {p.rise:g}n and stays high; the tie closes at {p.tie:.6g}n",
        "",
        *(f".include {name}" for name in includes),
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        step("Vclk", "clk", p.rise, "{vdd}"),
        "Ven en 0 {vdd}",
        *cycles.address_sources(geometry, [(0.0, p.word)]),
        step("Vtie", "tie", p.tie, "1"),
        f"Xdut {' '.join(ports)} sense_tp bl_tp vdd vss {geometry.path}",
        "",
        "* once the clock has been held, the switch ties the sense node to a copy of its inverter's output, so it",
        "* settles at the trip point of this instance",
        "Stp sense_tp tp tie 0 tie",
        ".model tie sw vt=0.5 vh=0 ron=1 roff=1e12",
        f"Btp tp 0 v=v(xdut.xsense{p.bit}.so)",
        "",
        "* gmin stepping from the start, because plain Newton does not reach the operating point of this netlist;",
        "* gear, because the trapezoidal rule rings at the long steps of the held phase and after the tie",
        ".options klu noopiter method=gear",
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP_NS:g}n {p.stop:.9g}n 0 {MAX_STEP_NS:g}n",
        "rusage all",
        f"meas tran trip find v(sense_tp) at={end:.9g}n",
        f"meas tran trip_early find v(sense_tp) at={end - cycles.SETTLE_NS:.9g}n",
        "let trip_mv = trip * 1000",
        "let drift = abs(trip - trip_early) * 1000",
        'echo "trip_mv = $&trip_mv"',
        'echo "trip_drift = $&drift"',
        f"wrdata {WAVES} v(bl_tp) v(sense_tp)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def waves(path):
    """Time, bitline and sense node from the deck's wrdata file, in s and V."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LeakError(f"no waves: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LeakError(f"{path} line {number} is not numbers: {line.strip()!r}") from None
        if len(values) != 4 or values[0] != values[2] or not all(math.isfinite(value) for value in values):
            raise LeakError(f"{path} line {number} is not a time point of bl_tp and sense_tp: {line.strip()!r}")
        if rows and values[0] <= rows[-1][0]:
            raise LeakError(f"{path} line {number}: time does not increase")
        rows.append((values[0], values[1], values[3]))
    if len(rows) < 2:
        raise LeakError(f"{path} holds {len(rows)} time points")
    return rows


def crossing(points, limit, start, stop):
    """The first time in [start, stop] at which the value falls to the limit, interpolated; None if it never does.

    points is a list of (time, value) with increasing times. A value already at or under the limit at start
    counts from start.
    """
    earlier = [point for point in points if point[0] <= start]
    inside = [point for point in points if start < point[0] <= stop]
    if earlier and inside:
        (t0, v0), (t1, v1) = earlier[-1], inside[0]
        inside.insert(0, (start, v0 + (v1 - v0) * (start - t0) / (t1 - t0)))
    elif earlier:
        inside.insert(0, (start, earlier[-1][1]))
    if not inside:
        return None
    if inside[0][1] <= limit:
        return inside[0][0]
    for (t0, v0), (t1, v1) in zip(inside, inside[1:]):
        if v1 <= limit:
            return t0 + (v0 - limit) * (t1 - t0) / (v0 - v1)
    return None


def judge(rows, trip_mv, p, margin_mv=MARGIN_MV):
    """Times from the edge until the 1's margin falls to margin_mv and until the sense node reaches the trip point."""
    start, stop = p.edge * 1e-9, p.tie * 1e-9
    held = [row for row in rows if start <= row[0] <= stop]
    if not held or rows[-1][0] < stop:
        raise LeakError(f"the waves end at {rows[-1][0] * 1e9:.6g} ns, before the tie at {p.tie:.6g} ns")
    trip = trip_mv / 1000
    margin = [(time, (min(bl, sense) - trip) * 1000) for time, bl, sense in rows]
    sense = [(time, (value - trip) * 1000) for time, _, value in rows]
    found = {}
    for name, trace, limit in (("max_high", margin, margin_mv), ("wrong", sense, 0.0)):
        at = crossing(trace, limit, start, stop)
        found[f"{name}_us"] = None if at is None else (at - start) * 1e6
    window = [value for time, value in margin if start <= time <= stop]
    return {**found, "held_us": p.held_us, "end_margin_mv": window[-1], "least_margin_mv": min(window),
            "end_sense_v": held[-1][2], "trip_mv": trip_mv}


def post(folder, p, log):
    figures = characterise.parse(log, ["trip_mv", "trip_drift"])
    if figures["trip_drift"] > cycles.DRIFT_MV:
        raise LeakError(f"the trip point moved {figures['trip_drift']:g} mV in the last {cycles.SETTLE_NS:g} ns, more "
                        f"than {cycles.DRIFT_MV:g}")
    result = judge(waves(Path(folder) / WAVES), figures["trip_mv"], p)
    for name, pattern in RUSAGE.items():
        match = re.search(pattern, log)
        if not match:
            raise LeakError(f"the run printed no {name}")
        result[name] = float(match.group(1))
    return result


def run_corner(geometry, corner, out, extracted, run_us=RUN_US):
    p = plan(geometry, run_us)
    folder = characterise.prepare(Path(out) / corner["name"], corner, corner["vdd"], [extracted])
    (folder / "leak.sp").write_text(timing.flat(deck_text(geometry, p)))
    result = post(folder, p, characterise.ngspice(folder, "leak.sp"))
    return {"corner": corner["name"], "vdd": corner["vdd"], **result}


def shortest(results):
    """The corner with the shortest maximum high time; a run that never fell counts as longer than its length."""
    if not results:
        raise LeakError("no results")
    crossed = [result for result in results if result["max_high_us"] is not None]
    open_runs = [result for result in results if result["max_high_us"] is None]
    if not crossed:
        least = min(open_runs, key=lambda result: result["held_us"])
        return {"corner": None, "max_high_us": None, "longer_than_us": least["held_us"]}
    best = min(crossed, key=lambda result: result["max_high_us"])
    beyond = [result for result in open_runs if result["held_us"] < best["max_high_us"]]
    if beyond:
        raise LeakError(f"{best['corner']} fell at {best['max_high_us']:.4g} us, after the end of the "
                        f"{beyond[0]['held_us']:.4g} us run of {beyond[0]['corner']}, so the shortest is not known")
    return {"corner": best["corner"], "max_high_us": best["max_high_us"], "longer_than_us": None}


def describe(result):
    lines = []
    for name, what in (("max_high_us", f"margin {MARGIN_MV} mV"), ("wrong_us", "sense node at the trip point")):
        value = result[name]
        if value is None:
            lines.append(f"{name}_{result['corner']}: longer than the run of {result['held_us']:.4g} us ({what}); "
                         f"margin at the end {result['end_margin_mv']:.1f} mV, sense node {result['end_sense_v']:.4f} V")
        else:
            lines.append(f"{name}_{result['corner']} = {value:.4g}")
    lines.append(f"* {result['corner']}: trip point {result['trip_mv']:.1f} mV, least margin "
                 f"{result['least_margin_mv']:.1f} mV, {result['points']:.0f} time points, "
                 f"{result['analysis_s']:.1f} s of analysis")
    return lines


def summary(results):
    lines = [line for result in results for line in describe(result)]
    best = shortest(results)
    if best["corner"] is None:
        lines.append(f"max_high_us: longer than the run of {best['longer_than_us']:.4g} us at every corner")
    else:
        lines.append(f"max_high_us = {best['max_high_us']:.4g}")
        lines.append(f"* shortest at {best['corner']}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", type=Path, required=True, help="RC extraction of the critical path")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--run-us", type=float, default=RUN_US)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        geometry = netlist.load(GEOMETRY)
        table = characterise.corners()
        unknown = [name for name in args.corners if name not in table]
        if unknown or not args.corners:
            raise LeakError(f"unknown or no corners: {unknown or args.corners}")
        if not args.extracted.is_file():
            raise LeakError(f"no extraction {args.extracted}")
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
            futures = [pool.submit(run_corner, geometry, table[name], args.out, args.extracted, args.run_us)
                       for name in args.corners]
            results = [future.result() for future in futures]
        text = summary(results)
    except (LeakError, characterise.BenchError, cycles.CyclesError, netlist.NetlistError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "leak.json").write_text(json.dumps(results, indent=1) + "\n")
    (args.out / "leak.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
