import subprocess
import sys
from pathlib import Path

import pytest

from jacora import loadcell

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def build(netlist, output):
    return subprocess.run([sys.executable, "-m", "jacora.loadcell", str(netlist), str(output)], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def capacitors(text):
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 5 and words[3] == "cparasitic":
            found[words[1]] = float(words[4].split("=")[1])
    return found


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    output = tmp_path_factory.mktemp("loadcell") / "load.spice"
    done = build(CASES / "loadcell_known.spice", output)
    assert done.returncode == 0, done.stdout
    return output.read_text()


def test_known_capacitor_is_measured(known):
    assert capacitors(known)["WWL"] == pytest.approx(10e-15, rel=0.05)


def test_unloaded_port_gets_no_capacitor(known):
    assert "WBL" not in capacitors(known)
    assert "CD" not in capacitors(known)


def test_read_stack_pulls_rblb_with_its_gate_high(known):
    lines = [line.split() for line in known.split("\n") if line.startswith("x") and "sg13_lv_nmos" in line]
    assert len(lines) == 2
    access, data = lines
    assert access[1:5] == ["RBLB", "RWL", "stack", "VSS"]
    assert data[1:5] == ["stack", "VDD", "VSS", "VSS"]
    assert "w=0.5u" in data and "l=0.13u" in data


def test_ports_keep_the_bitcell_order(known):
    assert known.split("\n")[0].split() == [".subckt", "jacora_bitcell_load", *loadcell.PORTS]


def test_missing_subckt_fails(tmp_path):
    done = build(CASES / "loadcell_nocell.spice", tmp_path / "load.spice")
    assert done.returncode != 0
    assert "no .subckt jacora_bitcell" in done.stdout
    assert not (tmp_path / "load.spice").exists()


def test_missing_netlist_fails(tmp_path):
    done = build(tmp_path / "absent.spice", tmp_path / "load.spice")
    assert done.returncode != 0
    assert not (tmp_path / "load.spice").exists()


def test_cell_without_ends_fails():
    text = (CASES / "loadcell_known.spice").read_text().replace(".ends", "")
    with pytest.raises(loadcell.LoadCellError, match="no .ends"):
        loadcell.cell_body(text)


def test_swapped_ports_fail(tmp_path):
    text = (CASES / "loadcell_known.spice").read_text().replace("RBL RBLB VDD", "RBLB RBL VDD", 1)
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(text)
    with pytest.raises(loadcell.LoadCellError, match="has ports"):
        loadcell.port_capacitance(netlist, tmp_path / "run")


def test_cell_without_read_stack_fails():
    text = (CASES / "loadcell_known.spice").read_text().replace("XRA1 RBLB", "XRA1 RBL")
    _, devices = loadcell.cell_body(text)
    with pytest.raises(loadcell.LoadCellError, match="from RBLB"):
        loadcell.read_stack(devices)
