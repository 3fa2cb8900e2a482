from pathlib import Path

import numpy as np
import pytest

from jacora import sa_offset
from jacora.sa_offset import OffsetError, crossings, decisions, offset_figures, sweep_offset

CASES = Path(__file__).parent / "cases"
VDD = 1.2
PERIOD = 2e-9
HIGH = 0.8e-9
EDGE = 50e-12


def staircase(steps, count, first=-39.75e-3, preamble=(50e-3, -50e-3)):
    up = first + steps * np.arange(count)
    down = up[-1] + steps / 2 - steps * np.arange(count)
    return np.concatenate((preamble, up, down, [down[-1]]))


def waveforms(inputs, decide):
    """SAE pulses, inputs that change mid-cycle and Q that follows each decision."""
    times = np.arange(0, (len(inputs) + 1.5) * PERIOD, 10e-12)
    sae = np.zeros_like(times)
    split = np.zeros_like(times)
    q = np.zeros_like(times)
    state = False
    for k, value in enumerate(inputs):
        rise = PERIOD * (k + 1)
        sae += VDD * np.clip((times - rise) / EDGE, 0, 1) * np.clip((rise + HIGH + EDGE - times) / EDGE, 0, 1)
        split = np.where(times >= rise - PERIOD / 2, value, split)
        state = decide(value, state)
        q = np.where(times >= rise + 0.3e-9, VDD if state else 0.0, q)
    return times, sae, VDD + split / 2, VDD - split / 2, q


def comparator(offset, hysteresis=0.0):
    def decide(value, previous):
        return value > offset + (hysteresis / 2 if not previous else -hysteresis / 2)
    return decide


def vectors_of(times, sae, rbl, rblb, q):
    return {"time": times, "v(sae)": sae, "v(rbl)": rbl, "v(rblb)": rblb, "v(q)": q}


def write_raw(path, vectors):
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    header = ["Title: sa_offset", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
               for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


# CROSSINGS
def test_crossings_are_interpolated_and_split_by_direction():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(times, signal, 0.25, rising=True) == pytest.approx([0.25])
    assert crossings(times, signal, 0.25, rising=False) == pytest.approx([2.75])


# ONE SWEEP
def test_rising_sweep_finds_the_midpoint_of_the_change():
    inputs = np.arange(-10, 11) * 1e-3 + 0.25e-3
    outputs = inputs > 3.1e-3
    assert sweep_offset(inputs, outputs) == pytest.approx(2.75e-3)


def test_falling_sweep_finds_the_midpoint_of_the_change():
    inputs = 10.75e-3 - np.arange(21) * 1e-3
    outputs = inputs > -4.1e-3
    assert sweep_offset(inputs, outputs) == pytest.approx(-3.75e-3)


def test_swapped_polarity_fails():
    inputs = np.arange(-10, 11) * 1e-3
    with pytest.raises(OffsetError, match="expected 0 then 1"):
        sweep_offset(inputs, inputs < 2e-3)


def test_range_that_misses_the_offset_fails():
    inputs = np.arange(-10, 11) * 1e-3
    with pytest.raises(OffsetError):
        sweep_offset(inputs, inputs > 20e-3)


def test_decision_that_changes_back_fails():
    inputs = np.arange(-5, 6) * 1e-3
    outputs = inputs > 0
    outputs[8] = False
    with pytest.raises(OffsetError, match="3 times"):
        sweep_offset(inputs, outputs)


def test_sweep_that_turns_fails():
    with pytest.raises(OffsetError, match="monotonic"):
        sweep_offset([-2e-3, -1e-3, 1e-3, 0.0], [False, False, True, True])


# WHOLE RUN
@pytest.mark.parametrize("offset", [6.3e-3, -11.6e-3])
@pytest.mark.parametrize("step, count", [(1e-3, 80), (2e-3, 50)])
def test_offset_of_a_comparator_in_both_sweeps(offset, step, count):
    inputs = staircase(step, count, first=-count * step / 2 + step / 4)
    figures = offset_figures(vectors_of(*waveforms(inputs, comparator(offset))))
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, abs=step * 1e3 / 4 + 0.05)
    assert figures["offset_magnitude_mv"] == pytest.approx(abs(offset) * 1e3, abs=step * 1e3 / 4 + 0.05)
    assert abs(figures["hysteresis_mv"]) < step * 1e3 / 2 + 1e-6


def test_hysteresis_has_its_sign_and_the_offset_its_centre():
    inputs = staircase(1e-3, 80)
    figures = offset_figures(vectors_of(*waveforms(inputs, comparator(2e-3, hysteresis=6e-3))))
    assert figures["offset_up_mv"] == pytest.approx(5.0, abs=0.6)
    assert figures["offset_down_mv"] == pytest.approx(-1.0, abs=0.6)
    assert figures["hysteresis_mv"] == pytest.approx(6.0, abs=1.0)
    assert figures["hysteresis_magnitude_mv"] == pytest.approx(6.0, abs=1.0)
    assert figures["offset_mv"] == pytest.approx(2.0, abs=0.6)


def test_decisions_that_alternate_near_the_threshold_fail():
    # each decision pushing the next one the other way, more than a step
    inputs = staircase(0.5e-3, 160)
    with pytest.raises(OffsetError, match="changes its decision"):
        offset_figures(vectors_of(*waveforms(inputs, comparator(-1e-3, hysteresis=-3e-3))))


def test_kickback_step_at_the_change_stays_in_its_sweep():
    inputs = staircase(1e-3, 80)
    change = int(np.argmax(inputs[2:82] > 3e-3)) + 2
    inputs[change:82] += 0.6e-3
    figures = offset_figures(vectors_of(*waveforms(inputs, comparator(3e-3))))
    assert figures["offset_up_mv"] == pytest.approx(3.0, abs=0.7)


def test_steps_three_times_as_long_split_the_sweep():
    inputs = staircase(1e-3, 80)
    inputs[42:82] += 2e-3 * np.arange(40)
    with pytest.raises(OffsetError):
        offset_figures(vectors_of(*waveforms(inputs, comparator(0.0))))


def test_decisions_read_the_input_before_sae_and_q_after_it():
    inputs = [3e-3, -2e-3, 5e-3, -7e-3]
    found, outputs = decisions(*waveforms(inputs, comparator(0.0)))
    assert found == pytest.approx(inputs[:len(found)], abs=1e-6)
    assert list(outputs) == [True, False, True][:len(found)]
    assert len(found) == len(inputs) - 1


def test_unresolved_q_fails():
    times, sae, rbl, rblb, q = waveforms(staircase(1e-3, 20), comparator(0.0))
    q = np.where(times > 20e-9, VDD / 2, q)
    with pytest.raises(OffsetError, match="not resolved"):
        offset_figures(vectors_of(times, sae, rbl, rblb, q))


def test_run_without_a_down_sweep_fails():
    inputs = np.concatenate(([50e-3, -50e-3], -39.75e-3 + 1e-3 * np.arange(80)))
    with pytest.raises(OffsetError, match="one up and one down"):
        offset_figures(vectors_of(*waveforms(inputs, comparator(0.0))))


def test_missing_vector_fails():
    vectors = vectors_of(*waveforms(staircase(1e-3, 20), comparator(0.0)))
    del vectors["v(q)"]
    with pytest.raises(OffsetError, match="v\\(q\\)"):
        offset_figures(vectors)


# POST SCRIPT
def test_main_prints_the_offset_of_a_rawfile(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "sa_offset.raw", vectors_of(*waveforms(staircase(1e-3, 40, first=-19.75e-3),
                                                                   comparator(-3.3e-3))))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sa_offset.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_mv"]) == pytest.approx(-3.25, abs=0.3)


def test_main_fails_without_a_rawfile(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sa_offset.main() != 0


def test_main_fails_on_a_garbled_rawfile(tmp_path, monkeypatch):
    (tmp_path / "sa_offset.raw").write_bytes((CASES / "sa_garbled.raw").read_bytes())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sa_offset.main() != 0


def test_similar_steps_in_both_orders():
    assert sa_offset.similar(1e-3, 1.5e-3) and sa_offset.similar(1.5e-3, 1e-3)
    assert not sa_offset.similar(1e-3, 2.5e-3) and not sa_offset.similar(2.5e-3, 1e-3)
    assert not sa_offset.similar(1e-3, -1e-3) and not sa_offset.similar(0.0, 1e-3)
