"""Setup, hold and phase times of the macro, searched on the RC-extracted critical path at ss and the lowest supply."""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import re
import sys
from pathlib import Path

from goarom import characterise
from goarom.rom import access, cycles, netlist

ROOT = netlist.ROOT
GEOMETRY = ROOT / "rom" / "rom256x8.toml"
OUT = ROOT / "build" / "timing"
TIMING = ROOT / "rom" / "rom256x8_timing.toml"
REPORT = ROOT / "reports" / "timing.md"
CORNERS = ("ss_m40", "ss_85")
VDD = 1.14
STEPS = 6
# a step passes when every judged word reads right and each judged case keeps the bitline margin of the
# specification, so that the margin bench can hold at the datasheet timing
MARGIN_MV = 150
# a step's run may fail only the measures of MEN's fall, which verdict judges
STEP_TROUBLE = rf"^(?!.*\bmen_\w+).*({characterise.TROUBLE})"
# the datasheet adds to each searched minimum a tenth of it, at least 0.2 ns, rounded up to 0.1 ns
GUARD = 0.1
GUARD_MIN_NS = 0.2
ROUND_NS = 0.1
# the other phases stay at these while one is searched
SAFE = {"setup": 7.0, "hold": 0.5, "high": 10.0, "low": 8.0}


class TimingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Search:
    name: str
    about: str
    cases: tuple
    judged: tuple
    bounds: tuple

    def timing(self, value):
        s = dict(SAFE)
        if self.name in ("setup", "enable_setup"):
            return cycles.Timing(value, s["hold"], s["high"], value + s["hold"])
        if self.name == "high":
            return cycles.Timing(s["setup"], s["hold"], value, s["low"])
        if self.name == "low":
            return cycles.Timing(s["setup"], s["hold"], s["high"], value)
        if self.name == "hold":
            return cycles.Timing(s["setup"], value, s["high"], s["low"])
        if self.name == "enable_hold":
            return cycles.Timing(s["setup"], s["hold"], s["high"], s["low"], enable_hold_ns=value)
        raise TimingError(f"no timing for the search {self.name}")


SEARCHES = (
    Search("setup", "every address bit changes before the rise into the far block, its columns at 0 V",
           ("entered",), ("entered",), (2.0, 8.0)),
    Search("enable_setup", "EN rises from standby and every address bit changes before the rise, columns at 0 V",
           ("woken",), ("woken",), (2.0, 8.0)),
    Search("high", "the full row read as 0 after a 1, then the 1 straight after it", ("entered", "zero", "after_zero"),
           ("zero", "after_zero"), (3.0, 12.0)),
    Search("low", "the row bit changes hold_ns after the fall; the column precharges after the 0 within the low time",
           ("entered", "zero", "after_zero"), ("zero", "after_zero"), (2.0, 8.0)),
    Search("hold", "the address moves to the full row this long after the fall that strobes a 1 (before it if "
           "negative)", ("entered", "zero"), ("entered",), (-5.0, 1.0)),
    Search("enable_hold", "EN falls this long after the rise of a read (before it if negative)", ("entered",),
           ("entered",), (-3.0, 2.0)),
)
BY_NAME = {search.name: search for search in SEARCHES}


def flat(deck):
    """Inner nets as the raw extraction names them: xdut.x1.n becomes xdut.x1_n."""
    return re.sub(r"xdut\.(\w+)\.(\w+)", r"xdut.\1_\2", deck)


def verdict(log, judged):
    """Whether a step passes, with the least margin of the judged cases; an unprinted or garbled figure fails.

    A case whose master latch never closes, so that the deck says MEN does not fall, is a failing step: it
    is what a read that never happens looks like, for example with EN gone before the rising edge.
    """
    try:
        found = characterise.parse(log, ())
    except characterise.BenchError as error:
        raise TimingError(str(error)) from None
    least, why, open_cases = math.inf, [], []
    for case in judged:
        if f"mv_{case}" not in found and f"{case}: MEN does not fall through half the supply" in log:
            open_cases.append(case)
            why.append(f"{case}: MEN does not fall")
            least = -math.inf
            continue
        for name in (f"mv_{case}", f"wrong_{case}"):
            if name not in found:
                raise TimingError(f"the run printed no {name}")
        margin, wrong = found[f"mv_{case}"], found[f"wrong_{case}"]
        if wrong:
            why.append(f"{case} reads wrong")
        elif margin < MARGIN_MV:
            why.append(f"{case} margin {margin:.1f} mV")
        least = min(least, margin)
    if "mv" not in found and not (open_cases and f"no mv: MEN did not fall in {len(open_cases)} cases" in log):
        raise TimingError("the run printed no mv: the trip point did not settle")
    return not why, least, why


def bisect(run, low, high, steps=STEPS):
    """The smallest passing value after a fixed number of halvings, larger values being safer.

    run(value) returns (passes, detail). The upper bound is run first and must pass.
    """
    if not high > low:
        raise TimingError(f"bounds {low}, {high} are not increasing")
    trail = []
    passes, detail = run(high)
    trail.append((high, passes, detail))
    if not passes:
        raise TimingError(f"the safe end {high:g} ns fails: {detail}")
    for _ in range(steps):
        middle = (low + high) / 2
        passes, detail = run(middle)
        trail.append((middle, passes, detail))
        if passes:
            high = middle
        else:
            low = middle
    return high, trail


def guarded(value):
    """The datasheet figure of a searched minimum: a tenth of it, at least GUARD_MIN_NS, on top, rounded up."""
    band = max(GUARD * abs(value), GUARD_MIN_NS)
    return math.ceil((value + band) / ROUND_NS - 1e-9) * ROUND_NS


def run_step(geometry, search, corner, value, folder, extracted):
    timing = search.timing(value)
    deck = cycles.deck_text(geometry, timing, search.cases, notes=[f"{search.name} search at {value:g} ns"],
                            includes=("corner.inc", "netlists.inc"))
    characterise.prepare(folder, corner, VDD, [extracted])
    (Path(folder) / "step.sp").write_text(flat(deck))
    log = characterise.ngspice(folder, "step.sp", trouble=STEP_TROUBLE)
    passes, least, why = verdict(log, search.judged)
    return passes, {"least_mv": least, "why": why}


def search_one(geometry, search, corner, out, extracted, steps=STEPS):
    count = [0]

    def run(value):
        count[0] += 1
        folder = Path(out) / f"{search.name}_{corner['name']}" / f"step{count[0]}"
        return run_step(geometry, search, corner, value, folder, extracted)

    found, trail = bisect(run, *search.bounds, steps=steps)
    return {"search": search.name, "corner": corner["name"], "found_ns": found,
            "trail": [{"ns": value, "passes": passes, **detail} for value, passes, detail in trail]}


def run_searches(names, corners, out, extracted, workers, steps=STEPS):
    """Every search at every corner; one that fails is recorded with its error and the others go on."""
    geometry = netlist.load(GEOMETRY)
    table = characterise.corners()
    jobs = [(BY_NAME[name], table[corner]) for name in names for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(search_one, geometry, search, corner, out, extracted, steps) for search, corner in jobs]
        results = []
        for (search, corner), future in zip(jobs, futures):
            try:
                results.append(future.result())
            except (TimingError, characterise.BenchError, cycles.CyclesError) as error:
                results.append({"search": search.name, "corner": corner["name"], "error": str(error)})
        return results


def collect(out, names, corners):
    """The results of searches that have run, read back from their step folders."""
    results = []
    for name in names:
        search = BY_NAME[name]
        for corner in corners:
            folder = Path(out) / f"{name}_{corner}"
            steps = sorted(folder.glob("step*"), key=lambda path: int(path.name[4:]))
            if not steps:
                raise TimingError(f"no steps of the search {name} at {corner} in {folder}")
            trail = []
            for step in steps:
                match = re.search(rf"^\* {name} search at (\S+) ns$", (step / "step.sp").read_text(), re.M)
                if not match:
                    raise TimingError(f"{step / 'step.sp'} names no searched value")
                try:
                    passes, least, why = verdict((step / "run.log").read_text(), search.judged)
                except OSError as error:
                    raise TimingError(f"cannot read {step / 'run.log'}: {error.strerror}") from None
                trail.append({"ns": float(match.group(1)), "passes": passes, "least_mv": least, "why": why})
            passing = [step["ns"] for step in trail if step["passes"]]
            if len(trail) != STEPS + 1 or not trail[0]["passes"]:
                raise TimingError(f"the search {name} at {corner} has {len(trail)} steps of {STEPS + 1}, or its safe "
                                  f"end failed")
            results.append({"search": name, "corner": corner, "found_ns": min(passing), "trail": trail})
    return results


def datasheet(results):
    """Datasheet values from the searches: the worse corner of each, with its guard band."""
    failed = [f"{result['search']} at {result['corner']}: {result['error']}" for result in results if "error" in result]
    if failed:
        raise TimingError(f"searches failed: {'; '.join(failed)}")
    worst = {}
    for result in results:
        name = result["search"]
        worst[name] = max(worst.get(name, -math.inf), result["found_ns"])
    missing = [search.name for search in SEARCHES if search.name not in worst]
    if missing:
        raise TimingError(f"no result of the searches {', '.join(missing)}")
    return {"setup_ns": guarded(max(worst["setup"], worst["enable_setup"])),
            "hold_ns": max(guarded(worst["hold"]), 0.0),
            "enable_hold_ns": max(guarded(worst["enable_hold"]), 0.0),
            "high_ns": guarded(worst["high"]),
            "low_ns": guarded(worst["low"])}


def confirm(sheet, corners, out, extracted, workers):
    """The access and margin decks at the datasheet timing, at each corner: access, clock-to-Q and margin."""
    geometry = netlist.load(GEOMETRY)
    table = characterise.corners()
    bench = cycles.datasheet(sheet["setup_ns"], sheet["hold_ns"], sheet["high_ns"], sheet["low_ns"])

    def run(corner, kind):
        folder = Path(out) / f"confirm_{kind}_{corner}"
        margins = kind == "margin"
        deck = cycles.deck_text(geometry, bench, step_ns=1.0 if margins else access.STEP_NS, margins=margins,
                                waves=None if margins else access.WAVES, includes=("corner.inc", "netlists.inc"))
        characterise.prepare(folder, table[corner], VDD, [extracted])
        (folder / f"{kind}.sp").write_text(flat(deck))
        log = characterise.ngspice(folder, f"{kind}.sp")
        if margins:
            passes, least, why = verdict(log, cycles.CASES)
            return {"corner": corner, "kind": kind, "mv": least, "passes": passes, "why": why}
        results = access.post(folder / f"{kind}.sp", folder, VDD)
        return {"corner": corner, "kind": kind, "reads": results}

    jobs = [(corner, kind) for corner in corners for kind in ("access", "margin")]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, corner, kind) for corner, kind in jobs]
        return [future.result() for future in futures]


def clock_q(confirmed):
    """The slowest clock-to-Q of the access runs, from the falling edge to the last Q within 10% of its rail."""
    reads = [read for entry in confirmed if entry["kind"] == "access" for read in entry["reads"]]
    wrong = [read["case"] for read in reads if not read["right"]]
    if not reads or wrong:
        raise TimingError(f"the access runs read wrong: {', '.join(wrong) or 'no reads'}")
    return max(read["t_cq_ns"] for read in reads)


HEAD = """# Timing parameters

The datasheet timing of `rom256x8` at ss, 1.14 V is searched on the RC extraction of `rom256x8_path` at -40 C
and 85 C by `python3 -m goarom.rom.timing search`, and `python3 -m goarom.rom.timing datasheet` adds the guard
band, runs the access and margin decks at the result and writes this report and `rom/rom256x8_timing.toml`,
which the read, access, margin and minimum-supply benches read.

Each search moves one parameter with the others held at safe values (setup {setup} ns, hold {hold} ns after the
fall, high {high} ns, low {low} ns) and halves its range {steps} times after a run at the safe end, which must
pass. A step passes only when every word that it judges reads right at Q and each judged case keeps a bitline
margin of at least {margin} mV against the trip point of the same run (the lower of the far bitline and the sense
node for a 1, the higher for a 0), so that the margin bench holds at the datasheet timing. The result is the
smallest passing value, and a search whose every step passed ends at the bottom of its range, so its result
is an upper bound. The datasheet value is the worse corner plus a tenth of it, at least {guard_min} ns, rounded
up to {round_ns} ns, and a hold that comes out negative is given as 0 ns.

| search | what moves | judged |
|---|---|---|
{searches}

## Searches

{runs}

## Datasheet

| parameter | value (ns) | from |
|---|---|---|
{sheet}

## At the datasheet timing

The access deck (`benches/access.sp`) and the margin deck (`benches/margin.sp`) ran on the same netlist at
the datasheet timing, with every address change at the setup edge. The run folders (`{confirm_runs}`) and those
of the searches are not kept.

| corner | access (ns) | clock to Q (ns) | least margin (mV) |
|---|---|---|---|
{confirm}
{leak}"""

LEAK_HEAD = """
## Maximum high time

`python3 -m goarom.rom.leak` reads the 1 of the far column, whose other cells are contacted, and holds `CLK` high
for the length of its run, at the corner's supply. The maximum high time is the time until the bitline margin
of that 1 falls to 150 mV against the trip point found at the end of the same run; a run that ends first gives
only its length as a bound.

| corner | supply (V) | trip point (mV) | maximum high time | margin at the end (mV) | least margin (mV) | analysis (s) |
|---|---|---|---|---|---|---|
"""


def leak_text(leaks):
    """The maximum-high-time section from the results that goarom.rom.leak writes."""
    if not leaks:
        return ""
    lines = []
    for result in leaks:
        try:
            held = (f"{result['max_high_us']:.4g} us" if result["max_high_us"] is not None
                    else f"longer than the run of {result['held_us']:.4g} us")
            lines.append(f"| {result['corner']} | {result['vdd']:g} | {result['trip_mv']:.1f} | {held} | "
                         f"{result['end_margin_mv']:.1f} | {result['least_margin_mv']:.1f} | "
                         f"{result['analysis_s']:.0f} |")
        except (KeyError, TypeError, ValueError) as error:
            raise TimingError(f"a leak result cannot be read: {error!r}") from None
    return LEAK_HEAD + "\n".join(lines) + "\n"


def report_text(results, sheet, confirmed, netlist_note, folder, leaks=()):
    searches = "\n".join(f"| {s.name} | {s.about} | {', '.join(s.judged)} |" for s in SEARCHES)
    runs = ["| search | corner | result (ns) | last failing step (ns) | runs | folder |", "|---|---|---|---|---|---|"]
    for result in results:
        failing = [step["ns"] for step in result["trail"] if not step["passes"]]
        last = f"{max(failing):.4f}" if failing else "none"
        runs.append(f"| {result['search']} | {result['corner']} | {result['found_ns']:.4f} | {last} | "
                    f"{len(result['trail'])} | {result['search']}_{result['corner']} |")
    worst = {}
    for result in results:
        if result["found_ns"] >= worst.get(result["search"], (-math.inf, ""))[0]:
            worst[result["search"]] = (result["found_ns"], result["corner"])
    origin = {"setup_ns": max(("setup", "enable_setup"), key=lambda name: worst[name][0]), "hold_ns": "hold",
              "enable_hold_ns": "enable_hold", "high_ns": "high", "low_ns": "low"}
    lines = []
    for key, name in origin.items():
        found, corner = worst[name]
        lines.append(f"| {key} | {sheet[key]:.1f} | {name} at {corner}, {found:.4f} ns |")
    lines.append(f"| clock_q_ns | {sheet['clock_q_ns']:.2f} | the slowest read of the access runs |")
    rows = {}
    for entry in confirmed:
        row = rows.setdefault(entry["corner"], {})
        if entry["kind"] == "access":
            row["access"] = max(read["t_aq_ns"] for read in entry["reads"])
            row["clock_q"] = max(read["t_cq_ns"] for read in entry["reads"])
        else:
            row["mv"] = entry["mv"]
    confirm = "\n".join(f"| {corner} | {row['access']:.3f} | {row['clock_q']:.3f} | {row['mv']:.1f} |"
                         for corner, row in rows.items())
    return HEAD.format(setup=SAFE["setup"], hold=SAFE["hold"], high=SAFE["high"], low=SAFE["low"], steps=STEPS,
                       margin=MARGIN_MV, guard_min=GUARD_MIN_NS, round_ns=ROUND_NS, searches=searches,
                       runs=netlist_note + "\n\n" + "\n".join(runs), sheet="\n".join(lines),
                       confirm_runs="confirm_*", confirm=confirm, leak=leak_text(leaks))


def toml_text(sheet):
    lines = ["# written by python3 -m goarom.rom.timing datasheet from its searches on the RC-extracted rom256x8_path,",
             "# report \"Timing parameters\"; do not edit"]
    lines += [f"{key} = {sheet[key]:.2f}" for key in ("setup_ns", "hold_ns", "enable_hold_ns", "high_ns", "low_ns",
                                                       "clock_q_ns")]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=("search", "collect", "datasheet"))
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted_rc" / "rom256x8_path.spice")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--searches", nargs="*", default=[search.name for search in SEARCHES])
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--note", default="", help="a sentence on the netlist and commit, for the report")
    parser.add_argument("--leak", type=Path, help="leak.json of python3 -m goarom.rom.leak, for the report")
    args = parser.parse_args(argv)
    saved = args.out / "searches.json"
    try:
        if args.command in ("search", "collect"):
            unknown = [name for name in args.searches if name not in BY_NAME]
            if unknown:
                raise TimingError(f"unknown searches {', '.join(unknown)}")
            if args.command == "search":
                results = run_searches(args.searches, args.corners, args.out, args.extracted, args.workers)
            else:
                results = collect(args.out, args.searches, args.corners)
            args.out.mkdir(parents=True, exist_ok=True)
            saved.write_text(json.dumps(results, indent=1) + "\n")
            for result in results:
                print(f"{result['search']} {result['corner']}: "
                      + (f"{result['found_ns']:.4f} ns" if "error" not in result else f"FAIL {result['error']}"))
            return 1 if any("error" in result for result in results) else 0
        try:
            results = json.loads(saved.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise TimingError(f"cannot read the searches {saved}: {error}") from None
        leaks = []
        if args.leak:
            try:
                leaks = json.loads(args.leak.read_text())
            except (OSError, json.JSONDecodeError) as error:
                raise TimingError(f"cannot read the leak results {args.leak}: {error}") from None
        sheet = datasheet(results)
        confirmed = confirm(sheet, args.corners, args.out, args.extracted, args.workers)
        sheet["clock_q_ns"] = clock_q(confirmed)
        failing = [f"{entry['corner']} margin {entry['mv']:.1f} mV" for entry in confirmed
                   if entry["kind"] == "margin" and not entry["passes"]]
        TIMING.write_text(toml_text(sheet))
        REPORT.write_text(report_text(results, sheet, confirmed, args.note, args.out, leaks))
        (args.out / "confirmed.json").write_text(json.dumps(confirmed, indent=1) + "\n")
        if failing:
            raise TimingError(f"the margin deck fails at the datasheet timing: {', '.join(failing)}")
    except (TimingError, characterise.BenchError, cycles.CyclesError, netlist.NetlistError,
            access.AccessError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
