import subprocess
import sys
from pathlib import Path

from jacora.netlists import NETLISTS
from jacora.sequence import (SOURCE_EDGE, USER_HOLD, USER_SETUP, array_read, checkerboard, core_read, pattern_accesses, SEQUENCES,
                             pin_waveforms, rise_time, stimulus, checked_cells)

ROOT = Path(__file__).resolve().parent.parent


def test_checkerboard_alternates_by_word_and_bit():
    assert checkerboard(0) == 0xAAAA
    assert checkerboard(1) == 0x5555
    assert checkerboard(0, inverse=True) == 0x5555


def test_pattern_writes_and_reads_every_word_both_ways():
    accesses = pattern_accesses()
    for word in range(16):
        written = {access.data for access in accesses if access.write and access.address == word}
        assert written == {checkerboard(word), checkerboard(word, True)}
        assert sum(1 for access in accesses if not access.write and access.address == word) >= 2
    assert accesses[-1].address == 15 and not accesses[-1].write
    assert accesses[-2].data == checkerboard(15)


def test_pins_are_valid_only_around_the_edge():
    accesses = pattern_accesses()
    waves = pin_waveforms(accesses, window=(2e-9, 0.5e-9))
    address_bit = waves["A0"]
    cycle = 3
    rise = rise_time(cycle)
    assert (rise - 2e-9, 1) in address_bit
    assert (rise + 0.5e-9, 0) in address_bit


def test_start_state_is_the_inverse_of_the_first_write():
    text = stimulus(pattern_accesses()[:1], (USER_SETUP, USER_HOLD), [(0, 0), (0, 1)], "xa")
    assert ".ic v(xa.xcell_0_0.q)={vdd} v(xa.xcell_0_0.nq)=0" in text
    assert ".ic v(xa.xcell_0_1.q)=0 v(xa.xcell_0_1.nq)={vdd}" in text


def test_checked_cells_are_word_15_and_column_15():
    cells = checked_cells()
    assert len(cells) == 31 == len(set(cells))
    assert all(row == 15 or column == 15 for row, column in cells)


def test_committed_netlists_match_their_generator(tmp_path):
    subprocess.run([sys.executable, "-m", "jacora.netlists", str(tmp_path)], check=True, cwd=ROOT)
    for name in NETLISTS:
        generated = (tmp_path / f"{name}.spice").read_text()
        assert generated == (ROOT / "spice" / f"{name}.spice").read_text(), name


def test_array_read_starts_every_cell_from_the_checkerboard():
    text = array_read("xa")
    states = [line for line in text.splitlines() if line.startswith(".ic")]
    assert len(states) == 256
    assert ".ic v(xa.xcell_0_0_q)=0 v(xa.xcell_0_0_nq)={vdd} v(xa.xcell_0_0_qc)=0" in text
    assert ".ic v(xa.xcell_0_1_q)={vdd} v(xa.xcell_0_1_nq)=0" in text
    assert ".ic v(xa.xcell_15_15_q)=0 v(xa.xcell_15_15_nq)={vdd}" in text


def test_array_read_leaves_the_read_lines_to_the_deck():
    text = array_read("xa")
    ties = [line.split()[1] for line in text.splitlines() if line.startswith("xtie_")]
    assert len(ties) == 128 - 3
    assert not {"rwl15", "rbl15", "rblb15"} & set(ties)
    assert "xtie_cdb3 cdb3 vdd 0" in text and "xtie_cd3 cd3 low 0" in text
    instance = text.splitlines()[1].split()
    assert instance[:4] == ["xa", "vdd", "0", "wwl0"] and instance[-1] == "jacora_array"


def test_core_read_starts_every_latch_at_the_inverse_of_its_read():
    text = core_read("xc")
    states = [line for line in text.splitlines() if line.startswith(".ic")]
    assert len(states) == 256 + 16
    assert ".ic v(xc.xarray_xcell_15_15_q)=0 v(xc.xarray_xcell_15_15_nq)={vdd}" in text
    assert ".ic v(xc.xarray_xcell_15_14_q)={vdd}" in text

    # word 15 holds 0x5555, so Q15 reads 0 and starts at 1, Q14 the other way
    assert ".ic v(xc.xsense_15_latch)={vdd} v(xc.xsense_15_latch_b)=0" in text
    assert ".ic v(xc.xsense_14_latch)=0 v(xc.xsense_14_latch_b)={vdd}" in text

def source_edges(text, name):
    """Mid-points (s) of the level changes of one PWL source in a stimulus file."""
    line = next(line for line in text.splitlines() if line.startswith(f"v{name}_source "))
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    points = [(float(words[index].rstrip("n")) * (1e-9 if words[index].endswith("n") else 1),
               words[index + 1]) for index in range(0, len(words), 2)]
    return [(start + stop) / 2 for (start, before), (stop, after) in zip(points, points[1:])
            if before != after]


def test_user_pins_change_exactly_at_the_controller_setup_and_hold():
    # the controller's own figures, so that a change to the module's constants is caught
    setup, hold = 1.5e-9, 0.5e-9
    accesses = pattern_accesses()
    text = SEQUENCES["pattern"]()
    clock = [rise_time(cycle) + SOURCE_EDGE / 2 for cycle in range(len(accesses))]
    pins = ["en", "we"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(16)]
    for pin in pins:
        edges = source_edges(text, pin)
        for rise in clock:
            assert any(abs(edge - (rise + hold)) < 1e-13 for edge in edges), (pin, rise)
            assert any(abs(edge - (rise - setup)) < 1e-13 for edge in edges), (pin, rise)
            assert not any(rise - setup + 1e-13 < edge < rise + hold - 1e-13 for edge in edges), \
                (pin, rise)
