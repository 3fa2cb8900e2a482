import numpy as np
import pytest

from jacora import read_margin

VDD = 1.2
EDGES = (5e-9, 25e-9, 45e-9, 65e-9)
CASES = "tests/cases"


def ramp(time, points):
    times, values = zip(*points)
    return np.interp(time, np.array(times) * 1e-9, values)


def step(time, when, start, stop, width=0.1):
    return ramp(time, [(0, start), (when, start), (when + width, stop), (100, stop)])


def bump(time, when, height, width=0.4):
    """A triangle of the given height in volts, centred on when (ns)."""
    return ramp(time, [(0, 0), (when - width / 2, 0), (when, height), (when + width / 2, 0), (100, 0)])


def column(split_one=0.2, split_zero=0.12, done_one=8.0, done_zero=49.0, q_out=(1, 0),
           rise_one=0.0, rise_zero=0.0, dip_one=0.0, dip_zero=0.0):
    """Write 1, read, write 0, read, with SAE 1 ns after each read edge.

    rise_one lifts nq, the low node after the write of 1, at 16 ns, and rise_zero
    lifts q, the low node after the write of 0, at 56 ns.
    """
    time = np.arange(0, 86e-9, 20e-12)
    data = {"time": time}
    data["v(clk)"] = ramp(time, sum(([(edge * 1e9, 0), (edge * 1e9 + 0.1, VDD),
                                      (edge * 1e9 + 10, VDD), (edge * 1e9 + 10.1, 0)]
                                     for edge in EDGES), []))
    data["v(en)"] = np.full_like(time, VDD)
    data["v(we)"] = ramp(time, [(0, VDD), (15, VDD), (15.1, 0), (35, 0), (35.1, VDD),
                                (55, VDD), (55.1, 0)])
    data["v(d0)"] = step(time, 35, VDD, 0)
    data["v(wwl)"] = ramp(time, [(0, 0), (6, 0), (6.1, VDD), (15.6, VDD), (15.7, 0),
                                 (46, 0), (46.1, VDD), (55.6, VDD), (55.7, 0)])
    data["v(sae)"] = ramp(time, [(0, 0), (26, 0), (26.1, VDD), (35.5, VDD), (35.6, 0),
                                 (66, 0), (66.1, VDD), (75.5, VDD), (75.6, 0)])

    # latch flips 1 ns before completion, plates follow 1 ns later
    q = ramp(time, [(0, 0), (done_one - 2, 0), (done_one - 1.9, VDD),
                    (done_zero - 2, VDD), (done_zero - 1.9, 0)])
    plate = ramp(time, [(0, 0), (done_one - 0.1, 0), (done_one, VDD),
                        (done_zero - 0.1, VDD), (done_zero, 0)])
    data["v(xdut.q)"] = q + bump(time, 56, rise_zero)
    data["v(xdut.nq)"] = VDD - q + bump(time, 16, rise_one)
    data["v(xdut.qc)"], data["v(xdut.nqc)"] = plate, VDD - plate

    # the falling bitline has lost exactly the split when SAE crosses VDD/2 (26.05 ns)
    # the high bitline dips by dip_one or dip_zero 0.4 ns after SAE (kickback),
    # and by 0.5 V before SAE of the first read, which must not count
    data["v(rblb)"] = ramp(time, [(0, VDD), (25.55, VDD), (26.05, VDD - split_one),
                                  (26.55, VDD - 2 * split_one), (35, VDD - 2 * split_one),
                                  (35.5, VDD)]) - bump(time, 66.5, dip_zero)
    data["v(rbl)"] = ramp(time, [(0, VDD), (65.55, VDD), (66.05, VDD - split_zero),
                                 (66.55, VDD - 2 * split_zero), (75, VDD - 2 * split_zero),
                                 (75.5, VDD)]) - bump(time, 26.5, dip_one) - bump(time, 25.3, 0.5)
    data["v(q)"] = ramp(time, [(0, 0), (27, 0), (27.1, q_out[0] * VDD),
                               (67, q_out[0] * VDD), (67.1, q_out[1] * VDD)])
    data["v(vdd)"] = np.full_like(time, VDD)
    return data


def figures(data, capsys):
    result = read_margin.report(*read_margin.analyse(data))
    capsys.readouterr()
    return result


def write_case(path, data, names=None):
    # keep only the corners of the piecewise-linear waveforms, which loses nothing
    names = names or read_margin.COLUMNS
    table = np.column_stack([data[name] for name in names])
    bends = np.any(np.abs(np.diff(table, 2, axis=0)) > 1e-9, axis=1)
    keep = np.zeros(len(table), dtype=bool)
    keep[[0, -1]] = True
    keep[1:-1] |= bends
    table = table[keep]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.10e")


def split_at_sae(data, edge):
    sae = read_margin.crossings(data["time"], data["v(sae)"], VDD / 2, rising=True)
    when = sae[(sae > edge)][0]
    return abs(read_margin.value_at(data, "v(rbl)", when)
               - read_margin.value_at(data, "v(rblb)", when))


def test_known_column(capsys):
    data = column()
    assert split_at_sae(data, 25e-9) == pytest.approx(0.2, abs=2e-3)
    result = figures(data, capsys)
    assert result["split_mv"] == pytest.approx(120, abs=2)
    assert result["write_slack_ns"] == pytest.approx(55.65 - 49.0, abs=0.05)
    assert result["write_complete_ns"] == pytest.approx(49.0 - 45.05, abs=0.05)
    assert result["read_errors"] == 0
    assert result["write_end_rise_mv"] == pytest.approx(0, abs=0.1)
    assert result["clk_to_q_ns"] == pytest.approx(27.05 - 25.05, abs=0.02)


def test_case_file_through_main(capsys):
    assert read_margin.main(["read_margin", f"{CASES}/read_margin_nominal.dat"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert float(printed["split_mv"]) == pytest.approx(120, abs=2)
    assert float(printed["write_slack_ns"]) == pytest.approx(6.65, abs=0.05)
    assert int(printed["read_errors"]) == 0


@pytest.mark.parametrize("one, zero", [(0.3, 0.15), (0.15, 0.3)])
def test_smaller_split_wins_either_order(one, zero, capsys):
    assert figures(column(split_one=one, split_zero=zero), capsys)["split_mv"] == \
        pytest.approx(150, abs=3)


@pytest.mark.parametrize("one, zero, slack", [(8.0, 50.0, 5.65), (10.0, 48.0, 5.65)])
def test_later_write_sets_slack_either_order(one, zero, slack, capsys):
    result = figures(column(done_one=one, done_zero=zero), capsys)
    assert result["write_slack_ns"] == pytest.approx(slack, abs=0.05)
    assert result["write_complete_ns"] == pytest.approx(4.95, abs=0.05)


@pytest.mark.parametrize("outputs, errors", [((0, 0), 1), ((1, 1), 1), ((0, 1), 2)])
def test_wrong_output_counted(outputs, errors, capsys):
    assert figures(column(q_out=outputs), capsys)["read_errors"] == errors


def test_write_that_never_completes(capsys):
    data = column()
    # the plates never follow the second write
    data["v(xdut.qc)"] = np.where(data["time"] > 46e-9, VDD, data["v(xdut.qc)"])
    data["v(xdut.nqc)"] = VDD - data["v(xdut.qc)"]
    result = read_margin.report(*read_margin.analyse(data))
    out = capsys.readouterr().out
    assert "not complete by the next edge" in out
    assert result["write_slack_ns"] < -9
    assert result["write_complete_ns"] == pytest.approx(20, abs=0.05)


def test_write_completing_after_wwl_falls(capsys):
    result = figures(column(done_zero=56.5), capsys)
    assert result["write_slack_ns"] == pytest.approx(55.65 - 56.5, abs=0.05)


def test_missing_column_fails(capsys):
    assert read_margin.main(["read_margin", f"{CASES}/read_margin_no_sae.dat"]) == 1
    assert "v(sae)" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    assert read_margin.main(["read_margin", f"{CASES}/read_margin_garbled.dat"]) == 1


def test_missing_file_fails(tmp_path, capsys):
    assert read_margin.main(["read_margin", str(tmp_path / "absent.dat")]) == 1


def test_no_input_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert read_margin.main(["read_margin"]) == 2


def test_sae_that_never_rises_fails(capsys):
    data = column()
    data["v(sae)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="SAE never rises"):
        read_margin.analyse(data)


def test_truncated_run_fails(capsys):
    data = {name: values[:values.size * 3 // 4] for name, values in column().items()}
    with pytest.raises(ValueError):
        read_margin.analyse(data)


# LOW NODE AFTER THE WRITE

def test_known_rise(capsys):
    assert figures(column(rise_one=0.08), capsys)["write_end_rise_mv"] == pytest.approx(80, abs=1)


def test_rise_case_file_through_main(capsys):
    assert read_margin.main(["read_margin", f"{CASES}/read_margin_rise.dat"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert float(printed["write_end_rise_mv"]) == pytest.approx(60, abs=1)


@pytest.mark.parametrize("one, zero", [(0.08, 0.03), (0.03, 0.08)])
def test_larger_rise_wins_either_order(one, zero, capsys):
    assert figures(column(rise_one=one, rise_zero=zero), capsys)["write_end_rise_mv"] == \
        pytest.approx(80, abs=1)


def test_high_node_is_not_the_low_node(capsys):
    data = column()
    # q is high after the write of 1 and nq after the write of 0
    data["v(xdut.q)"] = data["v(xdut.q)"] + bump(data["time"], 16, 0.1)
    data["v(xdut.nq)"] = data["v(xdut.nq)"] + bump(data["time"], 56, 0.1)
    assert figures(data, capsys)["write_end_rise_mv"] == pytest.approx(0, abs=0.1)


def test_rise_before_the_write_ends_is_not_counted(capsys):
    # nq is still falling from the flip 1 ns before completion; a bump at 7.5 ns
    # lies inside the write of 1, which completes at 8 ns
    data = column()
    data["v(xdut.nq)"] = data["v(xdut.nq)"] + bump(data["time"], 7.5, 0.1, width=0.2)
    assert figures(data, capsys)["write_end_rise_mv"] == pytest.approx(0, abs=0.1)


def test_rise_after_the_next_edge_is_not_counted(capsys):
    data = column()
    data["v(xdut.nq)"] = data["v(xdut.nq)"] + bump(data["time"], 27, 0.1)
    assert figures(data, capsys)["write_end_rise_mv"] == pytest.approx(0, abs=0.1)


def test_missing_low_node_column_fails(capsys):
    assert read_margin.main(["read_margin", f"{CASES}/read_margin_no_nq.dat"]) == 1
    assert "v(xdut.nq)" in capsys.readouterr().err


def test_garbled_rise_file_fails(capsys):
    assert read_margin.main(["read_margin", f"{CASES}/read_margin_rise_garbled.dat"]) == 1


# CLK TO Q

@pytest.mark.parametrize("first, second", [(27.0, 68.0), (28.0, 67.0)])
def test_slower_read_sets_clk_to_q_either_order(first, second, capsys):
    data = column()
    data["v(q)"] = ramp(data["time"], [(0, 0), (first, 0), (first + 0.1, VDD),
                                       (second, VDD), (second + 0.1, 0)])
    assert figures(data, capsys)["clk_to_q_ns"] == pytest.approx(3.0, abs=0.02)


def test_read_that_keeps_q_is_not_timed(capsys):
    # Q is already high before the read of 1, so only the read of 0 is timed
    data = column()
    data["v(q)"] = ramp(data["time"], [(0, VDD), (68, VDD), (68.1, 0)])
    assert figures(data, capsys)["clk_to_q_ns"] == pytest.approx(68.05 - 65.05, abs=0.02)


def test_read_that_never_reaches_q_takes_the_cycle(capsys):
    result = figures(column(q_out=(0, 0)), capsys)
    assert result["clk_to_q_ns"] == pytest.approx(20, abs=0.02)
    assert result["read_errors"] == 1


def test_no_toggling_read_fails(capsys):
    data = column()
    data["v(q)"] = ramp(data["time"], [(0, VDD), (60, VDD), (60.1, 0)])
    with pytest.raises(ValueError, match="no read toggles Q"):
        read_margin.report(*read_margin.analyse(data))


def test_known_high_bitline_dip(capsys):
    result = figures(column(dip_one=0.35), capsys)
    assert result["high_bitline_min_v"] == pytest.approx(VDD - 0.35, abs=0.01)


@pytest.mark.parametrize("one, zero", [(0.3, 0.45), (0.45, 0.3)])
def test_deeper_dip_wins_either_order(one, zero, capsys):
    result = figures(column(dip_one=one, dip_zero=zero), capsys)
    assert result["high_bitline_min_v"] == pytest.approx(VDD - 0.45, abs=0.01)


def test_dip_before_sae_and_low_bitline_are_not_counted(capsys):
    result = figures(column(split_one=0.3, split_zero=0.3), capsys)
    assert result["high_bitline_min_v"] == pytest.approx(VDD, abs=0.01)


# READ ENABLES

def with_chain(data, rwl=(25.8, 65.9), tap=(25.6, 65.5)):
    """RWL and the replica tap rising at the given times (ns), falling 5 ns later."""
    for name, times in (("v(rwl)", rwl), ("v(xctl.sae_tap)", tap)):
        points = [(0, 0)]
        for when in times:
            points += [(when - 0.05, 0), (when + 0.05, VDD), (when + 5, VDD), (when + 5.1, 0)]
        data[name] = ramp(data["time"], points + [(100, 0)])
    return data


def test_known_enable_times(capsys):
    result = figures(with_chain(column()), capsys)
    # the clock crosses VDD/2 at 25.05 and 65.05 ns, SAE at 26.05 and 66.05 ns
    assert result["clk_to_rwl_ns"] == pytest.approx(65.9 - 65.05, abs=0.01)
    assert result["clk_to_sae_ns"] == pytest.approx(1.0, abs=0.01)
    assert result["sae_tap_to_sae_ns"] == pytest.approx(66.05 - 65.5, abs=0.01)


@pytest.mark.parametrize("rwl, tap", [((25.8, 65.9), (25.6, 65.5)), ((25.9, 65.8), (25.5, 65.6))])
def test_slower_read_sets_enable_times_either_order(rwl, tap, capsys):
    result = figures(with_chain(column(), rwl, tap), capsys)
    assert result["clk_to_rwl_ns"] == pytest.approx(0.85, abs=0.01)
    assert result["sae_tap_to_sae_ns"] == pytest.approx(0.55, abs=0.01)


def test_enable_times_need_their_columns(capsys):
    result = figures(column(), capsys)
    assert "clk_to_rwl_ns" not in result and "sae_tap_to_sae_ns" not in result
    assert result["clk_to_sae_ns"] == pytest.approx(1.0, abs=0.01)


def test_enable_times_through_main(tmp_path, capsys):
    path = tmp_path / "read_margin.dat"
    write_case(path, with_chain(column()), read_margin.COLUMNS + read_margin.CHAIN)
    assert read_margin.main(["read_margin", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["clk_to_rwl_ns"]) == pytest.approx(0.85, abs=0.01)
    assert float(printed["sae_tap_to_sae_ns"]) == pytest.approx(0.55, abs=0.01)
