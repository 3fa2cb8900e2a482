import numpy as np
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


# STRIKE POLARITY
def deck(struck):
    return qcrit.DECK.format(name="case", header="h", netlist="n", charge=10.0, cdlevel=0, strike="+ 0 0 )",
                             stop=1e-9, struck=struck, far=qcrit.FAR_NODE[struck])


def test_nq_strike_hits_nq_of_a_stored_one():
    text = deck("nq")
    assert "istrike 0 xdut.nq pwl(" in text
    assert ".ic v(xdut.nq)=0 v(xdut.q)={vdd} v(xdut.nqc)=0 v(xdut.qc)={vdd}" in text


def test_q_strike_hits_q_of_a_stored_zero():
    text = deck("q")
    assert "istrike 0 xdut.q pwl(" in text
    assert ".ic v(xdut.q)=0 v(xdut.nq)={vdd} v(xdut.qc)=0 v(xdut.nqc)={vdd}" in text


def settled_bench(monkeypatch, tmp_path, struck, q_end, nq_end):
    time = np.linspace(0.0, qcrit.STOP, 50)
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "")
    monkeypatch.setattr(spice, "read_table", lambda path, names: (
        time, np.full(50, q_end), np.full(50, nq_end), np.full(50, 1.2)))
    return qcrit.Bench(tmp_path, tmp_path / "header", tmp_path / "netlist", struck)


@pytest.mark.parametrize("struck, q_end, nq_end, flips", [
    ("q", 1.2, 0.0, True), ("q", 0.0, 1.2, False), ("nq", 1.2, 0.0, False), ("nq", 0.0, 1.2, True)])
def test_flip_is_judged_from_the_struck_node(monkeypatch, tmp_path, struck, q_end, nq_end, flips):
    assert settled_bench(monkeypatch, tmp_path, struck, q_end, nq_end).flips(10.0, False) is flips


def test_unknown_node_is_refused(capsys):
    assert qcrit.main(["qcrit", "qc"]) == 2
    assert "usage" in capsys.readouterr().err
