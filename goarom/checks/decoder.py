"""Decoder check: one operating point per address, one wordline up, one mux path a bit, and every address its own."""

import argparse
import sys
from pathlib import Path

import numpy as np

from goarom import characterise
from goarom.checks import extract
from goarom.rom import netlist

ROOT = netlist.ROOT
HIGH = 0.9
LOW = 0.1
CORNER = "tt_27"
TROUBLE = r"\berror\b|failed|could not find|no convergence|singular|unknown subckt"


class DecoderError(Exception):
    pass


def probes(geometry):
    split = geometry.split
    return netlist.wordlines(geometry) + netlist.selects("CS", split.mux_bits) + netlist.selects("BS", split.block_bits)


def deck_text(geometry, vdd):
    """Holds CLK and the latched enable high and steps the address through a DC sweep, one point per address.

    Each address bit is a behavioural source that takes its bit of the swept address, so
    every point starts from the solution of the one before.
    """
    ports = netlist.decoder_ports(geometry)
    # no .options klu: with KLU the first operating point of the 16x16 decoder failed dynamic gmin
    # stepping, and the sweep of a three-block-bit decoder took 790 s instead of 313 s
    fixed = {"CLK": vdd, "CLKP": 0, "ENL": vdd, "VDD": vdd, "VSS": 0}
    lines = [f"decoder check of {geometry.decoder}", ".include corner.inc", ".include netlists.inc",
             "Vaddress address 0 0"]
    for port in ports:
        if port in fixed:
            lines.append(f"V{port.lower()} {port.lower()} 0 {fixed[port]}")
        elif port.startswith("A"):
            bit = int(port[1:])
            lines.append(f"B{port.lower()} {port.lower()} 0 v={vdd} * (floor((v(address) + 0.5) / {2 ** bit}) "
                         f"- 2 * floor((v(address) + 0.5) / {2 ** (bit + 1)}))")
    lines.append(f"Xdec {' '.join(port.lower() for port in ports)} {geometry.decoder}")
    nets = " ".join(f"v({net.lower()})" for net in probes(geometry))
    lines += [".control", "set num_threads=1", f"dc vaddress 0 {geometry.words - 1} 1",
              f"wrdata levels.txt {nets}", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_levels(path, geometry):
    """Volts of every probe at every address from the sweep's columns: address, level, address, level, ..."""
    nets = probes(geometry)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DecoderError(f"cannot read the levels {path}: {error}") from None
    if data.shape != (geometry.words, 2 * len(nets)):
        raise DecoderError(f"{path}: expected {geometry.words} points of {len(nets)} levels, found {data.shape}")
    addresses = np.rint(data[:, 0]).astype(int)
    if list(addresses) != list(range(geometry.words)):
        raise DecoderError(f"{path}: the sweep does not step through every address once")
    return {address: {net: float(data[address, 2 * n + 1]) for n, net in enumerate(nets)}
            for address in range(geometry.words)}


def simulate(geometry, files, folder, vdd=None):
    """Runs the deck on the given netlist files at tt 27 C; any ngspice error fails the check."""
    point = characterise.corners()[CORNER]
    vdd = vdd or point["vdd"]
    try:
        folder = characterise.prepare(folder, point, vdd, files)
        (folder / "decoder.sp").write_text(deck_text(geometry, vdd))
        characterise.ngspice(folder, "decoder.sp", TROUBLE)
    except characterise.BenchError as error:
        raise DecoderError(str(error)) from None
    return parse_levels(folder / "levels.txt", geometry), vdd


def _path(levels, prefix, count, vdd):
    """The mux path that the select pairs spell, or the reason there is not exactly one."""
    index = 0
    for n in range(count):
        true, inverse = levels[f"{prefix}{n}"], levels[f"{prefix}{n}B"]
        if true > HIGH * vdd and inverse < LOW * vdd:
            index |= 1 << n
        elif not (inverse > HIGH * vdd and true < LOW * vdd):
            state = "both conduct" if min(true, inverse) > LOW * vdd else "neither conducts"
            return None, f"{prefix}{n} at {true:.3f} V and {prefix}{n}B at {inverse:.3f} V, so {state}"
    return index, None


def judge(geometry, levels, vdd):
    """Failures of the decode; an empty list passes."""
    split = geometry.split
    lines = netlist.wordlines(geometry)
    failures, owners = [], {}
    for address in range(geometry.words):
        level = levels[address]
        ranked = sorted(lines, key=lambda net: level[net], reverse=True)
        top, second = ranked[:2]
        if level[top] <= HIGH * vdd:
            block, row, _ = split.place(address)
            mapped = f"WL{block}_{row}"
            failures.append(f"address {address}: no wordline above {HIGH:.0%} of VDD; {mapped} of the address map "
                            f"at {level[mapped]:.3f} V, highest {top} at {level[top]:.3f} V")
            continue
        if level[second] >= LOW * vdd:
            failures.append(f"address {address}: {top} at {level[top]:.3f} V and {second} at {level[second]:.3f} V, "
                            f"so a second wordline is not below {LOW:.0%} of VDD")
            continue
        column, reason = _path(level, "CS", split.mux_bits, vdd)
        if reason:
            failures.append(f"address {address}: column mux {reason}")
            continue
        chosen, reason = _path(level, "BS", split.block_bits, vdd)
        if reason:
            failures.append(f"address {address}: block mux {reason}")
            continue
        block, row = (int(field) for field in top[2:].split("_"))
        triple = (block, row, column)
        if triple in owners:
            failures.append(f"addresses {owners[triple]} and {address} share wordline {top} and mux path {column}")
            continue
        owners[triple] = address
        expected = split.place(address)
        if triple != expected or chosen != expected[0]:
            failures.append(f"address {address}: wordline {top}, mux path {column} and block path {chosen}, "
                            f"where the address map gives WL{expected[0]}_{expected[1]}, mux path {expected[2]} "
                            f"and block path {expected[0]}")
    return failures


def netlist_files(geometry, folder):
    own = Path(folder) / f"{geometry.decoder}.spice"
    return [own if own.is_file() else Path(folder) / f"{geometry.name}.spice"] + netlist.leaf_files()


def layout_netlist(geometry, layouts, folder):
    """The decoder's devices as Magic extracts them from its built layout, whether or not it matches the schematic."""
    cell = geometry.decoder
    text = extract.extract(Path(layouts) / f"{cell}.gds", cell, netlist.decoder_ports(geometry), folder)
    own = Path(folder) / f"{cell}.spice"
    own.write_text(text)
    return own


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("geometry", nargs="+", type=Path)
    parser.add_argument("--spice", default=ROOT / "build" / "spice", type=Path, help="folder of the block netlists")
    parser.add_argument("--layout", type=Path, help="folder of built layouts: the decoder is extracted from its GDS")
    parser.add_argument("--work", default=ROOT / "build" / "checks" / "decoder", type=Path)
    args = parser.parse_args(argv)
    failed = False
    for path in args.geometry:
        try:
            geometry = netlist.load(path)
            work = args.work / geometry.name
            if args.layout:
                files = [layout_netlist(geometry, args.layout, work.with_name(f"{geometry.name}_extract"))]
            else:
                files = netlist_files(geometry, args.spice)
            levels, vdd = simulate(geometry, files, work)
            failures = judge(geometry, levels, vdd)
        except (DecoderError, netlist.NetlistError, characterise.BenchError, extract.ExtractError) as error:
            print(f"FAIL {path}: {error}")
            failed = True
            continue
        for failure in failures[:10]:
            print(f"FAIL {geometry.decoder}: {failure}")
        if len(failures) > 10:
            print(f"FAIL {geometry.decoder}: and {len(failures) - 10} more")
        if failures:
            failed = True
        else:
            print(f"ok {geometry.decoder}: {geometry.words} addresses, each on its own wordline and mux path")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
