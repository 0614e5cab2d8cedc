"""The vmin bench: its decks against the read decks, the control script, and its bisection run on a stand-in macro."""

import re
import shutil
import subprocess

import pytest

from goarom.rom import netlist, pattern, read

VDD = 1.2
STEP_V = (VDD - read.FLOOR_V) / 2 ** read.STEPS


@pytest.fixture(scope="module")
def macro():
    return netlist.load(read.GEOMETRY)


def circuit(text):
    """The lines from the supply source to the end of the stimulus."""
    lines = text.splitlines()
    return lines[lines.index("Vdd vdd 0 {vdd}"):lines.index(".options klu") + 1]


def control(text):
    lines = text.splitlines()
    return lines[lines.index(".control") + 1:lines.index(".endc")]


# decks

@pytest.mark.parametrize("form", read.FORMS)
def test_the_stimulus_and_order_are_those_of_the_read_deck(form):
    vmin, reads = read.deck_path(form, bench="vmin"), read.deck_path(form)
    assert circuit(vmin.read_text()) == circuit(reads.read_text())
    assert pattern.periods(vmin) == pattern.periods(reads)


@pytest.mark.parametrize("form", read.FORMS)
def test_every_stimulus_level_follows_the_supply(form):
    for line in circuit(read.deck_path(form, bench="vmin").read_text()):
        if line.startswith("Xdut") or line.startswith(".") or line.startswith("Vss"):
            continue
        points = re.search(r"(?:pwl|pulse)?\(?([^()]*)\)?$", line.split(" ", 3)[3]).group(1).split()
        levels = points[1::2] if "pwl" in line else points[:2] if "pulse" in line else points
        assert set(levels) <= {"0", "{vdd}"}, line


@pytest.mark.parametrize("form", read.FORMS)
def test_the_strobes_and_levels_are_those_of_the_read_post(macro, form):
    text = read.deck_path(form, bench="vmin").read_text()
    _, period, addresses, _ = pattern.periods(read.deck_path(form))
    lines = control(text)
    strobes = next(line for line in lines if line.startswith("compose strobes values ")).split()[3:]
    assert [float(value.rstrip("n")) * 1e-9 for value in strobes] == pytest.approx(
        [(n + 2) * period - pattern.EARLY_PS * 1e-12 for n in range(len(addresses))], abs=1e-15)
    for pin in range(macro.bits):
        want = next(line for line in lines if line.startswith(f"compose want{pin} values ")).split()[3:]
        assert want == [macro.contents.words[address][macro.bits - 1 - pin] for address in addresses]


@pytest.mark.parametrize("form", read.FORMS)
def test_one_transient_in_a_loop_of_a_fixed_step_count(form):
    text = read.deck_path(form, bench="vmin").read_text()
    lines = [line.strip() for line in control(text)]
    reads = [line.strip() for line in control(read.deck_path(form).read_text())]
    assert [line for line in lines if line.startswith("tran ")] == [line for line in reads if line.startswith("tran ")]
    assert lines.count(f"while step le {read.STEPS}") == 1
    assert "let supply = top" in lines and "let high = top" in lines and f"let low = {read.FLOOR_V:g}" in lines
    assert "let top = @vdd[dc]" in lines


def test_the_bisection_moves_the_high_end_on_a_pass_and_the_low_end_on_a_fail():
    lines = [line.strip() for line in control(read.deck_path("short", bench="vmin").read_text())]
    start = lines.index("if wrong eq 0")
    assert lines[start:start + 5] == ["if wrong eq 0", "let high = supply", "else", "let low = supply", "end"]
    assert lines[lines.index("let supply = (low + high) / 2") + 1:][:2] == ["alterparam vdd = $&supply", "reset"]


def test_volts_is_printed_only_after_a_pass_at_the_supply_of_the_corner():
    lines = [line.strip() for line in control(read.deck_path("short", bench="vmin").read_text())]
    volts = [n for n, line in enumerate(lines) if "volts =" in line]
    assert volts == [len(lines) - 2]
    assert lines[-3] == "if failed eq 0"
    assert lines.count("let failed = 1") == 1
    first = lines.index("if step eq 0")
    assert lines[first + 1:first + 5] == ["if wrong gt 0", lines[first + 2], "let failed = 1", "break"]


# the control script on a stand-in macro

def stand_in(geometry, deck, threshold, wrong_pin=3):
    """A subcircuit under the macro's name whose Q plays back the words of the deck's order, scaled by the supply.

    Each read stands at Q from 1 ns after the falling edge that ends it; below threshold volts, output wrong_pin is
    inverted while the woken word, the last of the order, stands at Q.
    """
    _, period, addresses, _ = pattern.periods(deck)
    period *= 1e9
    bits = geometry.bits
    ports = ["clk", "en"] + [f"a{n}" for n in range(geometry.address_bits)] + [f"q{n}" for n in range(bits)]
    lines = [f".subckt {geometry.name} {' '.join(ports)} vdd vss"]
    for pin in range(bits):
        points, level = ["0 0"], 0
        for n, address in enumerate(addresses):
            value = int(geometry.contents.words[address][bits - 1 - pin])
            if value != level:
                start = (n + 1) * period + 1
                points += [f"{start:g}n {level}", f"{start + 0.05:g}n {value}"]
                level = value
        lines.append(f"Vw{pin} w{pin} 0 pwl({' '.join(points)})")
    start, end = len(addresses) * period + 1, (len(addresses) + 1) * period + 1
    lines.append(f"Vk k 0 pwl(0 0 {start:g}n 0 {start + 0.05:g}n 1 {end:g}n 1 {end + 0.05:g}n 0)")
    for pin in range(bits):
        wrong = f"(v(vdd, vss) < {threshold:g} && v(k) > 0.5) ? 1 - v(w{pin}) : " if pin == wrong_pin else ""
        lines.append(f"Bq{pin} q{pin} vss v = v(vdd, vss) * ({wrong}v(w{pin}))")
    return "\n".join([*lines, ".ends", ""])


def run(folder, geometry, threshold, edit=None):
    """The committed short vmin deck on the stand-in, as signoff sets the supply; the echoed supplies and volts."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = read.deck_path("short", bench="vmin")
    text = deck.read_text()
    if edit:
        text = edit(text)
    title, rest = text.split("\n", 1)
    (folder / "stand_in.spice").write_text(stand_in(geometry, deck, threshold))
    (folder / "vmin.sp").write_text(f"{title}\n.param vdd={VDD}\n.include stand_in.spice\n{rest}"
                                    .replace("\n.end\n", f"\n.param vdd={VDD}\n.end\n"))
    done = subprocess.run(["ngspice", "-b", "vmin.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"\berror\b|warning", log, re.I), log
    supplies = [float(value) for value in re.findall(r"^vmin: \d+ of \d+ strobes wrong at (\S+) V$", log, re.M)]
    volts = [float(value) for value in re.findall(r"^volts = (\S+)$", log, re.M)]
    return supplies, volts, log


def test_volts_lands_within_one_step_above_a_known_failing_supply(macro, tmp_path):
    supplies, volts, _ = run(tmp_path, macro, 0.83)
    assert supplies == pytest.approx([1.2, 0.9, 0.75, 0.825, 0.8625, 0.84375, 0.834375])
    assert len(volts) == 1
    assert 0.83 <= volts[0] < 0.83 + STEP_V


def test_a_known_failing_supply_just_above_a_step_moves_the_result(macro, tmp_path):
    """0.8438 V fails where 0.83 V passed, so the bisection ends one step higher."""
    _, volts, _ = run(tmp_path, macro, 0.844)
    assert len(volts) == 1
    assert 0.844 <= volts[0] < 0.844 + STEP_V


def test_a_stand_in_that_never_fails_ends_one_step_above_the_floor(macro, tmp_path):
    supplies, volts, _ = run(tmp_path, macro, 0.0)
    assert supplies[-1] == pytest.approx(read.FLOOR_V + STEP_V)
    assert volts == pytest.approx([read.FLOOR_V + STEP_V])


def test_a_wrong_word_at_the_supply_of_the_corner_prints_no_volts(macro, tmp_path):
    supplies, volts, log = run(tmp_path, macro, 1.3)
    assert supplies == [VDD]
    assert volts == []
    assert "vmin: no volts, because the run at the supply of the corner read wrong" in log


def test_a_run_that_stops_before_the_woken_strobe_prints_no_volts(macro, tmp_path):
    def shorter(text):
        stop = re.search(r"^  tran (\S+) (\S+)n$", text, re.M)
        _, period, _ = pattern.header(read.deck_path("short", bench="vmin"))
        return text.replace(stop.group(0), f"  tran {stop.group(1)} {float(stop.group(2)) - period * 1e9:g}n")

    supplies, volts, log = run(tmp_path, macro, 0.0, shorter)
    assert supplies == [VDD]
    assert volts == []
    assert re.search(r"^vmin: 1 of 9 strobes wrong at 1.2 V$", log, re.M)
