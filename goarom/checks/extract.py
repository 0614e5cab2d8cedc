"""Device netlist of a built layout from Magic, named by the top cell's labels, for checks that must see a layout
that does not match its schematic."""

import os
import re
import subprocess
from pathlib import Path

from goarom.checks import open_layout

SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
load "{cell}"
select top cell
expand
extract do local
extract no resistance
extract no capacitance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice -o "{spice}"
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "EXTRACTED" }}
quit -noprompt
"""


class ExtractError(Exception):
    pass


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExtractError("PDK_ROOT is not set, so Magic has no technology")
    path = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise ExtractError(f"no Magic start-up file {path}")
    return path


def flatten(gds, cell, out):
    """The top cell flat, with only its own labels, so that a leaf's port names do not name nets."""
    layout, top = open_layout(gds, cell, ExtractError)
    for index in top.called_cells():
        child = layout.cell(index)
        for layer in layout.layer_indexes():
            texts = [shape for shape in child.shapes(layer).each() if shape.is_text()]
            for shape in texts:
                child.shapes(layer).erase(shape)
    top.flatten(True)
    for other in [index for index in layout.each_top_cell() if index != top.cell_index()]:
        layout.delete_cell_rec(other)
    layout.write(str(out))


def extract(gds, cell, ports, folder):
    """A subcircuit of the layout's devices with the given ports, each a labelled net of the top cell."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    flat, spice = folder / f"{cell}_flat.gds", folder / f"{cell}_magic.spice"
    spice.unlink(missing_ok=True)
    flatten(gds, cell, flat)
    (folder / "extract.tcl").write_text(SCRIPT.format(gds=flat.resolve(), cell=cell, spice=spice.resolve()))
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "extract.tcl"], cwd=folder,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise ExtractError("magic is not installed") from None
    log = done.stdout + done.stderr
    (folder / "extract.log").write_text(log)
    if done.returncode or "EXTRACTED" not in log or not spice.is_file():
        raise ExtractError(f"Magic did not extract {cell}; see {folder / 'extract.log'}")
    return subcircuit(spice.read_text(), cell, ports, spice)


def subcircuit(text, cell, ports, where="<netlist>"):
    """Renames Magic's top subcircuit to the cell with the schematic's ports; every port must be a net of it."""
    body = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    if body and body[-1].lower() == ".end":
        body = body[:-1]
    devices = [line for line in body if not line.lower().startswith((".subckt", ".ends"))]
    if len(devices) != len(body) - 2 * sum(line.lower().startswith(".subckt") for line in body) or not devices:
        raise ExtractError(f"{where}: expected the devices of one cell")
    nets = set()
    for line in devices:
        fields = line.split()
        if not fields[0].upper().startswith("X"):
            raise ExtractError(f"{where}: unexpected line {line!r}")
        nets.update(field for field in fields[1:] if "=" not in field)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ExtractError(f"{where}: no labelled net {', '.join(missing[:5])}"
                           + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    lines = [f".subckt {cell} {' '.join(ports)}"] + [re.sub(r"^X", "XE", line) for line in devices] + [f".ends {cell}"]
    return "\n".join(lines) + "\n"
