"""Decks run at one corner on the extracted netlists, and edges timed from their waveforms."""

from pathlib import Path

import numpy as np

from goarom import characterise

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"


def run(tmp_path, name, text, corner="tt_27", cells=(), vdd=None):
    deck = tmp_path / f"{name}.sp"
    deck.write_text(text)
    point = characterise.corners()[corner]
    netlists = [EXTRACTED / f"{cell}.spice" for cell in cells]
    return characterise.run_deck(deck, point, vdd or point["vdd"], tmp_path / name, netlists)


def waveform(tmp_path, name, text, cells, corner="tt_27"):
    """Runs a deck that writes wave.txt and returns its columns: time, then each vector written."""
    run(tmp_path, name, text, corner, cells)
    data = np.loadtxt(tmp_path / name / "wave.txt")
    return data[:, 0], [data[:, 2 * n + 1] for n in range(data.shape[1] // 2)]


def crossings(times, values, level, rising):
    """Times at which values cross level in the given sense, linearly interpolated."""
    above = values > level
    found = []
    for n in np.nonzero(above[1:] != above[:-1])[0]:
        if above[n + 1] == rising:
            t0, t1, v0, v1 = times[n], times[n + 1], values[n], values[n + 1]
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def delays(times, trigger, target, level, trigger_rising, target_rising):
    """From each trigger crossing to a target crossing that follows it before the next trigger, in ps."""
    targets = crossings(times, target, level, target_rising)
    starts = crossings(times, trigger, level, trigger_rising)
    found = []
    for start, stop in zip(starts, starts[1:] + [times[-1]]):
        within = [t for t in targets if start < t < stop]
        if within:
            found.append((within[0] - start) * 1e12)
    return found
