import pytest

from jacora import qcrit, spice
from jacora.qcrit import BracketError, bisect


def threshold(charge_fc, calls=None):
    def flips(charge):
        if calls is not None:
            calls.append(charge)
        return charge >= charge_fc
    return flips


def test_bisection_brackets_a_known_threshold():
    held, flipped = bisect(threshold(37.3), *qcrit.HARDENED)
    assert held < 37.3 <= flipped
    assert flipped - held == pytest.approx((qcrit.HARDENED[1] - qcrit.HARDENED[0]) / 2 ** qcrit.STEPS)


def test_bisection_runs_a_fixed_count():
    calls = []
    bisect(threshold(11.0, calls), 2.0, 80.0)
    assert len(calls) == 2 + qcrit.STEPS


def test_swapped_bracket_fails():
    with pytest.raises(BracketError, match="not rising"):
        bisect(threshold(37.3), 160.0, 4.0)


def test_low_end_that_flips_fails():
    with pytest.raises(BracketError, match="low end"):
        bisect(threshold(3.0), 4.0, 160.0)


def test_high_end_that_holds_fails():
    with pytest.raises(BracketError, match="high end"):
        bisect(threshold(200.0), 4.0, 160.0)


def test_ratio_takes_held_over_flipped():
    assert qcrit.ratio((30.0, 31.0), (10.0, 12.0)) == pytest.approx(2.5)
    assert qcrit.ratio((10.0, 12.0), (30.0, 31.0)) == pytest.approx(10.0 / 31.0)


def test_ratio_is_cut_never_rounded_up():
    assert spice.floor_to(qcrit.ratio((2.0, 2.1), (2.9, 3.0)), 4) == 0.6666
    assert spice.floor_to(1.29999, 4) == 1.2999
    assert spice.floor_to(1.3, 4) == 1.3
