"""Logic of the extracted decode cells: the wordline is active high and follows the decoded AND."""

from pathlib import Path

import numpy as np
import pytest

from goarom import characterise

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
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
    deck = tmp_path / f"{name}.sp"
    deck.write_text(text)
    point = characterise.corners()["tt_27"]
    for cell in cells:
        if not (EXTRACTED / f"{cell}.spice").is_file():
            pytest.fail(f"no extracted {cell}: run make cell-benches first")
    characterise.run_deck(deck, point, point["vdd"], tmp_path / name, [EXTRACTED / f"{cell}.spice" for cell in cells])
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
