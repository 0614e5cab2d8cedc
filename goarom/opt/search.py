"""Search of column split, block count, precharge fingers and driver width for the least read energy."""

import argparse
import dataclasses
import concurrent.futures
import json
import sys
import time
import tomllib
from pathlib import Path

import optuna

from goarom import characterise
from goarom.opt import trial as trials

ROOT = trials.ROOT
LIMITS = ROOT / "signoff" / "rom256x8.limits.toml"
REPORT = ROOT / "reports" / "optimiser.md"
OUT = ROOT / "build" / "opt"
SEED = 130
TRIALS = 6
FINGERS = (10, 16)
DRIVER = (1, 8)


class SearchError(Exception):
    pass


def _relative(folder):
    folder = Path(folder).resolve()
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)


def limits(path=LIMITS):
    """The access-time and standby rows that bind the search."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SearchError(f"cannot read the limits {path}: {error}") from None
    rows = {row.get("name"): row for row in table.get("spec", [])}
    found = {}
    for name in ("access_time", "standby_current"):
        row = rows.get(name)
        if row is None or "max" not in row or not row.get("corners"):
            raise SearchError(f"{path}: no row {name} with a max and a corner")
        found[name] = {"max": float(row["max"]), "corner": row["corners"][0],
                       "vdd": row.get("at", {}).get("vdd")}
    if found["access_time"]["vdd"] != trials.ACCESS_VDD:
        raise SearchError(f"{path}: the trial decks run access at {trials.ACCESS_VDD} V, the row names "
                          f"{found['access_time']['vdd']} V")
    if found["access_time"]["corner"] != "ss_85" or found["standby_current"]["corner"] != "tt_27":
        raise SearchError(f"{path}: the trial decks run access at ss_85 and standby at tt_27, the rows name "
                          f"{found['access_time']['corner']} and {found['standby_current']['corner']}")
    return found


CONSTRAINTS = ["access", "standby", "precharge_ss_85", "precharge_ss_m40"]


def violations(figures, bounds, setup=trials.SETUP_NS):
    """Each constraint as a number that is at most zero when it is met."""
    return [figures["access_ns"] - bounds["access_time"]["max"],
            figures["standby_tt_27_ua"] - bounds["standby_current"]["max"],
            figures["precharge_ss_85_ns"] - setup,
            figures["precharge_ss_m40_ns"] - setup]


def feasible(figures, bounds):
    return all(value <= 0 for value in violations(figures, bounds))


def study_pair(pair, bounds, out, seed, count, reads):
    """One Optuna study over the two sizes of one (M, B); the smallest sizes are the first trial."""
    split, blocks = pair
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=3)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    study.enqueue_trial({"precharge_fingers": FINGERS[0], "driver_fingers": DRIVER[0]})
    records, seen = [], {}

    def constrain(attempt, figures):
        for name, value in zip(CONSTRAINTS, violations(figures, bounds)):
            attempt.set_constraint(name, value)

    def objective(attempt):
        candidate = trials.Candidate(split, blocks, attempt.suggest_int("precharge_fingers", *FINGERS),
                                     attempt.suggest_int("driver_fingers", *DRIVER))
        # the sampler may propose a point again; its figures are taken from the first run
        if candidate in seen:
            earlier = seen[candidate]
            if "figures" not in earlier:
                raise trials.TrialError(earlier["error"])
            constrain(attempt, earlier["figures"])
            return earlier["figures"]["pj_per_read"]
        folder = Path(out) / "screen" / f"{candidate.label}"
        record = {"candidate": dataclasses.asdict(candidate), "folder": _relative(folder), "screening": True}
        records.append(record)
        seen[candidate] = record
        try:
            figures = trials.evaluate(candidate, folder, reads=reads)
        except trials.TrialError as error:
            record["error"] = str(error)
            raise
        record["figures"] = figures
        constrain(attempt, figures)
        return figures["pj_per_read"]

    # a failed trial is recorded as failed by Optuna and never scores
    study.optimize(objective, n_trials=count, catch=(trials.TrialError,))
    return records


def best(records, bounds):
    """The feasible record of least energy, else the one of least total violation."""
    done = [record for record in records if "figures" in record]
    if not done:
        return None
    good = [record for record in done if feasible(record["figures"], bounds)]
    if good:
        return min(good, key=lambda record: (record["figures"]["pj_per_read"], record["folder"]))
    return min(done, key=lambda record: (sum(max(0, v) for v in violations(record["figures"], bounds)),
                                         record["folder"]))


def full(record, out):
    candidate = trials.Candidate(**record["candidate"])
    folder = Path(out) / "full" / candidate.label
    result = {"candidate": record["candidate"], "folder": _relative(folder), "screening": False}
    try:
        result["figures"] = trials.evaluate(candidate, folder, reads=trials.READS)
    except trials.TrialError as error:
        result["error"] = str(error)
    return result


def choose(finals, bounds):
    good = [record for record in finals if "figures" in record and feasible(record["figures"], bounds)]
    if not good:
        raise SearchError("no (M, B) pair has a feasible point on the full macro")
    return min(good, key=lambda record: (record["figures"]["pj_per_read"], record["folder"]))


def search(out=OUT, seed=SEED, count=TRIALS, workers=2, reads=trials.SCREEN_READS, pairs=None):
    bounds = limits()
    pairs = pairs or trials.legal_pairs()
    start = time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        screened = list(pool.map(lambda pair: study_pair(pair, bounds, out, seed, count, reads), pairs))
        leaders = [best(records, bounds) for records in screened]
        finals = list(pool.map(lambda record: full(record, out), [r for r in leaders if r is not None]))
    chosen = choose(finals, bounds)
    return {"seed": seed, "trials": count, "screen_reads": reads, "reads": trials.READS, "workers": workers,
            "wall_s": time.time() - start, "pairs": [list(pair) for pair in pairs],
            "screened": [record for records in screened for record in records], "finals": finals,
            "chosen": chosen["candidate"], "bounds": bounds}


COLUMNS = ["M", "B", "rows", "fingers", "driver", "energy (pJ)", "access (ns)", "standby tt_27 (uA)",
           "standby ff_85 (uA)", "area (um2)", "precharge ss_m40 (ns)", "precharge ss_85 (ns)", "meets", "run"]


def row(record, bounds, mark=""):
    candidate = record["candidate"]
    rows = 256 // (candidate["split"] * candidate["blocks"])
    head = [str(candidate["split"]), str(candidate["blocks"]), str(rows), str(candidate["precharge_fingers"]),
            str(candidate["driver_fingers"])]
    if "figures" not in record:
        return head + ["failed"] * 7 + ["no", f"{record['folder']}{mark}"]
    figures = record["figures"]
    values = [f"{figures['pj_per_read']:.4g}", f"{figures['access_ns']:.4g}", f"{figures['standby_tt_27_ua']:.4g}",
              f"{figures['standby_ff_85_ua']:.4g}", f"{figures['area_um2']:.0f}",
              f"{figures['precharge_ss_m40_ns']:.3g}", f"{figures['precharge_ss_85_ns']:.3g}"]
    return head + values + ["yes" if feasible(figures, bounds) else "no", f"{record['folder']}{mark}"]


def table(records, bounds, chosen=None):
    lines = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for record in records:
        mark = " (chosen)" if chosen is not None and record["candidate"] == chosen and not record["screening"] else ""
        lines.append("| " + " | ".join(row(record, bounds, mark)) + " |")
    return "\n".join(lines) + "\n"


def geometry_text(chosen):
    return f"""# written by python3 -m goarom.opt from the search in reports/optimiser.md; do not edit
contents = "tests/cases/rom256x8_default.rom"
split = {chosen["split"]}
blocks = {chosen["blocks"]}
precharge_fingers = {chosen["precharge_fingers"]}
driver_fingers = {chosen["driver_fingers"]}
decoder = "rom_decoder"
path = "rom256x8_path"
"""


FINALS_HEAD = "## Best point of each pair"


def _finals_table(text, report):
    """Start and end line of the table of best points, and its lines."""
    lines = text.splitlines()
    try:
        start = next(n for n, line in enumerate(lines) if line.startswith(FINALS_HEAD))
        top = next(n for n in range(start, len(lines)) if lines[n].startswith("| M | B |"))
    except StopIteration:
        raise SearchError(f"{report}: no table of best points") from None
    end = top
    while end < len(lines) and lines[end].startswith("|"):
        end += 1
    return start, top, end, lines


def finalists(report=REPORT):
    """The candidates of the table of best points, in its order."""
    try:
        text = Path(report).read_text()
    except OSError as error:
        raise SearchError(f"cannot read {report}: {error.strerror}") from None
    _, top, end, lines = _finals_table(text, report)
    columns = [cell.strip() for cell in lines[top].strip("|").split("|")]
    found = []
    for line in lines[top + 2:end]:
        cells = dict(zip(columns, (cell.strip() for cell in line.strip("|").split("|"))))
        try:
            found.append(trials.Candidate(int(cells["M"]), int(cells["B"]), int(cells["fingers"]),
                                          int(cells["driver"])))
        except (KeyError, ValueError):
            raise SearchError(f"{report}: garbled row of best points: {line}") from None
    if not found:
        raise SearchError(f"{report}: the table of best points is empty")
    return found


def finals_text(text, report, finals_table, note):
    """The report with its table of best points replaced and a note ahead of it."""
    start, top, end, lines = _finals_table(text, report)
    body = lines[:start + 1] + ["", note, ""] + finals_table.rstrip("\n").split("\n") + lines[end:]
    return "\n".join(body) + "\n"


def refinal(report=REPORT, out=OUT, workers=2):
    """Runs the best point of each pair again on the full macro of the present cells."""
    bounds = limits()
    start = time.time()
    records = [{"candidate": dataclasses.asdict(candidate)} for candidate in finalists(report)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        finals = list(pool.map(lambda record: full(record, out), records))
    return finals, choose(finals, bounds)["candidate"], bounds, time.time() - start


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--trials", type=int, default=TRIALS, help="trials of each (M, B) pair")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--geometry", type=Path, default=trials.GEOMETRY)
    parser.add_argument("--finals", action="store_true",
                        help="run only the best point of each pair of the report again, on the present cells")
    args = parser.parse_args(argv)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    if args.finals:
        return main_finals(args)
    try:
        result = search(args.out, args.seed, args.trials, args.workers)
    except (SearchError, trials.TrialError, characterise.BenchError) as error:
        print(f"FAIL {error}")
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "results.json").write_text(json.dumps(result, indent=1) + "\n")
    finals = table(result["finals"], result["bounds"], result["chosen"])
    screened = table(result["screened"], result["bounds"])
    print(finals + "\n" + screened, end="")
    args.report.write_text(report_text(result, finals, screened))
    args.geometry.write_text(geometry_text(result["chosen"]))
    return 0


def main_finals(args):
    try:
        finals, chosen, bounds, wall = refinal(args.report, args.out, args.workers)
        text = Path(args.report).read_text()
        rows = table(finals, bounds, chosen)
        note = (f"The table below is from `python3 -m goarom.opt --finals`, which ran the best point of each pair "
                f"again on the full macro of the present cells, with {args.workers} ngspice runs at once, in "
                f"{wall / 60:.0f} minutes of wall time. The screening trials are the search's.")
        new = finals_text(text, args.report, rows, note)
    except (SearchError, trials.TrialError, characterise.BenchError) as error:
        print(f"FAIL {error}")
        return 1
    print(rows, end="")
    args.report.write_text(new)
    args.geometry.write_text(geometry_text(chosen))
    return 0


def report_text(result, finals, screened):
    chosen = result["chosen"]
    bounds = result["bounds"]
    return f"""# Optimiser

`python3 -m goarom.opt` (`make optimise`) chose the geometry of `rom256x8` in `rom/rom256x8.toml`:
M = {chosen["split"]}, B = {chosen["blocks"]}, {chosen["precharge_fingers"]} precharge fingers a column and
a driver output inverter of {chosen["driver_fingers"]} finger{"" if chosen["driver_fingers"] == 1 else "s"}. The search ran {result["trials"]} trials of a TPE sampler
(Optuna, seed {result["seed"]}) on each of the {len(result["pairs"])} legal (M, B) pairs of 256 words,
with {result["workers"]} ngspice runs at once, in {result["wall_s"] / 60:.0f} minutes of wall time.

Every figure comes from the full schematic macro, with every block's decode, enable and block
multiplexer, and with the wire capacitance of the extracted `rom_bittile` added to each bitline and
wordline ({result["finals"][0]["figures"]["wire_bl_ff"]:.3f} fF and {result["finals"][0]["figures"]["wire_wl_ff"]:.3f} fF a cell).
The energy is the supply energy per read over whole 100 ns periods of the fixed read pattern at tt 27 C.
The screening trials read the first {result["screen_reads"]} addresses of the pattern, and the best
screening point of each pair was run again on all {result["reads"]} reads. The access time is taken at
ss 85 C, 1.14 V on the farthest word, read on entering its block with its bitlines at 0 V and every
`Q` at the inverse of the word. It is the setup time of {trials.SETUP_NS:g} ns, plus the time from the
rising edge until every master latch holds the word, plus clock-to-Q from the falling edge to the
last `Q` within 10% of its rail. The run gives the clock a {trials.HIGH_NS:g} ns high time. The precharge
time runs from the address (for one block, `EN`) change to the last bitline of the block at 90% of the
supply, at ss 1.14 V, 85 C and -40 C. Standby is the worse of the clock low and high, with `EN` low.
The area is the sum of the leaf cell footprints without routing.

A point meets the constraints when its access time is at most {bounds["access_time"]["max"]:g} ns, its
standby current at tt 27 C at most {bounds["standby_current"]["max"]:g} uA, and both precharge times at
most the setup time.

## Best point of each pair (all {result["reads"]} reads)

{finals}
## Screening trials ({result["screen_reads"]} reads, screening figures)

{screened}"""
