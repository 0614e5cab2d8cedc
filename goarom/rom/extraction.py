"""Runs a bench on the capacitance-only and the RC extraction of its block at one corner, and compares the two."""

import argparse
import concurrent.futures
import csv
import dataclasses
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from goarom import characterise
from goarom.rom import netlist, pattern

ROOT = netlist.ROOT
CONFIG = "signoff/rom256x8.toml"
EXTRACTIONS = ("rc", "c")
NAMES = {"c": "C-only", "rc": "RC"}
LEVEL_MV = 50
PERCENT = 5
TIMES = "extraction-run.txt"


class ComparisonError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Bench:
    """A bench of the signoff configuration; rows name its lines in spec/values.csv."""

    name: str
    cell: str
    corner: str
    deck: str
    waves: str = None
    figure: str = None
    rows: tuple = ()


# the energy bench comes first because its RC run is the longest by far
BENCHES = {
    "energy": Bench("energy", "rom256x8", "tt_27", "benches/energy.sp", figure="pj_per_read",
                    rows=("read_energy",)),
    "read": Bench("read", "rom256x8", "ss_85", "benches/read_short.sp", waves="read.txt",
                  rows=("read_errors", "read_words")),
    "pattern": Bench("pattern", "rom16x16", "tt_27", "benches/pattern.sp", waves="pattern.txt",
                     rows=("pattern_errors", "pattern_words")),
    "standby": Bench("standby", "rom256x8", "tt_27", "benches/standby.sp", figure="current_ua",
                     rows=("standby_current",)),
}


@dataclasses.dataclass
class Result:
    bench: Bench
    lines: list
    passed: bool


# running

def run_folder(out, bench, extraction):
    return Path(out) / f"{bench.name}_{extraction}"


def case_folder(folder, bench):
    return Path(folder) / "spec" / bench.name / bench.corner


def command(bench, extraction, out):
    return ["signoff", "sim", CONFIG, bench.name, "--corner", bench.corner, "-D", f"extraction={extraction}",
            "-j", "1", "--out", str(run_folder(out, bench, extraction))]


def run_one(bench, extraction, out):
    """One signoff sim, timed; the times are written into its folder after signoff has emptied it."""
    line = command(bench, extraction, out)
    start = time.monotonic()
    with open(os.devnull, "wb") as quiet:
        child = subprocess.Popen(line, cwd=ROOT, stdout=quiet, stderr=subprocess.STDOUT,
                                 env=dict(os.environ, OMP_NUM_THREADS="1"))
        _, status, usage = os.wait4(child.pid, 0)
    child.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    cpu = usage.ru_utime + usage.ru_stime
    folder = run_folder(out, bench, extraction)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / TIMES).write_text(f"command: {' '.join(line)}\nexit: {child.returncode}\n"
                                f"wall_s: {wall:.1f}\ncpu_s: {cpu:.1f}\n")
    return child.returncode, wall, cpu


def plan(names):
    """Every RC run first, in the order of BENCHES, then every C-only run."""
    return [(BENCHES[name], extraction) for extraction in EXTRACTIONS for name in BENCHES if name in names]


def run(names, out, jobs):
    runs = plan(names)
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, bench, extraction, out) for bench, extraction in runs]
        for (bench, extraction), future in zip(runs, futures):
            where = f"{bench.name} {NAMES[extraction]} at {bench.corner}"
            try:
                code, wall, cpu = future.result()
            except OSError as error:
                print(f"{where}: FAILED, cannot start signoff: {error.strerror}")
                failed += 1
                continue
            state = "done" if code == 0 else f"FAILED (exit {code})"
            print(f"{where}: {state}, wall {wall:.0f} s, CPU {cpu:.0f} s, in {run_folder(out, bench, extraction)}")
            failed += code != 0
    return failed


# reading a run folder

def circuit_lines(text):
    """The deck's lines without its title, comments, blank lines and .end."""
    lines = [line.strip() for line in text.splitlines()[1:]]
    return [flat_probes(line) for line in lines if line and not line.startswith("*") and line.lower() != ".end"]


def flat_probes(line):
    # signoff probes inner nets of the extracted cell by flat names (v(xdut.xctrl_enh) for v(xdut.xctrl.enh)),
    # so dots in probed names are ignored
    return re.sub(r"v\(([^)]*)\)", lambda match: f"v({match.group(1).replace('.', '_')})", line)


def check_deck(bench, case):
    """The run's deck must hold the committed bench deck's lines in order, so that a stale run is not compared."""
    deck, ran = ROOT / bench.deck, case / "run.sp"
    try:
        wanted, found = circuit_lines(deck.read_text()), circuit_lines(ran.read_text())
    except OSError as error:
        raise ComparisonError(f"cannot read {error.filename}: {error.strerror}") from None
    position = 0
    for line in wanted:
        try:
            position = found.index(line, position) + 1
        except ValueError:
            raise ComparisonError(f"{ran} is not a run of {bench.deck}: it lacks the line {line!r}") from None


def values(folder, bench):
    """The bench's rows at its corner from spec/values.csv; a missing, repeated or garbled one fails."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            table = list(csv.DictReader(stream))
    except OSError as error:
        raise ComparisonError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in table:
        if line.get("row") in bench.rows and line.get("where") == bench.corner:
            if line["row"] in found:
                raise ComparisonError(f"{path}: {line['row']} at {bench.corner} stands twice")
            try:
                number = float(line["value"])
            except (TypeError, ValueError):
                raise ComparisonError(f"{path}: {line['row']} is {line['value']!r}, not a number") from None
            if not np.isfinite(number):
                raise ComparisonError(f"{path}: {line['row']} is {line['value']}")
            found[line["row"]] = number
    missing = [row for row in bench.rows if row not in found]
    if missing:
        raise ComparisonError(f"{path}: no {', '.join(missing)} at {bench.corner}")
    return found


def supply(corner):
    try:
        return float(characterise.corners()[corner]["vdd"])
    except (characterise.BenchError, KeyError) as error:
        raise ComparisonError(f"no supply for corner {corner}: {error}") from None


@dataclasses.dataclass(frozen=True)
class Strobes:
    """Each read's address, whether it read right, and Q at its strobe (a row a read, a column a pin from Q0)."""

    addresses: list
    right: list
    levels: np.ndarray


def strobe_time(n, period):
    """The judge's strobe of read n, just before the falling edge that ends its word."""
    return (n + 2) * period - pattern.EARLY_PS * 1e-12


def strobes(folder, bench, vdd):
    case = case_folder(folder, bench)
    check_deck(bench, case)
    try:
        geometry_path, period, addresses = pattern.header(ROOT / bench.deck)
        geometry = netlist.load(ROOT / geometry_path)
        times, outputs = pattern.read_waves(case / bench.waves, geometry.bits)
    except (pattern.PatternError, netlist.NetlistError) as error:
        raise ComparisonError(str(error)) from None
    last = strobe_time(len(addresses) - 1, period)
    if times[-1] < last:
        raise ComparisonError(f"{case / bench.waves} ends at {times[-1] * 1e9:.3g} ns, before the last strobe at "
                              f"{last * 1e9:.4g} ns")
    words = geometry.contents.words

    # judge each read alone, with the time axis shifted so that read n stands at the judge's first strobe
    right = [pattern.judge(words, [address], period, times - n * period, outputs, vdd)[0] == 0
             for n, address in enumerate(addresses)]
    levels = np.array([[np.interp(strobe_time(n, period), times, output) for output in outputs]
                       for n in range(len(addresses))])
    return Strobes(addresses, right, levels)


def figure(folder, bench):
    check_deck(bench, case_folder(folder, bench))
    return values(folder, bench)[bench.rows[0]]


# comparing

def percent(c_only, rc):
    """|rc - c| / rc in percent; an RC figure that is not positive fails."""
    if not rc > 0:
        raise ComparisonError(f"the RC figure is {rc:g}, so no difference relative to it can be taken")
    return abs(rc - c_only) / rc * 100


def worst_level(c_only, rc):
    """The largest |rc - c| over reads and pins, as (volts, read, pin); the first of equal ones."""
    difference = np.abs(rc - c_only)
    read, pin = np.unravel_index(np.argmax(difference), difference.shape)
    return float(difference[read, pin]), int(read), int(pin)


def verdict(passed):
    return "PASS" if passed else "FAIL"


def compare_strobes(bench, c_folder, rc_folder):
    vdd = supply(bench.corner)
    runs = {"c": strobes(c_folder, bench, vdd), "rc": strobes(rc_folder, bench, vdd)}
    counts = {"c": values(c_folder, bench), "rc": values(rc_folder, bench)}
    for kind, found in runs.items():
        wrong = found.right.count(False)
        if counts[kind][bench.rows[0]] != wrong:
            raise ComparisonError(f"the {NAMES[kind]} run's post counted {counts[kind][bench.rows[0]]:g} errors, "
                                  f"but its waveforms hold {wrong}")
    c_only, rc = runs["c"], runs["rc"]

    lines = []
    differ = [address for address, one, other in zip(c_only.addresses, c_only.right, rc.right) if one != other]
    same = not differ
    lines.append(f"words read right: C-only {c_only.right.count(True)} of {len(c_only.right)}, RC "
                 f"{rc.right.count(True)} of {len(rc.right)}; "
                 + ("the same words" if same else f"words {' '.join(map(str, differ))} differ")
                 + f": {verdict(same)}")
    volts, read, pin = worst_level(c_only.levels, rc.levels)
    close = volts * 1000 <= LEVEL_MV
    one, other = c_only.levels[read, pin] * 1000, rc.levels[read, pin] * 1000
    lines.append(f"worst Q difference at a strobe: {volts * 1000:.2f} mV at word {c_only.addresses[read]} Q{pin} "
                 f"(read {read}; C-only {one:.2f} mV, RC {other:.2f} mV), bound {LEVEL_MV} mV: {verdict(close)}")
    return lines, same and close


def compare_figure(bench, c_folder, rc_folder):
    c_only, rc = figure(c_folder, bench), figure(rc_folder, bench)
    difference = percent(c_only, rc)
    passed = difference <= PERCENT
    return [f"{bench.figure}: C-only {c_only:.6g}, RC {rc:.6g}, |RC - C| / RC {difference:.3g}%, "
            f"bound {PERCENT}%: {verdict(passed)}"], passed


def compare(bench, out):
    c_folder, rc_folder = run_folder(out, bench, "c"), run_folder(out, bench, "rc")
    title = f"{bench.name} on {bench.cell} at {bench.corner} (C-only {c_folder}, RC {rc_folder})"
    try:
        if bench.waves:
            lines, passed = compare_strobes(bench, c_folder, rc_folder)
        else:
            lines, passed = compare_figure(bench, c_folder, rc_folder)
    except ComparisonError as error:
        lines, passed = [f"cannot compare: {error}: FAIL"], False
    return Result(bench, [title, *(f"  {line}" for line in lines)], passed)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["run", "compare"])
    parser.add_argument("benches", nargs="*", help=f"of {', '.join(BENCHES)} (default all)")
    parser.add_argument("--out", default=ROOT / "build" / "extraction", type=Path,
                        help="holds a folder BENCH_c and BENCH_rc for each bench")
    parser.add_argument("--jobs", default=1, type=int, help="signoff sim runs at once (run)")
    args = parser.parse_args(argv)
    unknown = [name for name in args.benches if name not in BENCHES]
    if unknown:
        parser.error(f"no bench {', '.join(unknown)}")
    names = args.benches or list(BENCHES)
    if args.action == "run":
        return 1 if run(names, args.out, args.jobs) else 0
    results = [compare(BENCHES[name], args.out) for name in names]
    for result in results:
        print("\n".join(result.lines))
    failed = [result.bench.name for result in results if not result.passed]
    print(f"extraction comparison: {'FAIL (' + ', '.join(failed) + ')' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
