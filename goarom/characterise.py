"""Runs the cell benches of benches/cells on the extracted netlists, corner by corner, and tabulates their figures."""

import argparse
import concurrent.futures
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "rom256x8.limits.toml"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
CELLS_LINE = re.compile(r"^\*\s*cells:\s*(.*)$", re.M)

# bench, figures it must print, and the (corner, supply) pairs it runs at; None keeps the corner's supply
PLAN = [
    ("predec", ["delay_ps", "delay_rise_ps", "delay_fall_ps"], [("tt_27", None), ("ss_85", 1.14)]),
    ("rowdec", ["delay_ps", "delay_rise_ps", "delay_fall_ps"], [("tt_27", None), ("ss_85", 1.14)]),
    ("rowdec2", ["delay_ps", "delay_rise_ps", "delay_fall_ps"], [("tt_27", None), ("ss_85", 1.14)]),
    ("wldrv", ["delay_rise_ps", "delay_fall_ps", "stage_rise_ps", "stage_fall_ps", "slew_rise_ps", "slew_fall_ps"],
     [("tt_27", None), ("ss_85", 1.14)]),
    ("precharge", ["charge_ps", "fastest_ps"], [("ss_m40", 1.14), ("ss_85", 1.14), ("tt_27", None)]),
    ("leakage", ["predec_na", "rowdec_na", "wldrv_na", "precharge_na", "rowdec2_na", "selbuf_na", "colmux2_na"],
     [("tt_27", None), ("ff_85", None)]),
    ("sense", ["vtrip_mv", "clk_q_rise_ps", "clk_q_fall_ps", "clk_q_ps"],
     [("tt_27", None), ("ss_85", 1.14), ("ff_m40", None)]),
    ("colmux", ["mux_ps", "mux_best_ps"], [("tt_27", None), ("ss_85", 1.14)]),
    ("colmux2", ["mux_ps", "mux_best_ps"], [("tt_27", None), ("ss_85", 1.14)]),
    ("selbuf", ["delay_ps", "s_rise_ps", "s_fall_ps", "sb_rise_ps", "sb_fall_ps"],
     [("tt_27", None), ("ss_85", 1.14)]),
    ("blocken", ["enter_ps", "bclk_ps", "pcb_off_ps", "pcb_ps"], [("tt_27", None), ("ss_85", 1.14)]),
    ("ctrl", ["wake_ps", "clkb_fall_ps", "clkb_rise_ps", "clkp_fall_ps", "clkp_rise_ps", "clkp_after_men_ps", "pcs_fall_ps"],
     [("tt_27", None), ("ss_85", 1.14), ("ff_m40", None)]),
]


REPORT_HEAD = """# Cell benches

Figures of the decks in benches/cells, run by `make cell-benches` on the netlists that
`signoff extract` writes for the layouts of this tree. The run column names each run's
folder under build/benches/cells. Delays are taken at 50% of the supply, slews from 10% to
90%, the precharge time from the clock's 50% to 90% of the supply on a bitline that starts
at 0 V, and leakage is the static supply current of each cell in its standby state.

| bench | cell | load and state |
|---|---|---|
| predec | rom_predec | A0 toggles with A1 low; each line drives sixteen rom_rowdec inputs |
| rowdec | rom_rowdec | C toggles with A and B high; X drives one rom_wldrv |
| rowdec2 | rom_rowdec2 | B toggles with A high; X drives one rom_wldrv |
| wldrv | rom_wldrv | CLK toggles with X high; WL drives a row of 64 bit cells (sixteen rom_bittile, poly resistance not extracted) |
| precharge | rom_precharge | four bitlines of 64 cells (sixteen rom_bittile), 32, 48, 16 and 32 of them contacted, from 0 V |
| leakage | all seven | inputs low, clock low, precharge off with its bitlines held at 0 V, mux inputs at 0 V with IN0 selected |
| colmux2 | rom_colmux2 | the selected input falls after the precharge; OUT drives the sense node of one rom_sense, each input in its own copy |
| selbuf | rom_selbuf | A toggles; S and SB drive the S0 and S0B lines of eight rom_colmux8 (32 pass gates of 0.42 um each) with the tree inputs at 0 V |
| ctrl | rom_ctrl | CLKB, CLKP and MEN drive 60 fF each and PCS 70 fF. The wake is timed from EN rising in a low phase after a cycle with EN low, the clock edges with EN high, and clkp_after_men from MEN falling to CLKP rising |

"""


class BenchError(Exception):
    pass


def corners(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the corners of {path}: {error}") from None
    return {corner["name"]: corner for corner in table.get("corner", [])}


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the models cannot be found")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise BenchError(f"no model library {library}")
    return library


def kit_spinit(folder):
    """Copies the kit's ngspice start-up file into a run folder, as signoff does."""
    source = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    if not source.is_file():
        raise BenchError(f"no ngspice start-up file {source}")
    shutil.copy(source, Path(folder) / ".spiceinit")


def parse(text, expected):
    """Figures printed as 'name = number'; fails on a missing, repeated or non-finite one."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name} is printed as {value!r}, not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} is {value}")
        if name in figures:
            raise BenchError(f"{name} is printed twice")
        figures[name] = number
    missing = [name for name in expected if name not in figures]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return figures


def prepare(folder, corner, vdd, netlists, library=None, hint=""):
    """An empty run folder with the kit's start-up file, the corner and the netlists to include."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    library = library or model_library()
    kit_spinit(folder)
    (folder / "corner.inc").write_text(f'.lib "{library}" {corner["process"]}\n.temp {corner["temp"]}\n.param vdd={vdd}\n')
    lines = []
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise BenchError(f"no netlist {netlist}{hint}")
        lines.append(f'.include "{Path(netlist).resolve()}"')
    (folder / "netlists.inc").write_text("\n".join(lines) + "\n")
    return folder


TROUBLE = r"\berror\b|failed|could not find|warning|ignored"


def ngspice(folder, deck_name, trouble=TROUBLE):
    """Runs one deck in its folder on one thread; a non-zero exit or a line of trouble fails."""
    done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (Path(folder) / "run.log").write_text(log)
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck_name}; see {Path(folder) / 'run.log'}")
    found = [line for line in log.splitlines() if re.search(trouble, line, re.I)]
    if found:
        raise BenchError(f"{deck_name}: {found[0].strip()}; see {Path(folder) / 'run.log'}")
    return done.stdout


def run_deck(deck, corner, vdd, folder, netlists, expected=(), library=None):
    """Runs one deck in its own folder at one corner and returns its figures."""
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"no deck {deck}")
    folder = prepare(folder, corner, vdd, netlists, library, hint=": run signoff extract first")
    shutil.copy(deck, folder / deck.name)
    return parse(ngspice(folder, deck.name), expected)


def cells_of(deck):
    match = CELLS_LINE.search(Path(deck).read_text())
    if not match:
        raise BenchError(f"{deck} names no cells in a '* cells:' line")
    return match.group(1).split()


def run_plan(plan, out, extracted, workers=2):
    table = corners()
    jobs = []
    for bench, expected, points in plan:
        deck = ROOT / "benches" / "cells" / f"{bench}.sp"
        netlists = [Path(extracted) / f"{cell}.spice" for cell in cells_of(deck)]
        for name, vdd in points:
            if name not in table:
                raise BenchError(f"bench {bench} runs at unknown corner {name}")
            supply = vdd if vdd is not None else table[name]["vdd"]
            run = f"{bench}_{name}_{supply:g}V"
            jobs.append((bench, name, supply, run, deck, table[name], netlists, expected))
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_deck, deck, corner, supply, Path(out) / run, netlists, expected)
                   for bench, name, supply, run, deck, corner, netlists, expected in jobs]
        for job, future in zip(jobs, futures):
            bench, name, supply, run = job[:4]
            results.append({"bench": bench, "corner": name, "vdd": supply, "run": run, "figures": future.result()})
    return results


def table_text(results):
    lines = ["| bench | corner | supply | figure | value | run |", "|---|---|---|---|---|---|"]
    for result in results:
        for figure, value in result["figures"].items():
            lines.append(f"| {result['bench']} | {result['corner']} | {result['vdd']:g} V | {figure} | {value:.4g} | "
                         f"{result['run']} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=ROOT / "build" / "benches" / "cells", type=Path)
    parser.add_argument("--extracted", default=ROOT / "build" / "extracted", type=Path)
    parser.add_argument("--workers", default=2, type=int)
    parser.add_argument("--report", default=ROOT / "reports" / "cell_benches.md", type=Path)
    args = parser.parse_args(argv)
    try:
        results = run_plan(PLAN, args.out, args.extracted, args.workers)
    except BenchError as error:
        print(f"FAIL {error}")
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    text = table_text(results)
    (args.out / "results.md").write_text(text)
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(REPORT_HEAD + text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
