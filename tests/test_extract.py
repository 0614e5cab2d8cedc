import subprocess

import pytest

from goarom.build import BUILDERS
from goarom.checks import extract
from goarom.primitives.draw import new_layout

MAGIC = """* NGSPICE file created from rom_selbuf_flat.ext - technology: sky130A

X0 SB A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 S SB VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=0.48 l=0.35
.end
"""


@pytest.fixture
def selbuf(tmp_path):
    layout = new_layout()
    drawn = BUILDERS["rom_selbuf"](layout)
    path = tmp_path / "rom_selbuf.gds"
    layout.write(str(path))
    return path, drawn


def test_ports_come_in_the_order_given():
    text = extract.subcircuit(MAGIC, "cell", ["S", "A", "SB", "VDD", "VSS"])
    assert text.splitlines()[0] == ".subckt cell S A SB VDD VSS"
    assert text.splitlines()[-1] == ".ends cell"
    assert len([line for line in text.splitlines() if line.startswith("XE")]) == 2


def test_port_without_a_net_fails():
    with pytest.raises(extract.ExtractError, match="no labelled net Q"):
        extract.subcircuit(MAGIC, "cell", ["A", "Q"])


def test_garbled_netlist_fails():
    with pytest.raises(extract.ExtractError, match="unexpected line"):
        extract.subcircuit(MAGIC.replace("X1 ", "R1 "), "cell", ["A"])
    with pytest.raises(extract.ExtractError, match="devices of one cell"):
        extract.subcircuit("* nothing\n.end\n", "cell", ["A"])


def test_layout_extracts_with_its_own_labels(selbuf, tmp_path):
    path, _ = selbuf
    text = extract.extract(path, "rom_selbuf", ["A", "S", "SB", "VDD", "VSS"], tmp_path / "work")
    assert text.startswith(".subckt rom_selbuf A S SB VDD VSS")
    assert text.count("nfet_01v8_lvt") == 4 and text.count("pfet_01v8_lvt") == 4


def test_missing_layout_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="no layout"):
        extract.extract(tmp_path / "none.gds", "rom_selbuf", ["A"], tmp_path / "work")


def test_missing_magic_fails(selbuf, tmp_path, monkeypatch):
    path, _ = selbuf

    def absent(*args, **kwargs):
        raise FileNotFoundError("magic")

    monkeypatch.setattr(subprocess, "run", absent)
    with pytest.raises(extract.ExtractError, match="magic is not installed"):
        extract.extract(path, "rom_selbuf", ["A"], tmp_path / "work")


def test_missing_kit_fails(selbuf, tmp_path, monkeypatch):
    path, _ = selbuf
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(extract.ExtractError, match="PDK_ROOT"):
        extract.extract(path, "rom_selbuf", ["A"], tmp_path / "work")


def test_decoder_check_without_a_layout_fails(tmp_path, capsys):
    from goarom.checks import decoder
    from goarom.rom import netlist

    geometry = netlist.ROOT / "rom" / "rom256x8.toml"
    assert decoder.main([str(geometry), "--layout", str(tmp_path), "--work", str(tmp_path / "work")]) == 1
    assert "no layout" in capsys.readouterr().out
