"""Clock and enable control, block enable and the sense cell with its output register."""

import math

from goarom import tech
from goarom.cells.logic import Gate, Stage, gate_row, inverter, nand, nor

KEEPER_LENGTH = 1000
SENSE_PCS_REACH = 6000
# CLKB drives the slave latches alone
HEADER_FINGERS = 5
CLOCK_FINGERS = 4
# the precharge clock's pull-up is three pfets in series (ENAB, MEN, CLK), and it drives the block enables
PRECHARGE_HEADER_FINGERS = 7
MASTER_FINGERS = 5
PRECHARGE_CLOCK_FINGERS = 6
ENABLE_FINGERS = 4
PRECHARGE_FINGERS = 4


def ctrl(layout, name="rom_ctrl", header_fingers=HEADER_FINGERS, clock_fingers=CLOCK_FINGERS,
         master_fingers=MASTER_FINGERS):
    """EN is latched while CLK is low and held while it is high, so EN may change in the high phase.

    ENL is the latched enable and MEN = CLK and ENL opens the master latches of the sense
    cells. ENH is ENL latched while CLK is high, set by MEN and cleared by a high phase with
    ENL low. CLKB = not CLK and (ENL or ENH) is the inverted clock of the sense cells, so it
    stays low while the macro is idle and still opens the slave latches for the whole low
    phase after a read in which EN fell. The precharge clock CLKP = not CLK and not MEN and
    (ENL or ENH) falls with CLK but rises only once MEN has fallen, so the block precharge
    starts after the master latches have closed, and PCS = not (CLKP or ENAB) gates the
    sense-node and block-multiplexer precharge the same way and holds it on in standby. The
    local CLKI, ungated, clocks the EN latch.
    """
    if header_fingers % 2 == 0 or clock_fingers % 2 or master_fingers % 2 == 0:
        raise tech.TechError(f"the clock drivers take an odd header, an even clock and an odd MEN finger count, not "
                             f"{header_fingers}, {clock_fingers} and {master_fingers}")
    # the header feeds the clock pfets through one region shared by all of them, and the driver's last finger adds
    # the ENAB pull-down that holds CLKB low in standby, with one more header pfet beside it
    header = Stage("head", [Gate("ENAB", "left" if n == 0 else "none", "track") for n in range(header_fingers)], None,
                   ["VDD" if n % 2 == 0 else "VCLKB" for n in range(header_fingers + 1)], "VCLKB")
    clock = [Gate("CLK", "left" if n == 0 else "none", "track") for n in range(clock_fingers)]
    driver = Stage("drv_clkb", clock + [Gate("ENAB", "right", "low")],
                   ["VSS" if n % 2 == 0 else "CLKB" for n in range(clock_fingers + 1)] + ["CLKB"],
                   ["VCLKB" if n % 2 == 0 else "CLKB" for n in range(clock_fingers + 1)] + ["VDD"],
                   "CLKB", source="VCLKB")
    # VCLKM, the inverted MEN fed from the header, is pulled low while MEN is high, so CLKP stays low through the
    # clock pfets until the master latches close; the ENAB pull-down's pfet has both ends on VCLKM
    fingers = PRECHARGE_CLOCK_FINGERS
    precharge_header = Stage("head_p", [Gate("ENAB", "left" if n == 0 else "none", "track")
                                        for n in range(PRECHARGE_HEADER_FINGERS)], None,
                             ["VDD" if n % 2 == 0 else "VCLKP" for n in range(PRECHARGE_HEADER_FINGERS + 1)], "VCLKP")
    master = inverter("inv_clkm", "MEN", "VCLKM", fingers=master_fingers, source="VCLKP")
    precharge_clock = Stage("drv_clkp", [Gate("CLK", "left" if n == 0 else "none", "track") for n in range(fingers)]
                            + [Gate("ENAB", "right", "low")],
                            ["VSS" if n % 2 == 0 else "CLKP" for n in range(fingers + 1)] + ["CLKP"],
                            ["VCLKM" if n % 2 == 0 else "CLKP" for n in range(fingers + 1)] + ["VCLKM"],
                            "CLKP", source="VCLKM")
    stages = [inverter("inv_clk", "CLK", "CLKI"),
              inverter("inv_en", "EN", "ENB"),
              nand("nand_r", ["ENB", "CLKI"], "RB", level=["track", "low"]),
              nand("nand_s", ["EN", "CLKI"], "SB"),
              nand("nand_q", ["SB", "ENLB"], "ENLQ", level=["track", "low"]),
              nand("nand_qb", ["ENLQ", "RB"], "ENLB", level=["track", "low"]),
              # the latch output ENLQ serves this cell alone. With the ENL line on the latch, ENAB and CLKB waited
              # for the line, and CLKB had not risen 4 ns after EN left standby at ss, 1.14 V.
              inverter("drv_enl", "ENLB", "ENL", fingers=ENABLE_FINGERS),
              nand("nand_hr", ["ENLB", "CLK"], "RHB", level=["track", "low"]),
              nand("nand_hb", ["RHB", "ENH"], "ENHB", level=["track", "low"]),
              nand("nand_h", ["ENHB", "MENB"], "ENH", level=["track", "low"]),
              nor("nor_en", ["ENH", "ENLQ"], "ENAB", level=["track", "low"]),
              header,
              driver,
              nand("nand_men", ["CLK", "ENLQ"], "MENB"),
              inverter("inv_men", "MENB", "MEN", fingers=2),
              precharge_header,
              master,
              precharge_clock,
              nor("nor_pcs", ["CLKP", "ENAB"], "PCSX", level=["track", "low"]),
              inverter("inv_pcs", "PCSX", "PCSB"),
              inverter("drv_pcs", "PCSB", "PCS", fingers=PRECHARGE_FINGERS)]
    return gate_row(layout, name, stages, ["CLK", "EN", "CLKB", "CLKP", "ENL", "MEN", "PCS", "VDD", "VSS"])


def blocken(layout, lines=2, clock_fingers=4, precharge_fingers=16, name="rom_blocken"):
    """Block enable: SEL is the AND of the block's address lines and ENL.

    The selected block's wordline drivers get BCLK = CLK and SEL, high in the high phase.
    Its precharge gets PCB = not (CLKP and SEL), low in the low phase once the master latches
    have closed. A block that is not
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
              nand("nand_pre", ["SEL", "CLKP"], "PC"),
              inverter("inv_pre", "PC", "PCX", fingers=round(math.sqrt(precharge_fingers))),
              inverter("drv_pre", "PCX", "PCB", fingers=precharge_fingers)]
    return gate_row(layout, name, stages, address + ["ENL", "CLK", "CLKP", "BCLK", "PCB", "VDD", "VSS"])


def sense(layout, name="rom_sense"):
    """Sense inverter, sense-node precharge and hold, and a master-slave output register.

    SN is held at VDD by one pfet whenever PCS is low: in every low phase once the master
    latch has closed, and throughout standby. The master latch
    follows the inverted sense node while MEN is high; the slave passes it on while CLKB
    is high, so Q changes once, after the falling edge. Q equals SN's logic level: a
    discharged bitline reads as 0.
    """
    # the keeper holds a sense node left high by its bitline, which the pass nfet clamps only at VDD - Vt,
    # against the neighbouring sense lines that fall on a 0
    pull_ups = Stage("pre", [Gate("PCS", "left", "low"), Gate("SO", "right", "low", p_length=KEEPER_LENGTH)], None,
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
    return gate_row(layout, name, stages, ["SN", "PCS", "MEN", "CLKB", "Q", "VDD", "VSS"], tracked={"PCS": SENSE_PCS_REACH})
