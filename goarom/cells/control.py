"""Clock and enable control, block enable and the sense cell with its output register."""

import math

from goarom import tech
from goarom.cells.logic import Gate, Stage, gate_row, inverter, nand, nor

KEEPER_LENGTH = 1000
# the CLKB driver: its rise through the header and clock pfets in series is no slower than the
# four-finger inverter's that it replaces
HEADER_FINGERS = 9
CLOCK_FINGERS = 8
ENABLE_FINGERS = 4


def ctrl(layout, name="rom_ctrl", header_fingers=HEADER_FINGERS, clock_fingers=CLOCK_FINGERS):
    """EN is latched while CLK is low and held while it is high, so EN may change in the high phase.

    ENL is the latched enable and MEN = CLK and ENL opens the master latches of the sense
    cells. ENH is ENL latched while CLK is high, set by MEN and cleared by a high phase with
    ENL low. CLKB = not CLK and (ENL or ENH) is the inverted clock of the block enables and
    sense cells, so it stays low while the macro is idle and still opens the slave latches
    for the whole low phase after a read in which EN fell. The local CLKI, ungated, clocks
    the EN latch.
    """
    if header_fingers % 2 == 0 or clock_fingers % 2:
        raise tech.TechError(f"the CLKB driver takes an odd header and an even clock finger count, not "
                             f"{header_fingers} and {clock_fingers}")
    # the header feeds the clock pfets through one region shared by all of them, and the driver's last finger adds
    # the ENAB pull-down that holds CLKB low in standby, with a tenth header pfet beside it
    header = Stage("head", [Gate("ENAB", "left" if n == 0 else "none", "track") for n in range(header_fingers)], None,
                   ["VDD" if n % 2 == 0 else "VCLKB" for n in range(header_fingers + 1)], "VCLKB")
    clock = [Gate("CLK", "left" if n == 0 else "none", "track") for n in range(clock_fingers)]
    driver = Stage("drv_clkb", clock + [Gate("ENAB", "right", "low")],
                   ["VSS" if n % 2 == 0 else "CLKB" for n in range(clock_fingers + 1)] + ["CLKB"],
                   ["VCLKB" if n % 2 == 0 else "CLKB" for n in range(clock_fingers + 1)] + ["VDD"],
                   "CLKB", source="VCLKB")
    stages = [inverter("inv_clk", "CLK", "CLKI"),
              inverter("inv_en", "EN", "ENB"),
              nand("nand_r", ["ENB", "CLKI"], "RB", level=["track", "low"]),
              nand("nand_s", ["EN", "CLKI"], "SB"),
              nand("nand_q", ["SB", "ENLB"], "ENLQ", level=["track", "low"]),
              nand("nand_qb", ["ENLQ", "RB"], "ENLB", level=["track", "low"]),
              # the latch output ENLQ serves this cell alone. With the ENL line on the latch, ENAB and CLKB waited
              # for the line, and CLKB had not risen 4 ns after EN left standby at ss, 1.14 V.
              inverter("drv_enl", "ENLB", "ENL", fingers=ENABLE_FINGERS),
              nand("nand_men", ["CLK", "ENLQ"], "MENB"),
              inverter("inv_men", "MENB", "MEN", fingers=2),
              nand("nand_hr", ["ENLB", "CLK"], "RHB", level=["track", "low"]),
              nand("nand_hb", ["RHB", "ENH"], "ENHB", level=["track", "low"]),
              nand("nand_h", ["ENHB", "MENB"], "ENH", level=["track", "low"]),
              nor("nor_en", ["ENH", "ENLQ"], "ENAB", level=["track", "low"]),
              header,
              driver]
    return gate_row(layout, name, stages, ["CLK", "EN", "CLKB", "ENL", "MEN", "VDD", "VSS"])


def blocken(layout, lines=2, clock_fingers=4, precharge_fingers=16, name="rom_blocken"):
    """Block enable: SEL is the AND of the block's address lines and ENL.

    The selected block's wordline drivers get BCLK = CLK and SEL, high in the high phase.
    Its precharge gets PCB = not (CLKB and SEL), low in the low phase. A block that is not
    selected keeps BCLK low, so its wordlines stay low, and PCB high, so its precharge is off.
    The precharge clock is buffered by the square root of precharge_fingers and then by all of them,
    so that on sixteen columns PCB rises ahead of BCLK; a wordline that rises under a precharge still
    on draws current through every contacted cell of its row.
    """
    if lines not in (1, 2):
        raise tech.TechError(f"a block enable decodes one or two address lines, not {lines}")
    address = ["BA", "BB"][:lines]
    stages = [nand("nand_sel", address + ["ENL"], "SELB"),
              inverter("inv_sel", "SELB", "SEL"),
              nand("nand_clk", ["SEL", "CLK"], "BCLKB", level=["track", "low"]),
              inverter("drv_clk", "BCLKB", "BCLK", fingers=clock_fingers),
              nand("nand_pre", ["SEL", "CLKB"], "PC"),
              inverter("inv_pre", "PC", "PCX", fingers=round(math.sqrt(precharge_fingers))),
              inverter("drv_pre", "PCX", "PCB", fingers=precharge_fingers)]
    return gate_row(layout, name, stages, address + ["ENL", "CLK", "CLKB", "BCLK", "PCB", "VDD", "VSS"])


def sense(layout, name="rom_sense"):
    """Sense inverter, sense-node precharge and hold, and a master-slave output register.

    SN is held at VDD by one pfet whenever MEN is low: in every low phase, and throughout
    standby, because MEN stays low while the latched enable is low. The master latch
    follows the inverted sense node while MEN is high; the slave passes it on while CLKB
    is high, so Q changes once, after the falling edge. Q equals SN's logic level: a
    discharged bitline reads as 0.
    """
    # the keeper holds a sense node left high by its bitline, which the pass nfet clamps only at VDD - Vt,
    # against the neighbouring sense lines that fall on a 0
    pull_ups = Stage("pre", [Gate("MEN", "left", "low"), Gate("SO", "right", "low", p_length=KEEPER_LENGTH)], None,
                     ["VDD", "SN", "VDD"], "SN")
    stages = [pull_ups,
              inverter("inv_sense", "SN", "SO"),
              nand("nand_s", ["SO", "MEN"], "SM", level=["track", "low"]),
              nand("nand_r", ["SM", "MEN"], "RM", level=["track", "low"]),
              nand("nand_qb", ["RM", "MQ"], "MQB", level=["track", "low"]),
              nand("nand_q", ["MQB", "SM"], "MQ", level=["track", "low"]),
              nand("nand_ss", ["MQ", "CLKB"], "SS", level=["track", "low"]),
              nand("nand_sr", ["SS", "CLKB"], "SR", level=["track", "low"]),
              nand("nand_sqb", ["SR", "SQ"], "SQB", level=["track", "low"]),
              nand("nand_sq", ["SQB", "SS"], "SQ", level=["track", "low"]),
              inverter("inv_q", "SQ", "Q", fingers=2)]
    return gate_row(layout, name, stages, ["SN", "MEN", "CLKB", "Q", "VDD", "VSS"])
