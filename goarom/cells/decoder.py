"""Predecoders, row decoder, wordline driver and select buffer, each a gate row four bit rows high but the 3-to-8
predecoder, which is six."""

from goarom.cells.logic import RowStyle, gate_row, inverter, nand

# standby-off pull-ups on no timing path are drawn long
LONG = 500


def rowdec(layout, inputs=3, name="rom_rowdec"):
    """The AND of one line from each predecode group: a NAND and an inverter, output X."""
    nets = ["A", "B", "C"][:inputs]
    stages = [nand("nand", nets, "XB"), inverter("inv", "XB", "X")]
    return gate_row(layout, name, stages, nets + ["X", "VDD", "VSS"])


def wldrv(layout, fingers=4, name="rom_wldrv"):
    """Wordline driver: a small NAND of X and the block clock, then an inverter of several fingers.

    The NAND's pfet on X is off in standby for the addressed row and never times a
    wordline edge, so it is long; the one on the clock ends each wordline and is not.
    The inverter's pull-ups take their source from the clock, which is low in standby,
    so they do not leak then.
    """
    stages = [nand("nand", ["X", "CLK"], "WLB", level=["track", "low"], p_lengths=[LONG, 350]),
              inverter("inv", "WLB", "WL", fingers=fingers, source="CLK")]
    return gate_row(layout, name, stages, ["X", "CLK", "WL", "VDD", "VSS"])


def predec(layout, fingers=4, name="rom_predec"):
    """2-to-4 predecoder: P<w> is high for the input word w = A1 A0.

    The true and inverted inputs reach the NAND pads on metal 3 tracks.
    """
    words = {0: ("A0B", "A1B"), 1: ("A0", "A1B"), 2: ("A0B", "A1"), 3: ("A0", "A1")}
    stages = [inverter("inv0", "A0", "A0B", fingers=2), inverter("inv1", "A1", "A1B", fingers=2)]
    for word, (low, high) in words.items():
        stages += [nand(f"nand{word}", [low, high], f"Q{word}"), inverter(f"drv{word}", f"Q{word}", f"P{word}", fingers)]
    outputs = [f"P{word}" for word in words]
    return gate_row(layout, name, stages, ["A0", "A1"] + outputs + ["VDD", "VSS"])


def predec3(layout, fingers=4, name="rom_predec3"):
    """3-to-8 predecoder: P<w> is high for the input word w = A2 A1 A0.

    Six true and inverted inputs cross the row on metal 3, one track each, so the row
    is six bit rows high where the others are four.
    """
    stages = [inverter(f"inv{bit}", f"A{bit}", f"A{bit}B", fingers=2) for bit in range(3)]
    for word in range(8):
        nets = [f"A{bit}" if word >> bit & 1 else f"A{bit}B" for bit in range(3)]
        stages += [nand(f"nand{word}", nets, f"Q{word}"), inverter(f"drv{word}", f"Q{word}", f"P{word}", fingers)]
    ports = ["A0", "A1", "A2"] + [f"P{word}" for word in range(8)] + ["VDD", "VSS"]
    return gate_row(layout, name, stages, ports, style=RowStyle(rows=6))


def selbuf(layout, fingers=2, name="rom_selbuf"):
    """Select buffer of one address bit for the mux trees and block enables: SB is the inverse of A, S follows A."""
    stages = [inverter("inv", "A", "SB", fingers=fingers), inverter("drv", "SB", "S", fingers=fingers)]
    return gate_row(layout, name, stages, ["A", "S", "SB", "VDD", "VSS"])
