"""Hand calculation of the switched capacitance of a read, to hold the simulated read energy to within 30%."""

import re
from pathlib import Path

from goarom import characterise
from goarom.opt import trial as trials
from goarom.rom import contents as rom_contents
from goarom.rom import pattern

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
DEVICES = {"n": (NFET, 0.42, 0.15), "p": (PFET, 0.48, 0.35), "pre": (PFET, 0.42, 0.35)}


def device_deck(vdd):
    lines = ["capacitances of the three device sizes at half the supply", ".include corner.inc",
             f"Vg g 0 {vdd / 2:g}", f"Vd d 0 {vdd / 2:g}", f"Vdd vdd 0 {vdd:g}"]
    for name, (model, width, length) in DEVICES.items():
        bulk = "0" if model == NFET else "vdd"
        lines.append(f"X{name} d g {bulk} {bulk} {model} w={width} l={length}")
    lines += [".control", "op", "show all", ".endc", ".end", ""]
    return "\n".join(lines)


def device_caps(folder, corner, vdd):
    """Gate capacitance and drain diffusion plus overlap of each size, read from the model at one bias."""
    characterise.prepare(folder, corner, vdd, [])
    (Path(folder) / "devices.sp").write_text(device_deck(vdd))
    text = characterise.ngspice(folder, "devices.sp")
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in ("device", "cgg", "capbd", "cgdo"):
            rows.setdefault(fields[0], fields[1:])
    if set(rows) != {"device", "cgg", "capbd", "cgdo"}:
        raise trials.TrialError(f"{folder}: the device listing lacks cgg, capbd or cgdo")
    caps = {}
    for n, device in enumerate(rows["device"]):
        match = re.match(r"m\.x(\w+?)\.", device)
        if match and match.group(1) in DEVICES:
            caps[match.group(1)] = {"gate": float(rows["cgg"][n]),
                                    "drain": float(rows["capbd"][n]) + float(rows["cgdo"][n])}
    if set(caps) != set(DEVICES):
        raise trials.TrialError(f"{folder}: no capacitances for {sorted(set(DEVICES) - set(caps))}")
    return caps


def switched(found, caps, wire, reads=trials.READS):
    """Switched capacitance per read, in farads, by part, over the fixed read pattern.

    Each bitline with a contacted cell on the addressed row is discharged and precharged
    again; the wordline, the block's precharge and wordline clocks, the sense clocks and
    the selects of every address bit that changes each make one full swing.
    """
    split = found.split
    n, p, pre = caps["n"], caps["p"], caps["pre"]
    rows, columns = found.rows, found.columns
    _, matrices = rom_contents.partition(found.contents, split.split, split.blocks)
    contacted = sum(bit == "0" for matrix in matrices for line in matrix for bit in line)
    cells = split.blocks * rows * columns
    bitline = (rows * (wire[0] + contacted / cells * n["drain"]) + found.precharge_fingers * pre["drain"]
               + n["drain"] + pre["drain"])
    wordline = columns * (n["gate"] + wire[1]) + found.driver_fingers * (n["drain"] + p["drain"])
    precharge_clock = columns * (found.precharge_fingers * pre["gate"]) + split.bits * (split.split - 1) * pre["gate"]
    wordline_clock = rows * (n["gate"] + p["gate"])
    sense = found.bits * (pre["gate"] + 4 * (n["gate"] + p["gate"]))
    order = pattern.energy_reads(found.words)[:reads]
    parts = {"bitlines": 0.0, "wordline": 0.0, "clocks": 0.0, "sense": 0.0, "selects": 0.0}
    previous = order[-1]
    for address in order:
        block = address >> (split.row_bits + split.mux_bits)
        row = address % rows
        zeros = sum(bit == "0" for bit in matrices[block][row])
        parts["bitlines"] += zeros * bitline
        parts["wordline"] += wordline + 2 * (n["gate"] + p["gate"])
        parts["clocks"] += precharge_clock + wordline_clock
        parts["sense"] += sense
        changed = bin(address ^ previous).count("1")
        # a changed select drives both rails of its pass gates or its gate inputs
        parts["selects"] += changed * columns / 2 * n["gate"] * 2
        previous = address
    return {name: value / reads for name, value in parts.items()}


def energy_pj(parts, vdd):
    return sum(parts.values()) * vdd * vdd * 1e12
