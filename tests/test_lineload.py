import json
import subprocess
import sys
from pathlib import Path

import pytest

from jacora import lineload, loadcell, spice

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
SAE = next(line for line in lineload.LINES if line.pin == "SAE")


def devices(text, cell="jacora_sense_amp"):
    return loadcell.cell_body(text, cell)


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lineload")
    (folder / "jacora_sense_amp.spice").write_text((CASES / "lineload_known.spice").read_text())
    (result,) = lineload.line_loads(folder, folder / "run", lines=(SAE,))
    return result


def rest(text):
    words = next(line.split() for line in text.split("\n") if line.startswith("xrest"))
    return float(words[4].split("*")[1].rstrip("}"))


def test_known_wire_is_the_rest(known):
    _, text, leaf, gates = known
    assert rest(text) == pytest.approx(10e-15, rel=0.02)
    assert leaf - gates == pytest.approx(10e-15, rel=0.02)


def test_devices_on_the_line_become_capacitors_on_their_bulk(known):
    _, text, _, _ = known
    lines = [line.split() for line in text.split("\n") if line.startswith("xg")]
    assert [words[1:5] for words in lines] == [["VSS", "SAE", "VSS", "VSS"], ["VDD", "SAE", "VDD", "VDD"]]
    assert "w={copies*1.2e-06}" in lines[0] and "ng={copies*1}" in lines[0] and "l=0.5u" in lines[0]
    # source and drain are one net, so the extraction's areas are dropped
    assert not any(word.startswith(("ad=", "as=")) for word in lines[1])
    assert text.split("\n")[0] == ".subckt jacora_sae_load SAE VDD VSS copies=1"


def test_copies_are_wider_devices_in_parallel(tmp_path):
    """Fifteen copies load the line fifteen times one copy, at both levels of the line."""
    (_, body, _, _), = lineload.line_loads(_known_folder(tmp_path), tmp_path / "run", lines=(SAE,))
    header = spice.header_path(tmp_path)
    lines = ["* copies", f'.include "{header}"', body]
    for level in ("0", "{vdd}"):
        tag = "low" if level == "0" else "high"
        for copies in (1, 15):
            lines += [f"x{tag}{copies} {tag}{copies} vdd 0 jacora_sae_load copies={copies}",
                      f"v{tag}{copies} {tag}{copies} 0 dc {level} ac 1"]
    lines += ["vdd vdd 0 {vdd}", ".control", "set num_threads=1", "op", "ac lin 1 10e6 10e6"]
    names = [f"{tag}{copies}" for tag in ("low", "high") for copies in (1, 15)]
    lines += [f"let c_{name} = -imag(i(v{name})) / (2 * pi * 10e6)" for name in names]
    lines += ["print " + " ".join(f"c_{name}" for name in names), ".endc", ".end", ""]
    log = spice.run("\n".join(lines), tmp_path / "copies", "copies")
    value = {name: loadcell.printed(log, f"c_{name}") for name in names}
    for tag in ("low", "high"):
        assert value[f"{tag}15"] == pytest.approx(15 * value[f"{tag}1"], rel=0.01)
    # the tail's channel forms once SAE is high
    assert value["high1"] > value["low1"]


def _known_folder(tmp_path):
    folder = tmp_path / "leaves"
    folder.mkdir()
    (folder / "jacora_sense_amp.spice").write_text((CASES / "lineload_known.spice").read_text())
    return folder


def test_no_device_on_the_line_fails():
    _, body = devices((CASES / "lineload_known.spice").read_text().replace(" SAE V", " RBLB V"))
    with pytest.raises(lineload.LineLoadError, match="no device has its gate on SAE"):
        lineload.gated(body, "SAE")


def test_bulk_off_the_rails_fails():
    _, body = devices((CASES / "lineload_known.spice").read_text().replace("VSS VSS sg13_lv_nmos w=1.2u",
                                                                          "VSS tub sg13_lv_nmos w=1.2u"))
    with pytest.raises(lineload.LineLoadError, match="bulk on tub"):
        lineload.gated(body, "SAE")


def test_device_without_width_fails():
    _, body = devices((CASES / "lineload_known.spice").read_text().replace("w=1.2u ", ""))
    with pytest.raises(lineload.LineLoadError, match="no w"):
        lineload.stub(SAE, lineload.gated(body, "SAE"))


def test_changed_ports_fail(tmp_path):
    folder = tmp_path / "leaves"
    folder.mkdir()
    text = (CASES / "lineload_known.spice").read_text().replace("Q VDD VSS\n", "Q QB VDD VSS\n", 1)
    (folder / "jacora_sense_amp.spice").write_text(text)
    with pytest.raises(lineload.LineLoadError, match="has ports"):
        lineload.line_loads(folder, tmp_path / "run", lines=(SAE,))


@pytest.mark.parametrize("text, value", [("1.2u", 1.2e-6), ("0.5e-6", 5e-7), ("2meg", 2e6), ("10f", 1e-14),
                                         ("3", 3.0)])
def test_numbers(text, value):
    assert lineload.number(text) == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(lineload.LineLoadError):
        lineload.number("wide")


# Q
KIT = """.subckt sg13g2_nor2_1 Y A B VDD VSS
.ends
.subckt sg13g2_and2_1 X A B VDD VSS
.ends
"""


def controller(fanout):
    """A controller whose mem_q bits 0 and 1 drive the given cells and pins."""
    cells = {}
    for index, (bit, kind, pin) in enumerate(fanout):
        other = "B" if pin == "A" else "A"
        output = "X" if kind == "sg13g2_and2_1" else "Y"
        cells[f"c{index}"] = {"type": kind, "port_directions": {"A": "input", "B": "input", output: "output"},
                              "connections": {pin: [bit], other: [90 + index], output: [80 + index]}}
    return {"modules": {"jacora_bist": {"ports": {"mem_q": {"direction": "input", "bits": [10, 11]}},
                                        "cells": cells},
                        "sg13g2_inv_1": {"ports": {}, "cells": {}}}}


def test_q_load_takes_the_most_loaded_bit(tmp_path):
    path = tmp_path / "bist.json"
    path.write_text(json.dumps(controller([(10, "sg13g2_nor2_1", "A"), (11, "sg13g2_nor2_1", "B"),
                                           (11, "sg13g2_and2_1", "A")])))
    bit, text, inputs = lineload.q_load(path, KIT)
    assert (bit, inputs) == (1, 2)
    lines = [line.split() for line in text.split("\n") if line.startswith("xin")]
    assert lines[0] == ["xin0", "out0_y", "VSS", "Q", "VDD", "VSS", "sg13g2_nor2_1"]
    assert lines[1] == ["xin1", "out1_x", "Q", "VSS", "VDD", "VSS", "sg13g2_and2_1"]


def test_q_load_of_equal_bits_takes_the_highest(tmp_path):
    path = tmp_path / "bist.json"
    path.write_text(json.dumps(controller([(10, "sg13g2_nor2_1", "A"), (11, "sg13g2_nor2_1", "B")])))
    assert lineload.q_load(path, KIT)[0] == 1


def test_q_load_of_a_cell_outside_the_kit_fails(tmp_path):
    path = tmp_path / "bist.json"
    path.write_text(json.dumps(controller([(10, "sg13g2_xor2_1", "A")])))
    with pytest.raises(lineload.LineLoadError, match="not a cell of the kit"):
        lineload.q_load(path, KIT)


def test_controller_without_q_fails(tmp_path):
    path = tmp_path / "bist.json"
    data = controller([(10, "sg13g2_nor2_1", "A")])
    data["modules"]["jacora_bist"]["ports"] = {}
    path.write_text(json.dumps(data))
    with pytest.raises(lineload.LineLoadError, match="no input port mem_q"):
        lineload.q_load(path, KIT)


# COMMAND
def build(*arguments):
    return subprocess.run([sys.executable, "-m", "jacora.lineload", *map(str, arguments)], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def test_usage():
    assert build().returncode == 2


def test_missing_leaf_fails_and_writes_nothing(tmp_path):
    done = build(tmp_path, tmp_path / "bist.json", tmp_path / "loads.spice")
    assert done.returncode == 1
    assert "jacora_sense_amp.spice is missing" in done.stdout
    assert not (tmp_path / "loads.spice").exists()


def test_multiplier_is_folded_into_width_and_fingers():
    words = lineload.device_line(0, "SAE", "sg13_lv_nmos", "VSS", {"w": "2u", "l": "0.5u", "ng": "2", "m": "3"}).split()
    assert "w={copies*6e-06}" in words and "ng={copies*6}" in words
    assert not any(word.startswith("m=") for word in words)
