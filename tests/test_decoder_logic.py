"""Logic of the extracted decode cells: the wordline is active high and follows the decoded AND."""

import numpy as np

from decks import run

STEP = 2e-9


def simulate(tmp_path, name, body, probes, cells):
    text = f"""{name}
.include corner.inc
.include netlists.inc
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{body}
.control
set num_threads=1
tran 10p {STEP * 16}
wrdata levels.txt {' '.join(f'v({probe})' for probe in probes)}
.endc
.end
"""
    run(tmp_path, name, text, cells=cells)
    data = np.loadtxt(tmp_path / name / "levels.txt")
    times = data[:, 0]
    # sample each probe at the end of every step
    ends = [np.searchsorted(times, (n + 0.9) * STEP) for n in range(16)]
    return {probe: data[ends, 2 * k + 1] > 0.6 for k, probe in enumerate(probes)}


def bit_source(name, bits):
    """A piecewise-linear source holding bits[n] during step n."""
    points = []
    for n, bit in enumerate(bits):
        level = "{vdd}" if bit else "0"
        points.append(f"{n * STEP + 50e-12:.3g} {level} {(n + 1) * STEP:.3g} {level}")
    return f"V{name} {name} 0 pwl(0 0 {' '.join(points)})"


def test_wordline_is_the_and_of_the_row_lines_and_the_clock(tmp_path):
    steps = range(16)
    a, b, c, clk = ([(n >> k) & 1 for n in steps] for k in range(4))
    body = "\n".join([bit_source("a", a), bit_source("b", b), bit_source("c", c), bit_source("clk", clk),
                      "Xdec a b c x vdd vss rom_rowdec", "Xdrv x clk wl vdd vss rom_wldrv"])
    levels = simulate(tmp_path, "wordline", body, ["x", "wl"], ["rom_rowdec", "rom_wldrv"])
    for n in steps:
        assert levels["x"][n] == bool(a[n] and b[n] and c[n]), f"step {n}"
        assert levels["wl"][n] == bool(a[n] and b[n] and c[n] and clk[n]), f"step {n}"


def test_predecoder_raises_the_line_of_the_word(tmp_path):
    words = [n % 4 for n in range(16)]
    body = "\n".join([bit_source("a0", [w & 1 for w in words]), bit_source("a1", [w >> 1 for w in words]),
                      "Xpre a0 a1 p0 p1 p2 p3 vdd vss rom_predec"])
    levels = simulate(tmp_path, "predecode", body, ["p0", "p1", "p2", "p3"], ["rom_predec"])
    for n, word in enumerate(words):
        assert [levels[f"p{k}"][n] for k in range(4)] == [k == word for k in range(4)], f"step {n}"


def test_block_enable_truth_table(tmp_path):
    """SEL is BA and BB and ENL; BCLK = CLK and SEL, and PCB is low only while CLK is low and SEL high."""
    steps = range(16)
    ba, bb, enl, clk = ([(n >> k) & 1 for n in steps] for k in range(4))
    body = "\n".join([bit_source("ba", ba), bit_source("bb", bb), bit_source("enl", enl), bit_source("clk", clk),
                      "Xi clk clkb vdd vss inverter", "Xb ba bb enl clk clkb bclk pcb vdd vss rom_blocken",
                      ".subckt inverter a y vdd vss",
                      "XN y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
                      "XP y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35",
                      ".ends inverter"])
    levels = simulate(tmp_path, "blocken", body, ["bclk", "pcb"], ["rom_blocken"])
    for n in steps:
        selected = bool(ba[n] and bb[n] and enl[n])
        assert levels["bclk"][n] == (selected and bool(clk[n])), f"step {n}"
        assert levels["pcb"][n] == (not (selected and not clk[n])), f"step {n}"


def test_column_mux_passes_only_the_addressed_input(tmp_path):
    """Each code twice: once with the addressed input low and the rest high, once the reverse."""
    lines = ["Vpcb pcb 0 pulse(0 {vdd} 0.3n 30p 30p 1.6n 2n)"]
    cases = [(code, low) for code in range(4) for low in (True, False)]
    for bit in range(2):
        lines.append(bit_source(f"s{bit}", [(code >> bit) & 1 for code, _ in cases] * 2))
        lines.append(bit_source(f"s{bit}b", [1 - ((code >> bit) & 1) for code, _ in cases] * 2))
    for m in range(4):
        # inputs change only while the tree is precharged
        lines.append(bit_source(f"in{m}", [int((m == code) != low) for code, low in cases] * 2))
    lines.append("Xm in0 in1 in2 in3 out s0 s0b s1 s1b pcb vdd vss rom_colmux")
    levels = simulate(tmp_path, "mux", "\n".join(lines), ["out"], ["rom_colmux"])
    for n, (code, low) in enumerate(cases * 2):
        assert levels["out"][n] == (not low), f"step {n}: code {code}"


def test_two_input_rowdec_truth_table(tmp_path):
    steps = range(16)
    a, b = ([(n >> k) & 1 for n in steps] for k in range(2))
    body = "\n".join([bit_source("a", a), bit_source("b", b), "Xdec a b x vdd vss rom_rowdec2"])
    levels = simulate(tmp_path, "rowdec2", body, ["x"], ["rom_rowdec2"])
    for n in steps:
        assert levels["x"][n] == bool(a[n] and b[n]), f"step {n}"


def test_select_buffer_follows_its_input(tmp_path):
    bits = [(n >> 1) & 1 for n in range(16)]
    body = "\n".join([bit_source("a", bits), "Xbuf a s sb vdd vss rom_selbuf"])
    levels = simulate(tmp_path, "selbuf", body, ["s", "sb"], ["rom_selbuf"])
    for n, bit in enumerate(bits):
        assert levels["s"][n] == bool(bit) and levels["sb"][n] == (not bit), f"step {n}"


def test_two_input_column_mux_passes_only_the_addressed_input(tmp_path):
    """Each code four times, alternately with the addressed input low and the other high, and the reverse."""
    lines = ["Vpcb pcb 0 pulse(0 {vdd} 0.3n 30p 30p 1.6n 2n)"]
    cases = [(code, low) for code in range(2) for low in (True, False)] * 4
    lines.append(bit_source("s0", [code for code, _ in cases]))
    lines.append(bit_source("s0b", [1 - code for code, _ in cases]))
    for m in range(2):
        lines.append(bit_source(f"in{m}", [int((m == code) != low) for code, low in cases]))
    lines.append("Xm in0 in1 out s0 s0b pcb vdd vss rom_colmux2")
    levels = simulate(tmp_path, "mux2", "\n".join(lines), ["out"], ["rom_colmux2"])
    for n, (code, low) in enumerate(cases):
        assert levels["out"][n] == (not low), f"step {n}: code {code}"
