"""The critical path under a name of its own, extracted with resistance in the kit's high-resistance,
high-capacitance Magic style, for the passives crossing of the margin bench."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

from goarom.rom import netlist

ROOT = netlist.ROOT
SOURCE = "rom256x8_path"
NAME = "rom256x8_path_hrhc"
GDS = ROOT / "build" / "gds"
SPICE = ROOT / "build" / "spice"
OUT = ROOT / "build" / "extracted_hrhc"
WORK = ROOT / "build" / "extract_hrhc"
SCRIPT = Path(__file__).with_name("hrhc.tcl")
MAGICRC = Path("sky130A") / "libs.tech" / "magic" / "sky130A.magicrc"


class HrhcError(Exception):
    pass


def copy_layout(source, target, name):
    """The layout with its one top cell renamed; the subcells keep their names."""
    layout = kdb.Layout()
    layout.read(str(source))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise HrhcError(f"{source} holds {len(tops)} top cells, not one")
    if layout.cell(name) is not None:
        raise HrhcError(f"{source} already holds a cell {name}")
    layout.rename_cell(tops[0].cell_index(), name)
    layout.write(str(target))


def _subckt(name):
    return re.compile(rf"^\.subckt {re.escape(name)}((?:[ \t]+\S+)*(?:\n\+.*)*)$", re.M | re.I)


def ports(text, name):
    """The ports of a subcircuit, continuation lines included."""
    found = _subckt(name).findall(text)
    if len(found) != 1:
        raise HrhcError(f"{len(found)} subcircuits {name}, not one")
    return found[0].replace("\n+", " ").split()


def copy_schematic(text, old, new):
    """The schematic with its top subcircuit renamed; the subcircuits that share its prefix keep their names."""
    ends = re.compile(rf"^\.ends {re.escape(old)}[ \t]*$", re.M | re.I)
    ports(text, old)
    if len(ends.findall(text)) != 1:
        raise HrhcError(f"the subcircuit {old} has no single .ends line of its own name")
    if _subckt(new).search(text):
        raise HrhcError(f"the schematic already holds a subcircuit {new}")
    text = _subckt(old).sub(lambda match: f".subckt {new}{match.group(1)}", text)
    return ends.sub(f".ends {new}", text)


def check_netlist(text, name, wanted):
    """An extracted netlist must hold the cell with the schematic's ports in order, devices and resistors."""
    found = ports(text, name)
    if found != wanted:
        raise HrhcError(f"the extracted {name} has the ports {' '.join(found)}, not {' '.join(wanted)}")
    lines = text.splitlines()
    devices = sum(1 for line in lines if line.startswith(("X", "x")))
    resistors = sum(1 for line in lines if line.startswith(("R", "r")))
    if not devices or not resistors:
        raise HrhcError(f"the extracted {name} holds {devices} devices and {resistors} resistors")
    return devices, resistors


def extract(gds, name, wanted, out, work, pdk_root):
    """Magic's flat extraction of the cell in the ngspice(hrhc) style, with resistance, written to out."""
    rc = Path(pdk_root) / MAGICRC
    if not rc.is_file():
        raise HrhcError(f"no Magic startup file {rc}")
    work.mkdir(parents=True, exist_ok=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    for stale in [out, *work.glob(f"{name}.*")]:
        stale.unlink(missing_ok=True)
    env = dict(os.environ, HRHC_CELL=name, HRHC_GDS=str(Path(gds).resolve()), HRHC_PORTS=" ".join(wanted),
               HRHC_DIR=str(work.resolve()), HRHC_OUT=str(out.resolve()))
    log = work / "magic.log"
    with open(log, "w") as handle:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(SCRIPT)], cwd=work, env=env,
                              stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0 or not out.is_file():
        raise HrhcError(f"Magic exited with {done.returncode} and wrote no {out}; see {log}")
    return check_netlist(out.read_text(), name, wanted)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    args = parser.parse_args(argv)
    try:
        schematic = (SPICE / f"{SOURCE}.spice").read_text()
        wanted = ports(schematic, SOURCE)
        (SPICE / f"{NAME}.spice").write_text(copy_schematic(schematic, SOURCE, NAME))
        copy_layout(GDS / f"{SOURCE}.gds", GDS / f"{NAME}.gds", NAME)
        out = OUT / f"{NAME}.spice"
        devices, resistors = extract(GDS / f"{NAME}.gds", NAME, wanted, out, WORK, args.pdk_root)
    except (HrhcError, OSError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    print(f"wrote {out.relative_to(ROOT)}: {devices} devices, {resistors} resistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
