"""Hand calculation of the switched capacitance of a read, to hold the simulated read energy to within 30%."""

import argparse
import re
import sys
from pathlib import Path

from goarom import characterise
from goarom.cells.control import CLOCK_FINGERS, MASTER_FINGERS, PRECHARGE_CLOCK_FINGERS, PRECHARGE_FINGERS
from goarom.opt import resim, search, trial as trials
from goarom.rom import contents as rom_contents
from goarom.rom import netlist
from goarom.rom import pattern

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
LIMIT = 0.30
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

    A node that rises once in a read takes C VDD from the supply, so each part counts the
    nodes that rise: every bitline with a contacted cell on the addressed row and the tree
    nodes above each 0 bit, the wordline and its driver, the predecode lines and row decoders
    of every block when the row changes, the selects of each changed column and block bit,
    the block's clocks (twice when the read leaves a block), the inverted and precharge clocks
    of the control and the sense cells. CLK and the address lines come from the pins.
    """
    split = found.split
    n, p, pre = caps["n"], caps["p"], caps["pre"]
    gate = n["gate"] + p["gate"]
    drain = n["drain"] + p["drain"]
    rows, columns, bits = found.rows, found.columns, found.bits
    _, matrices = rom_contents.partition(found.contents, split.split, split.blocks)
    contacted = sum(bit == "0" for matrix in matrices for line in matrix for bit in line)
    cells = split.blocks * rows * columns
    bitline = (rows * (wire[0] + contacted / cells * n["drain"]) + found.precharge_fingers * pre["drain"]
               + n["drain"])
    levels = split.mux_bits + split.block_bits
    tree = levels * (2 * n["drain"] + pre["drain"]) + gate
    # the driver's pull-up on X is 0.5 um long
    long_p = p["gate"] * 0.5 / 0.35
    wordline = columns * (n["gate"] + wire[1]) + found.driver_fingers * drain
    wordline_b = found.driver_fingers * gate + 2 * drain
    groups = found.groups()
    lines = [rows * split.blocks // 2 ** len(group) * gate + 3 * drain for group in groups]
    decoder = n["gate"] + long_p + gate + 4 * drain
    first, fingers = netlist.enable_sizes(found)
    precharge_clock = (columns * found.precharge_fingers * pre["gate"] + bits * (split.split - 1) * pre["gate"]
                       + fingers * (drain + gate) + first * (drain + gate))
    wordline_clock = rows * gate + 4 * (drain + gate)
    sense = bits * (pre["gate"] + 4 * gate)
    # the inverted clock: two latch gates of each sense cell, from the clock fingers and the enable pull-down of the
    # control, whose header node stays charged while it reads. The control's own latch takes a one-finger CLKI.
    inverted_clock = (2 * bits * gate + (CLOCK_FINGERS + 1) * n["drain"] + CLOCK_FINGERS * p["drain"]
                      + 2 * gate + drain)
    # the precharge clock: one gate of each block enable and the PCS nor; the node between its MEN stage and clock
    # pfets; and PCS, the gate of the sense-node and block-multiplexer precharge, with its buffer
    inverted_clock += ((split.blocks + 1) * gate + (PRECHARGE_CLOCK_FINGERS + 1) * n["drain"]
                       + PRECHARGE_CLOCK_FINGERS * p["drain"])
    inverted_clock += MASTER_FINGERS * (drain + gate) + PRECHARGE_CLOCK_FINGERS * p["drain"]
    inverted_clock += (bits * (split.blocks - 1) * pre["gate"] + PRECHARGE_FINGERS * drain
                       + (PRECHARGE_FINGERS + 1) * gate + 3 * drain)
    order = pattern.energy_reads(found.words)[:reads]
    parts = dict.fromkeys(["bitlines", "trees", "wordline", "decode", "selects", "clocks", "sense"], 0.0)
    previous = order[-1]
    for address in order:
        block = address >> (split.row_bits + split.mux_bits)
        row = address % rows
        word = found.contents.words[address]
        parts["bitlines"] += sum(bit == "0" for bit in matrices[block][row]) * bitline
        parts["trees"] += word.count("0") * tree
        parts["wordline"] += wordline + wordline_b
        changed = address ^ previous
        for group, load in zip(groups, lines):
            if any((changed >> bit) & 1 for bit in group):
                parts["decode"] += load
        if changed % rows:
            parts["decode"] += split.blocks * decoder
        # one of S and SB rises for each changed select bit; level k of a tree of m has m / 2 ** (k + 1) gates
        for k in range(split.mux_bits):
            if (changed >> (split.row_bits + k)) & 1:
                parts["selects"] += bits * split.split // 2 ** (k + 1) * n["gate"] + 2 * drain + 2 * gate
        for k in range(split.block_bits):
            if (changed >> (split.row_bits + split.mux_bits + k)) & 1:
                parts["selects"] += (bits * split.blocks // 2 ** (k + 1) * n["gate"] + split.blocks // 2 * gate
                                     + 2 * drain + 2 * gate)
        parts["clocks"] += precharge_clock + wordline_clock + inverted_clock
        # the block left in the low phase stops its precharge, so its PCB rises a second time
        if changed >> (split.row_bits + split.mux_bits):
            parts["clocks"] += precharge_clock
        parts["sense"] += sense
        previous = address
    return {name: value / reads for name, value in parts.items()}


def static(standby_ua, vdd, period_ns=trials.PERIOD_NS):
    """Energy of the standby current over one read period, in joules; it comes from the standby run, not by hand."""
    return standby_ua * 1e-6 * vdd * period_ns * 1e-9


def energy_pj(parts, vdd):
    return sum(parts.values()) * vdd * vdd * 1e12


def hold(hand_pj, table_pj, limit=LIMIT):
    """The hand figure against the table's energy; more than limit apart, either way, fails."""
    if table_pj <= 0 or hand_pj <= 0:
        raise trials.TrialError(f"no positive energy to compare: hand {hand_pj}, table {table_pj}")
    difference = (hand_pj - table_pj) / table_pj
    return f"hand {hand_pj:.4g} pJ, table {table_pj:.4g} pJ, {difference * 100:+.1f}%", abs(difference) <= limit


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", type=Path, default=search.REPORT)
    parser.add_argument("--out", type=Path, default=trials.ROOT / "build" / "opt" / "hand")
    args = parser.parse_args(argv)
    try:
        row = resim.chosen_row(args.report)
        candidate = resim.candidate_of(row)
        try:
            table_pj, standby_ua = float(row["energy (pJ)"]), float(row["standby tt_27 (uA)"])
        except (KeyError, ValueError):
            raise resim.ResimError(f"the chosen row has no energy or standby figure: {row}") from None
        found = trials.geometry(candidate)
        tt = characterise.corners()["tt_27"]
        caps = device_caps(args.out, tt, tt["vdd"])
        parts = switched(found, caps, trials.wiring())
        line, ok = hold(energy_pj(parts, tt["vdd"]) + static(standby_ua, tt["vdd"]) * 1e12, table_pj)
    except (resim.ResimError, trials.TrialError, characterise.BenchError) as error:
        print(f"FAIL {error}")
        return 1
    for name, value in parts.items():
        print(f"{name}: {value * 1e15:.1f} fF")
    print(f"static: {static(standby_ua, tt['vdd']) * 1e12:.4f} pJ from {standby_ua:g} uA")
    print(line)
    print(f"{'PASS' if ok else 'FAIL'} {candidate.label} hand calculation {'within' if ok else 'outside'} "
          f"{LIMIT * 100:.0f}% of the table")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
