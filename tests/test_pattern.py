import numpy as np
import pytest

from jacora.pattern import ARRAY, LOAD_CELL_BIT, PatternError, analyse, is_checked
from jacora.sequence import (BITS, PERIOD, cell_path, checked_cells, pattern_accesses,
                             rise_time)

VDD = 1.2
STEP = 0.05e-9


def ideal_run(accesses, delays=None, end=None):
    """Waveforms of a macro that reads every word right, Q moving delays[bit] after CLK."""
    delays = delays or {}
    end = end or rise_time(len(accesses))
    times = np.arange(0, end + STEP / 2, STEP)
    clock = np.zeros_like(times)
    for cycle in range(len(accesses)):
        clock[(times >= rise_time(cycle)) & (times < rise_time(cycle) + PERIOD / 2)] = VDD
    vectors = {"time": times, "v(clk)": clock}

    outputs = {bit: np.zeros_like(times) for bit in range(BITS)}
    cells = {cell: np.zeros_like(times) for cell in checked_cells()}
    memory = {}
    for cycle, access in enumerate(accesses):
        rise = rise_time(cycle)
        if not access.enable:
            continue
        if access.write:
            memory[access.address] = access.data
            for row, column in cells:
                if row == access.address:
                    cells[(row, column)][times >= rise + 3e-9] = (access.data >> column) & 1
            continue
        for bit in range(BITS):
            real = is_checked(access.address, bit)
            value = (memory[access.address] >> bit) & 1 if real else LOAD_CELL_BIT
            outputs[bit][times >= rise + delays.get(bit, 2e-9)] = value * VDD

    for bit, wave in outputs.items():
        vectors[f"v(q{bit})"] = wave
    for (row, column), state in cells.items():
        path = cell_path(ARRAY, row, column)
        vectors[f"v({path}.q)"] = state * VDD
        vectors[f"v({path}.nq)"] = (1 - state) * VDD
        vectors[f"v({path}.qc)"] = state * VDD
        vectors[f"v({path}.nqc)"] = (1 - state) * VDD
    return vectors


def test_clean_run_has_no_errors_and_its_access():
    figures = analyse(ideal_run(pattern_accesses()), pattern_accesses(), VDD)
    assert figures["bit_errors"] == 0
    assert figures["read_access_ns"] == pytest.approx(2.0, abs=0.06)
    assert figures["timed_reads"] > 40


@pytest.mark.parametrize("slow, fast", [(15, 3), (3, 15)])
def test_worst_access_is_picked_in_both_orders(slow, fast):
    delays = {slow: 4.5e-9, fast: 1.2e-9}
    figures = analyse(ideal_run(pattern_accesses(), delays), pattern_accesses(), VDD)
    assert figures["read_access_ns"] == pytest.approx(4.5, abs=0.06)


def test_wrong_cell_and_wrong_output_are_counted():
    accesses = pattern_accesses()
    vectors = ideal_run(accesses)
    path = cell_path(ARRAY, 7, 15)
    late = vectors["time"] > rise_time(40)
    vectors[f"v({path}.q)"] = np.where(late, VDD - vectors[f"v({path}.q)"], vectors[f"v({path}.q)"])
    figures = analyse(vectors, accesses, VDD)
    # sampled after the flip: cycle 40 onwards
    assert figures["cell_errors"] == len(accesses) - 40
    assert figures["bit_errors"] == figures["cell_errors"] + figures["read_errors"] \
        + figures["q_hold_errors"]


def test_output_that_moves_in_a_write_is_a_hold_error():
    accesses = pattern_accesses()
    vectors = ideal_run(accesses)
    first_write_after_read = next(cycle for cycle, access in enumerate(accesses)
                                  if cycle > 16 and access.write)
    times = vectors["time"]
    glitch = (times > rise_time(first_write_after_read) + 1e-9) \
        & (times < rise_time(first_write_after_read + 1))
    vectors["v(q15)"] = np.where(glitch, VDD - vectors["v(q15)"], vectors["v(q15)"])
    figures = analyse(vectors, accesses, VDD)
    assert figures["q_hold_errors"] == 1


def test_output_that_moves_with_enable_low_is_a_hold_error():
    accesses = pattern_accesses()
    vectors = ideal_run(accesses)
    idle = next(cycle for cycle, access in enumerate(accesses) if not access.enable)
    times = vectors["time"]
    glitch = (times > rise_time(idle) + 1e-9) & (times < rise_time(idle + 1))
    vectors["v(q0)"] = np.where(glitch, VDD - vectors["v(q0)"], vectors["v(q0)"])
    assert analyse(vectors, accesses, VDD)["q_hold_errors"] == 1


def test_a_read_that_does_not_toggle_fails():
    accesses = pattern_accesses()
    vectors = ideal_run(accesses)
    vectors["v(q15)"] = np.zeros_like(vectors["time"])
    with pytest.raises(PatternError, match="does not toggle"):
        analyse(vectors, accesses, VDD)


def test_a_missing_read_fails():
    accesses = pattern_accesses()
    vectors = ideal_run(accesses, end=rise_time(len(accesses) - 1))
    with pytest.raises(PatternError, match="ends before"):
        analyse(vectors, accesses, VDD)


def test_a_missing_vector_fails():
    accesses = pattern_accesses()
    vectors = ideal_run(accesses)
    del vectors["v(q4)"]
    with pytest.raises(PatternError, match="q4"):
        analyse(vectors, accesses, VDD)
