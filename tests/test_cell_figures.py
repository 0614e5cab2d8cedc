"""Each kind of cell bench figure against a hand calculation or a second simulation.

The charge time integrates C dV / I(V) over the swing, with I(V) from a DC sweep of the
driving fingers alone and C from charging the same load with a constant current. Wordline
delay and slew, which depend on the driver's own first stage, come from the hand-written
driver into a lumped capacitor. Leakage is the sum of single off fingers. The bench
figures come from make cell-benches, which must have run first.
"""

import json

import numpy as np
import pytest

from decks import ROOT, delays, run, waveform
from goarom import characterise

RESULTS = ROOT / "build" / "benches" / "cells" / "results.json"
# a hand calculation ignores input slew and the driver's own output capacitance
LOW, HIGH = 0.65, 1.5
# thin gate oxide of the 1.8 V devices, 4.23 nm in the kit's models
COX = 3.9 * 8.854e-12 / 4.23e-9


def figure(bench, corner, name):
    if not RESULTS.is_file():
        pytest.fail(f"no {RESULTS}: run make cell-benches first")
    for result in json.loads(RESULTS.read_text()):
        if result["bench"] == bench and result["corner"] == corner:
            return result["figures"][name]
    pytest.fail(f"{RESULTS} has no {bench} run at {corner}")


def sweep(tmp_path, name, devices, corner="tt_27", vdd=None):
    """Current that devices, gate fully on, drive into a node swept from 0 V to VDD: (volts, amps)."""
    text = f"""current of {name} against its output voltage
.include corner.inc
Vdd vdd 0 {{vdd}}
Vout out 0 0
{devices}
.control
set num_threads=1
dc Vout 0 1.3 0.005
wrdata curve.txt i(Vout)
.endc
.end
"""
    run(tmp_path, name, text, corner, vdd=vdd)
    data = np.loadtxt(tmp_path / name / "curve.txt")
    return data[:, 0], np.abs(data[:, 1])


def charge_capacitance(tmp_path, name, load, nodes, cells, corner="tt_27", vdd=None):
    """Average capacitance of each node charged from 0 V to 90% of VDD by 50 uA, in farads."""
    sources = "\n".join(f"Iin{n} 0 {node} dc 50u" for n, node in enumerate(nodes))
    initial = " ".join(f"v({node})=0" for node in nodes)
    measures = "\n".join(f"meas tran t{n} when v({node})=$&high rise=1\nlet c{n}_ff = 50e-6 * t{n} / high * 1e15\n"
                         f'echo "c{n}_ff = $&c{n}_ff"' for n, node in enumerate(nodes))
    text = f"""capacitance of {' '.join(nodes)}
* cells: {' '.join(cells)}
.include corner.inc
.include netlists.inc
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{sources}
{load}
.ic {initial}
.control
set num_threads=1
tran 1p 20n uic
let high = v(vdd)[0] * 0.9
{measures}
.endc
.end
"""
    figures = run(tmp_path, name, text, corner, cells, vdd)
    return [figures[f"c{n}_ff"] * 1e-15 for n in range(len(nodes))]


def integrate(volts, amps, start, stop, capacitance):
    inside = (volts >= start) & (volts <= stop)
    return np.trapezoid(capacitance / amps[inside], volts[inside])


def row_load(node):
    return "\n".join(f"Xt{n} vdd vdd vdd vdd {node} vss vss vss vss rom_bittile" for n in range(16))


def column_load():
    lines = ["Xpre bl0 bl1 bl2 bl3 vdd vdd rom_precharge"]
    lines += [f"Xt{n} bl0 bl1 bl2 bl3 vss vss vss vss vss rom_bittile" for n in range(16)]
    return "\n".join(lines)


def test_wordline_delay_and_slew_against_second_simulation(tmp_path):
    """The hand-written driver into a lumped capacitor equal to the measured row; both edges of each figure."""
    load = charge_capacitance(tmp_path, "wl", row_load("wl"), ["wl"], ["rom_bittile"])[0]
    text = f"""hand-written wordline driver into a lumped row
.include corner.inc
.include netlists.inc
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vx x 0 {{vdd}}
Vclk clk 0 pulse(0 {{vdd}} 0.2n 30p 30p 2n 4n)
Xdrv x clk wl vdd vss rom_wldrv
Cwl wl 0 {load:.4g}
.control
set num_threads=1
tran 2p 4.4n
let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9
meas tran rise trig v(clk) val=$&half rise=1 targ v(wl) val=$&half rise=1
meas tran fall trig v(clk) val=$&half fall=1 targ v(wl) val=$&half fall=1
meas tran slew_rise trig v(wl) val=$&low rise=1 targ v(wl) val=$&high rise=1
meas tran slew_fall trig v(wl) val=$&high fall=1 targ v(wl) val=$&low fall=1
let delay_rise_ps = rise * 1e12
let delay_fall_ps = fall * 1e12
let slew_rise_ps = slew_rise * 1e12
let slew_fall_ps = slew_fall * 1e12
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "slew_rise_ps = $&slew_rise_ps"
echo "slew_fall_ps = $&slew_fall_ps"
.endc
.end
"""
    deck = tmp_path / "lumped.sp"
    deck.write_text(text)
    point = characterise.corners()["tt_27"]
    second = characterise.run_deck(deck, point, point["vdd"], tmp_path / "lumped", [ROOT / "cells" / "rom_wldrv.spice"])
    for name, value in second.items():
        bench = figure("wldrv", "tt_27", name)
        assert LOW < bench / value < HIGH, f"{name}: bench {bench:.0f} ps, second simulation {value:.0f} ps"


def test_precharge_time_against_hand_calculation(tmp_path):
    vdd = 1.14
    fingers = "\n".join(f"XP{n} out 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35" for n in range(10))
    volts, amps = sweep(tmp_path, "precharge", fingers, "ss_85", vdd)
    cells = ["rom_precharge", "rom_bittile"]
    loads = charge_capacitance(tmp_path, "bitlines", column_load(), ["bl0", "bl1", "bl2", "bl3"], cells, "ss_85", vdd)
    # while on, each finger adds about half its gate capacitance to the bitline
    channel = 10 * 0.5 * COX * 0.42e-6 * 0.35e-6
    hand = integrate(volts, amps, 0, 0.9 * vdd, max(loads) + channel) * 1e12
    bench = figure("precharge", "ss_85", "charge_ps")
    assert LOW < bench / hand < HIGH, f"bench {bench:.0f} ps, hand {hand:.0f} ps"


@pytest.mark.parametrize("corner", ["tt_27", "ff_85"])
def test_precharge_leakage_against_single_fingers(tmp_path, corner):
    text = """one precharge finger off with its drain at 0 V
.include corner.inc
Vdd vdd 0 {vdd}
XP 0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.control
set num_threads=1
op
let finger_na = -i(vdd) * 1e9
echo "finger_na = $&finger_na"
.endc
.end
"""
    hand = 40 * run(tmp_path, "finger", text, corner)["finger_na"]
    bench = figure("leakage", corner, "precharge_na")
    assert LOW < bench / hand < HIGH, f"bench {bench:.3g} nA, hand {hand:.3g} nA"


def test_sense_threshold_against_hand_written_inverter(tmp_path):
    text = """the hand-written sense inverter swept alone
.include corner.inc
Vdd vdd 0 {vdd}
Vin sn 0 0
XN so sn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP so sn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
.control
set num_threads=1
dc Vin 0 1.3 0.001
meas dc trip when v(so)=v(sn)
let vtrip_mv = trip * 1000
echo "vtrip_mv = $&vtrip_mv"
.endc
.end
"""
    second = run(tmp_path, "inverter", text)["vtrip_mv"]
    bench = figure("sense", "tt_27", "vtrip_mv")
    assert abs(bench - second) < 25, f"bench {bench:.0f} mV, hand-written inverter {second:.0f} mV"


def test_clock_to_q_against_second_simulation(tmp_path):
    """A slower clock and a read pattern of its own, timed here from the waveforms."""
    text = """output register timed from waveforms
.include corner.inc
.include netlists.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 2n 40p 40p 3.96n 8n)
Ven en 0 {vdd}
Vrd rd 0 pulse(0 {vdd} 2.3n 40p 40p 3n 16n)
Xc clk en clkb clkp enl men pcs vdd vss rom_ctrl
Xs sn pcs men clkb q vdd vss rom_sense
Xd sn rd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
Csn sn 0 20f
Cq q 0 10f
.control
set num_threads=1
tran 5p 34n
wrdata wave.txt v(clk) v(q)
.endc
.end
"""
    times, (clock, q) = waveform(tmp_path, "register", text, ["rom_ctrl", "rom_sense"])
    # the first falling edge sets Q from an unknown state, so it is left out
    rise = delays(times[times > 8e-9], clock[times > 8e-9], q[times > 8e-9], 0.6, False, True)
    fall = delays(times[times > 8e-9], clock[times > 8e-9], q[times > 8e-9], 0.6, False, False)
    for name, found in (("clk_q_rise_ps", rise), ("clk_q_fall_ps", fall)):
        assert found, f"no {name} edge in the second simulation"
        bench = figure("sense", "tt_27", name)
        assert abs(bench / found[0] - 1) < 0.1, f"{name}: bench {bench:.0f} ps, second simulation {found[0]:.0f} ps"


def test_mux_worst_delay_against_second_simulation(tmp_path):
    """One mux whose select lines step through every code, an input falling in each cycle."""
    def bits(level, values):
        points = " ".join(f"{n * 4}n {{vdd*{v}}} {n * 4 + 3.99}n {{vdd*{v}}}" for n, v in enumerate(values))
        return f"pwl({points})"

    selects = []
    for bit in range(3):
        code = [(m >> bit) & 1 for m in range(8)]
        selects.append(f"Vs{bit} s{bit} 0 {bits(bit, code)}")
        selects.append(f"Vs{bit}b s{bit}b 0 {bits(bit, [1 - c for c in code])}")
    inputs = []
    for m in range(8):
        points = f"0 {{vdd}} {m * 4 + 2}n {{vdd}} {m * 4 + 2.03}n 0 {m * 4 + 3.5}n 0 {m * 4 + 3.53}n {{vdd}}"
        inputs.append(f"Vi{m} in{m} 0 pwl({points})")
    text = f"""column mux stepped through its codes
.include corner.inc
.include netlists.inc
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vpcb pcb 0 pulse(0 {{vdd}} 1n 30p 30p 2.5n 4n)
{chr(10).join(selects)}
{chr(10).join(inputs)}
Xm in0 in1 in2 in3 in4 in5 in6 in7 out s0 s0b s1 s1b s2 s2b pcb vdd vss rom_colmux8
Xs out vdd vdd vss q vdd vss rom_sense
.control
set num_threads=1
tran 2p 32n
wrdata wave.txt {' '.join(f'v(in{m})' for m in range(8))} v(out)
.endc
.end
"""
    times, columns = waveform(tmp_path, "mux", text, ["rom_colmux8", "rom_sense"])
    out = columns[8]
    found = []
    for m in range(8):
        window = (times > m * 4e-9) & (times < (m + 1) * 4e-9)
        found += delays(times[window], columns[m][window], out[window], 0.6, False, False)[:1]
    assert len(found) == 8, f"only {len(found)} of 8 inputs passed the mux"
    for name, second in (("mux_ps", max(found)), ("mux_best_ps", min(found))):
        bench = figure("colmux", "tt_27", name)
        assert abs(bench / second - 1) < 0.1, f"{name}: bench {bench:.0f} ps, second simulation {second:.0f} ps"


def test_block_enable_delay_against_second_simulation(tmp_path):
    """The block enable into the bench's 64 wordline drivers and precharge row, over a clock of its own, timed from waveforms."""
    loads = [f"Xw{n} vss bclk wl{n} vdd vss rom_wldrv" for n in range(64)]
    loads += [f"Xp{n} vdd vdd vdd vdd pcb vdd rom_precharge" for n in range(4)]
    text = f"""block enable over two clock cycles
.include corner.inc
.include netlists.inc
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vclk clk 0 pulse(0 {{vdd}} 4n 40p 40p 4n 10n)
Ven en 0 {{vdd}}
Vba ba 0 {{vdd}}
Vbb bb 0 {{vdd}}
Xc clk en clkb clkp enl men pcs vdd vss rom_ctrl
Xb ba bb enl clk clkp bclk pcb vdd vss rom_blocken
{chr(10).join(loads)}
.control
set num_threads=1
tran 5p 20n
wrdata wave.txt v(clk) v(bclk) v(pcb)
.endc
.end
"""
    times, (clock, bclk, pcb) = waveform(tmp_path, "blocken", text, ["rom_ctrl", "rom_blocken", "rom_wldrv", "rom_precharge"])
    checks = {"bclk_ps": delays(times, clock, bclk, 0.6, True, True),
              "pcb_off_ps": delays(times, clock, pcb, 0.6, True, True),
              "pcb_ps": delays(times, clock, pcb, 0.6, False, False)}
    for name, found in checks.items():
        assert found, f"no {name} edge in the second simulation"
        bench = figure("blocken", "tt_27", name)
        assert abs(bench / found[0] - 1) < 0.1, f"{name}: bench {bench:.0f} ps, second simulation {found[0]:.0f} ps"


def test_select_buffer_delay_against_hand_written_inverters(tmp_path):
    """Two inverters of two fingers written out here, into the bench's eight muxes, over an input of their own."""
    fingers = []
    for n in range(2):
        fingers += [f"XNa{n} sb a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
                    f"XPa{n} sb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35",
                    f"XNb{n} s sb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
                    f"XPb{n} s sb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35"]
    loads = [f"Xm{n} {'vss ' * 8}out{n} s sb vss vdd vss vdd vdd vdd vss rom_colmux8" for n in range(8)]
    text = f"""hand-written select buffer into eight column muxes
.include corner.inc
.include netlists.inc
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Va a 0 pulse(0 {{vdd}} 1n 40p 40p 3n 8n)
{chr(10).join(fingers)}
{chr(10).join(loads)}
.control
set num_threads=1
tran 2p 10n
wrdata wave.txt v(a) v(s) v(sb)
.endc
.end
"""
    times, (a, s, sb) = waveform(tmp_path, "selbuf", text, ["rom_colmux8"])
    checks = {"s_rise_ps": delays(times, a, s, 0.6, True, True),
              "s_fall_ps": delays(times, a, s, 0.6, False, False),
              "sb_rise_ps": delays(times, a, sb, 0.6, False, True),
              "sb_fall_ps": delays(times, a, sb, 0.6, True, False)}
    for name, found in checks.items():
        assert found, f"no {name} edge in the second simulation"
        bench = figure("selbuf", "tt_27", name)
        # the hand-written pair has none of the cell's own wiring or drain area, so it is a little faster
        assert 1 <= bench / found[0] < 1.1, f"{name}: bench {bench:.0f} ps, hand-written pair {found[0]:.0f} ps"


def test_precharge_clock_against_second_simulation(tmp_path):
    """The control clocked without a standby cycle, its edges read from waveforms rather than measures."""
    text = """control cell clocked from the start
.include corner.inc
.include netlists.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 2n 40p 40p 4n 9n)
Ven en 0 {vdd}
Xc clk en clkb clkp enl men pcs vdd vss rom_ctrl
Cclkb clkb 0 60f
Cclkp clkp 0 60f
Cmen men 0 60f
Cpcs pcs 0 70f
.control
set num_threads=1
tran 5p 20n
wrdata wave.txt v(clk) v(men) v(clkp) v(pcs)
.endc
.end
"""
    times, (clock, men, clkp, pcs) = waveform(tmp_path, "ctrl", text, ["rom_ctrl"])
    checks = {"clkp_after_men_ps": delays(times, men, clkp, 0.6, False, True),
              "clkp_rise_ps": delays(times, clock, clkp, 0.6, False, True),
              "pcs_fall_ps": delays(times, clock, pcs, 0.6, False, False)}
    for name, found in checks.items():
        assert found, f"no {name} edge in the second simulation"
        bench = figure("ctrl", "tt_27", name)
        assert bench > 0 and abs(bench / found[0] - 1) < 0.1, f"{name}: bench {bench:.0f} ps, second simulation {found[0]:.0f} ps"
