import numpy as np
import pytest

from jacora import flip
from jacora.flip import Unsettled, flipped, flipped_after

VDD = 1.2
PULSE_END = 1.1e-9


def slow(final_q, early_q=0.62, start=0.0, stop=60e-9):
    """q near mid-rail 2 ns after the pulse and settled to final_q well before SETTLE has passed."""
    time = np.linspace(start, stop, 6001)
    after = time - PULSE_END
    q = np.interp(after, [-PULSE_END, 0.0, 2e-9, 20e-9], [0.0, early_q, early_q, final_q])
    return time, q, VDD - q


def test_slow_flip_is_a_flip():
    time, q, nq = slow(VDD)
    assert np.interp(PULSE_END + 2e-9, time, q - nq) == pytest.approx(0.04, abs=1e-6)
    assert flipped_after(time, q, nq, PULSE_END, VDD) is True


def test_slow_recovery_is_no_flip():
    time, q, nq = slow(0.0)
    assert flipped_after(time, q, nq, PULSE_END, VDD) is False


def test_decision_is_taken_after_settling():
    time, q, nq = slow(VDD, early_q=0.4)
    assert flipped_after(time, q, nq, PULSE_END, VDD) is True


def test_cell_still_near_mid_rail_raises():
    time = np.linspace(0.0, 60e-9, 6001)
    q = np.where(time > PULSE_END, 0.65, 0.0)
    with pytest.raises(Unsettled, match="not settled"):
        flipped_after(time, q, VDD - q, PULSE_END, VDD)


def test_waveform_that_stops_early_raises():
    time, q, nq = slow(VDD, stop=PULSE_END + flip.SETTLE - 1e-9)
    with pytest.raises(Unsettled, match="spans"):
        flipped_after(time, q, nq, PULSE_END, VDD)


def test_reversed_time_raises():
    time, q, nq = slow(VDD)
    with pytest.raises(Unsettled, match="rising time"):
        flipped_after(time[::-1], q, nq, PULSE_END, VDD)


def test_settled_levels_give_both_answers():
    assert flipped(VDD, 0.0, VDD) is True
    assert flipped(0.0, VDD, VDD) is False


def test_missing_levels_raise():
    with pytest.raises(Unsettled):
        flipped(float("nan"), 0.0, VDD)
    with pytest.raises(Unsettled):
        flipped(VDD, 0.0, 0.0)
