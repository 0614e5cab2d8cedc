"""Re-simulates the chosen point from a clean deck and holds its energy and access time to the optimiser's table."""

import argparse
import resource
import sys
from pathlib import Path

from goarom import characterise
from goarom.opt import search, trial as trials
from goarom.rom import netlist

TOLERANCE = 0.05
FIGURES = {"energy (pJ)": "pj_per_read", "access (ns)": "access_ns"}


class ResimError(Exception):
    pass


def chosen_row(report):
    """The table row marked as chosen in the optimiser's report, as a dict by column."""
    try:
        text = Path(report).read_text()
    except OSError as error:
        raise ResimError(f"cannot read {report}: {error.strerror}") from None
    header = next((line for line in text.splitlines() if line.startswith("| M | B |")), None)
    if header is None:
        raise ResimError(f"{report}: no table of best points")
    columns = [cell.strip() for cell in header.strip("|").split("|")]
    rows = [line for line in text.splitlines() if line.startswith("|") and "(chosen)" in line]
    if len(rows) != 1:
        raise ResimError(f"{report}: {len(rows)} rows are marked chosen, not one")
    cells = [cell.strip() for cell in rows[0].strip("|").split("|")]
    if len(cells) != len(columns):
        raise ResimError(f"{report}: the chosen row has {len(cells)} cells for {len(columns)} columns")
    return dict(zip(columns, cells))


def candidate_of(row):
    try:
        return trials.Candidate(int(row["M"]), int(row["B"]), int(row["fingers"]), int(row["driver"]))
    except (KeyError, ValueError):
        raise ResimError(f"the chosen row has no whole M, B, fingers and driver: {row}") from None


def compare(row, figures, tolerance=TOLERANCE):
    """Each figure of the table against the new run; a difference above tolerance, either way, is a failure."""
    failures, lines = [], []
    for column, name in FIGURES.items():
        try:
            table = float(row[column])
        except (KeyError, ValueError):
            raise ResimError(f"the chosen row has no number under {column!r}") from None
        if name not in figures:
            raise ResimError(f"the re-simulation printed no {name}")
        new = figures[name]
        difference = (new - table) / table
        line = f"{column}: table {table:.4g}, re-simulation {new:.4g}, {difference * 100:+.2f}%"
        lines.append(line)
        if abs(difference) > tolerance:
            failures.append(line)
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", type=Path, default=search.REPORT)
    parser.add_argument("--geometry", type=Path, default=trials.GEOMETRY)
    parser.add_argument("--out", type=Path, default=trials.ROOT / "build" / "opt" / "resim")
    parser.add_argument("--workers", type=int, default=2, help="decks run at once, each ngspice on one thread")
    args = parser.parse_args(argv)
    try:
        row = chosen_row(args.report)
        candidate = candidate_of(row)
        geometry = netlist.load(args.geometry)
        written = trials.Candidate(geometry.split.split, geometry.split.blocks, geometry.precharge_fingers,
                                   geometry.driver_fingers)
        if written != candidate:
            raise ResimError(f"{args.geometry} holds {written.label}, the table chose {candidate.label}")
        # ngspice runs are child processes, and this process runs nothing else meanwhile
        figures = trials.evaluate(candidate, args.out, reads=trials.READS, workers=args.workers)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        lines, failures = compare(row, figures)
    except (ResimError, trials.TrialError, netlist.NetlistError, characterise.BenchError) as error:
        print(f"FAIL {error}")
        return 1
    print("\n".join(lines))
    print(f"cpu = {usage.ru_utime + usage.ru_stime:.0f} s")
    if failures:
        print("FAIL outside 5%: " + "; ".join(failures))
        return 1
    print(f"PASS {candidate.label} within 5% of the table")
    return 0


if __name__ == "__main__":
    sys.exit(main())
