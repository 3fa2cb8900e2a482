import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from jacora import flip, model, qcrit, ser, snm, spice
from jacora.model import Cell, ModelError, Surface

CASES = Path(__file__).parent / "cases"
VDD = 1.2
GRID = np.arange(-0.3, VDD + 0.3001, 0.01)


# SYNTHETIC CELL
def sigmoid(x):
    return 0.5 * (1 + np.tanh(x / 2))


def surface(function):
    first, second = np.meshgrid(GRID, GRID, indexing="ij")
    return Surface(GRID, GRID, function(first, second))


def synthetic(node=5e-15, plate=1e-15, far_plate=1e-15, cm=0.0, drive=50e-6, trip=0.5, gate=0.0, far_gate=None):
    """A node of capacitance node held low by a constant current drive until it passes trip.

    The far node follows an inverter with a sharp threshold at trip and a strong output,
    and each gate is a plain conductance between a node and its plate.
    """
    far_gate = gate if far_gate is None else far_gate

    def latch_q(q, nq):
        low = sigmoid((nq - VDD / 2) / 0.01)
        return -drive * np.tanh(q / 0.02) * low + drive * np.tanh((VDD - q) / 0.02) * (1 - low)

    def latch_nq(nq, q):
        return 0.01 * (VDD * (1 - sigmoid((q - trip) / 0.005)) - nq)

    capacitance = np.diag([node, 5e-15, plate, far_plate])
    capacitance[2:, 2:] += cm * np.array([[1, -1], [-1, 1]])
    return Cell(VDD, capacitance, surface(latch_q), surface(latch_nq),
                surface(lambda v, plate_v: gate * (v - plate_v)), surface(lambda v, plate_v: far_gate * (v - plate_v)))


def expected(capacitance, drive, trip):
    """Charge of the bench's trapezoid that lifts a node of capacitance against a constant drive to trip."""
    top, edge = qcrit.PULSE_TOP, qcrit.PULSE_EDGE

    def above(charge):
        peak = charge * 1e-15 / (top + edge)
        return (peak - drive) * (top + edge * (1 - drive / peak)) - capacitance * trip

    return brentq(above, drive * (top + edge) * 1e15 * 1.0001, 500.0)


def middle(bracket):
    return 0.5 * sum(bracket)


# NODE EQUATIONS
def test_open_node_needs_c_vtrip_plus_drive_charge():
    found = middle(model.critical_charge(synthetic(), "q", (1.0, 40.0)))
    assert found == pytest.approx(expected(5e-15, 50e-6, 0.5), rel=0.02)


@pytest.mark.parametrize("changed", [{"node": 10e-15}, {"drive": 100e-6}, {"trip": 1.0}])
def test_each_parameter_moves_the_charge_as_the_formula_does(changed):
    values = {"node": 5e-15, "drive": 50e-6, "trip": 0.5, **changed}
    found = middle(model.critical_charge(synthetic(**values), "q", (1.0, 60.0)))
    assert found == pytest.approx(expected(values["node"], values["drive"], values["trip"]), rel=0.02)
    assert abs(found - expected(5e-15, 50e-6, 0.5)) > 0.1 * found


def test_strong_gate_adds_the_capacitor_and_its_plate():
    # The far plate is made large and left without its gate, so that it stands still
    cell = synthetic(cm=15e-15, far_plate=1e-12, gate=0.01, far_gate=0.0)
    found = middle(model.critical_charge(cell, "q", (1.0, 80.0)))
    series = 15e-15 * 1e-12 / (15e-15 + 1e-12)
    assert found == pytest.approx(expected(5e-15 + 1e-15 + series, 50e-6, 0.5), rel=0.02)


def test_weak_gate_lies_between_open_and_strong_and_rises_with_conductance():
    charges = []
    for gate in (0.0, 100e-6, 200e-6, 0.01):
        cell = synthetic(cm=15e-15, far_plate=1e-12, gate=gate, far_gate=0.0)
        charges.append(middle(model.critical_charge(cell, "q", (1.0, 80.0))))
    assert charges[0] + 1.0 < charges[1] < charges[2] - 1.0 < charges[3] - 1.0


def test_strike_on_nq_is_the_mirror_of_q():
    cell = synthetic()
    mirrored = Cell(VDD, cell.capacitance[[1, 0, 3, 2]][:, [1, 0, 3, 2]], cell.latch_nq, cell.latch_q,
                    cell.gate_nq, cell.gate_q)
    assert model.stored_state(mirrored, "nq").tolist() == [VDD, 0.0, VDD, 0.0]
    found = middle(model.critical_charge(mirrored, "nq", (1.0, 40.0)))
    assert found == pytest.approx(middle(model.critical_charge(cell, "q", (1.0, 40.0))), rel=0.01)


def test_strike_current_carries_its_charge():
    times = np.linspace(0, 2e-9, 20001)
    current = np.array([model.strike_current(t, 20.0) for t in times])
    assert np.trapezoid(current, times) == pytest.approx(20e-15, rel=1e-3)
    assert current[times < qcrit.PULSE_START].max() == 0.0
    assert current[times > qcrit.PULSE_END].max() == 0.0


# FLIP AND BISECTION
def test_flip_is_taken_from_the_settled_state():
    cell = synthetic()
    threshold = expected(5e-15, 50e-6, 0.5)
    assert model.flips(cell, 1.1 * threshold)
    assert not model.flips(cell, 0.9 * threshold)
    time, v = model.waveform(cell, 1.1 * threshold)
    assert time[-1] >= qcrit.PULSE_END + flip.SETTLE
    assert v[0, -1] == pytest.approx(VDD, abs=0.01) and v[1, -1] == pytest.approx(0.0, abs=0.01)


def test_model_bisection_runs_the_bench_count_and_checks_its_bracket():
    cell = synthetic()
    held, flipped = model.critical_charge(cell, "q", (1.0, 40.0))
    assert flipped - held == pytest.approx(39.0 / 2 ** qcrit.STEPS)
    with pytest.raises(qcrit.BracketError, match="low end"):
        model.critical_charge(cell, "q", (20.0, 40.0))
    with pytest.raises(qcrit.BracketError, match="high end"):
        model.critical_charge(cell, "q", (1.0, 5.0))


# EXTRACTED PARAMETERS
def test_parameters_of_a_known_cell():
    cell = synthetic(gate=30e-6, drive=70e-6, trip=0.45)
    assert model.trip_voltage(cell) == pytest.approx(0.45, abs=0.005)
    assert model.gate_conductance(cell, 0.45) == pytest.approx(30e-6, rel=1e-3)
    assert model.drive_current(cell, 0.45) == pytest.approx(70e-6, rel=1e-3)


def test_capacitance_must_be_positive():
    cell = synthetic()
    with pytest.raises(ModelError, match="no positive"):
        Cell(VDD, np.diag([5e-15, 0.0, 1e-15, 1e-15]), cell.latch_q, cell.latch_nq, cell.gate_q, cell.gate_nq)


# BLOCK SIMULATION OUTPUTS
def write_table(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def write_outputs(folder, size=8):
    """A complete set of block outputs on a small grid, as the decks write them."""
    grid = np.linspace(-0.5, VDD + 0.5, size)
    outer, inner = np.meshgrid(grid, grid, indexing="ij")
    x, y = inner.ravel(), outer.ravel()
    write_table(folder / "latch.dat", ["v-sweep", "v(xdut.q)", "v(xdut.nq)", "i(vq)", "i(vnq)"],
                [x, x, y, -1e-4 * x, -1e-4 * y])
    for state in ("conducting", "open"):
        write_table(folder / f"gate_q_{state}.dat", ["v-sweep", "v(xdut.q)", "v(xdut.qc)", "i(vqc)"],
                    [x, x, y, 1e-5 * (x - y)])
        write_table(folder / f"gate_nq_{state}.dat", ["v-sweep", "v(xdut.nq)", "v(xdut.nqc)", "i(vnqc)"],
                    [x, x, y, 1e-5 * (x - y)])
        for stored in ("q", "nq"):
            for column, excited in enumerate(model.NODES):
                values = [np.full(3, 1e-15 * (5.0 if row == column else -0.1)) for row in range(4)]
                write_table(folder / f"cap_{state}_{stored}_{excited}.dat",
                            ["frequency", "hz", "cq", "cnq", "cqc", "cnqc"], [np.arange(1, 4) * 1e6] * 2 + values)


def test_complete_outputs_build_four_cells(tmp_path):
    write_outputs(tmp_path)
    cells = model.build(tmp_path, VDD)
    assert sorted(cells) == [("conducting", "nq"), ("conducting", "q"), ("open", "nq"), ("open", "q")]
    cell = cells["conducting", "q"]
    assert cell.capacitance[0, 0] == pytest.approx(5e-15) and cell.capacitance[2, 3] == pytest.approx(-0.1e-15)
    assert cell.latch_q(0.3, 1.0) == pytest.approx(-3e-5, rel=1e-6)
    assert cell.latch_nq(0.3, 1.0) == pytest.approx(-3e-5, rel=1e-6)
    assert cell.gate_q(0.9, 0.2) == pytest.approx(7e-6, rel=1e-6)


@pytest.mark.parametrize("name", ["latch.dat", "gate_nq_open.dat", "cap_open_nq_nqc.dat"])
def test_missing_output_fails(tmp_path, name):
    write_outputs(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(spice.SimulationError, match="missing"):
        model.build(tmp_path, VDD)


@pytest.mark.parametrize("case, error", [("latch_words.dat", spice.SimulationError),
                                         ("latch_short.dat", ModelError),
                                         ("latch_nan.dat", spice.SimulationError)])
def test_garbled_latch_sweep_fails(tmp_path, case, error):
    write_outputs(tmp_path)
    shutil.copy(CASES / "model_garbled" / case, tmp_path / "latch.dat")
    with pytest.raises(error):
        model.build(tmp_path, VDD)


def test_capacitance_without_a_column_fails(tmp_path):
    write_outputs(tmp_path)
    shutil.copy(CASES / "model_garbled" / "cap_no_column.dat", tmp_path / "cap_conducting_q_qc.dat")
    with pytest.raises(spice.SimulationError, match="no column"):
        model.build(tmp_path, VDD)


# DEVICES OF THE CELL
def test_devices_are_found_by_their_channels():
    found = {device.role: device for device in model.devices(CASES / "model_cell.spice")}
    assert sorted(found) == ["AX1", "AX2", "PD1", "PD2", "PU1", "PU2", "TN1", "TN2", "TP1", "TP2"]
    assert found["PD1"].instance == "n.xdut.x7.nsg13_lv_nmos"
    assert found["PU2"].instance == "n.xdut.x2.nsg13_lv_pmos"
    assert found["PU2"].width == pytest.approx(0.15e-6) and found["AX1"].width == pytest.approx(0.4e-6)


def test_cell_without_a_pull_down_fails():
    with pytest.raises(ModelError, match="PD2"):
        model.devices(CASES / "model_cell_no_pd2.spice")


def test_kit_threshold_mismatch_scales_with_area():
    coefficients = model.mismatch_coefficients()
    assert coefficients["nmos"] / math.sqrt(0.3e-6 * 0.13e-6) == pytest.approx(19.75e-3, rel=0.01)
    assert coefficients["pmos"] / math.sqrt(0.15e-6 * 0.13e-6) == pytest.approx(15.75e-3, rel=0.01)


# UPSET RATE
def test_relative_rate_known_values():
    assert ser.relative_rate(27.5, 14.8, 1.0) == pytest.approx(math.exp(-12.7))
    assert ser.relative_rate(27.5, 14.8, 10.0) == pytest.approx(0.28083, rel=1e-4)


def test_relative_rate_rises_with_qs_and_stays_below_the_open_cell():
    rates = [ser.relative_rate(27.5, 14.8, scale) for scale in ser.QS_SWEEP]
    assert np.all(np.diff(rates) > 0)
    assert max(rates) < 1.0


def test_swapped_charges_give_a_rate_above_one():
    assert ser.relative_rate(14.8, 27.5, 5.0) == pytest.approx(1 / ser.relative_rate(27.5, 14.8, 5.0))
    assert ser.relative_rate(14.8, 27.5, 5.0) > 1.0


@pytest.mark.parametrize("arguments", [(27.5, 14.8, 0.0), (27.5, -1.0, 5.0), (float("nan"), 14.8, 5.0)])
def test_bad_rate_inputs_fail(arguments):
    with pytest.raises(ser.RateError):
        ser.relative_rate(*arguments)


def test_worst_pair_takes_the_lower_hardened_charge():
    figures = {"qcrit_model_q_fc": 22.0, "qcrit_open_model_q_fc": 12.0,
               "qcrit_model_nq_fc": 21.0, "qcrit_open_model_nq_fc": 11.5}
    assert ser.worst_pair(figures) == (21.0, 11.5)
    swapped = {"qcrit_model_q_fc": 21.0, "qcrit_open_model_q_fc": 11.5,
               "qcrit_model_nq_fc": 22.0, "qcrit_open_model_nq_fc": 12.0}
    assert ser.worst_pair(swapped) == (21.0, 11.5)
    tied = {"qcrit_model_q_fc": 21.0, "qcrit_open_model_q_fc": 11.5,
            "qcrit_model_nq_fc": 21.0, "qcrit_open_model_nq_fc": 12.0}
    assert ser.worst_pair(tied) == (21.0, 12.0)


def test_run_log_without_a_charge_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("qcrit_model_q_fc = 22.0\nqcrit_open_model_q_fc = 12.0\nqcrit_model_nq_fc = 21.0\n")
    with pytest.raises(ser.RateError, match="qcrit_open_model_nq_fc"):
        ser.read_log(log)


# HOLD SNM SPREAD
def test_lobe_sigma_is_a_root_sum_of_squares():
    sensitivity = [[0.5, -0.2], [-0.1, 0.4]]
    sigma = ser.lobe_sigma(sensitivity, [0.02, 0.01])
    assert sigma == pytest.approx([math.hypot(0.01, 0.001), math.hypot(0.004, 0.004)])
    assert ser.lobe_sigma(sensitivity[::-1], [0.01, 0.02]) == pytest.approx(sigma)


def test_lobe_sigma_needs_a_sigma_for_each_device():
    with pytest.raises(ser.RateError):
        ser.lobe_sigma([[0.5, -0.2], [-0.1, 0.4]], [0.02])


def test_smaller_lobe_of_two_equal_independent_lobes():
    mean, sigma = ser.cell_snm([0.4, 0.4], [[0.5, 0.0], [0.0, 0.5]], [0.02, 0.02])
    assert mean == pytest.approx(0.4 - 0.01 / math.sqrt(math.pi))
    assert sigma == pytest.approx(0.01 * math.sqrt(1 - 1 / math.pi))


def test_smaller_lobe_of_unequal_lobes_in_both_orders():
    first = ser.cell_snm([0.4, 0.5], [[0.5, 0.0], [0.0, 0.5]], [0.02, 0.02])
    second = ser.cell_snm([0.5, 0.4], [[0.0, 0.5], [0.5, 0.0]], [0.02, 0.02])
    assert first == pytest.approx(second)
    assert first[0] == pytest.approx(0.4, abs=1e-6) and first[1] == pytest.approx(0.01, rel=1e-3)


def test_bit_fail_from_the_weaker_lobe():
    assert ser.log10_fail([0.1, 0.2], [0.02, 0.02]) == pytest.approx(math.log10(2.8665e-7), abs=0.01)
    assert ser.log10_fail([0.2, 0.1], [0.02, 0.02]) == pytest.approx(ser.log10_fail([0.1, 0.2], [0.02, 0.02]))
    assert ser.log10_fail([0.1, 0.1], [0.02, 0.02]) == pytest.approx(math.log10(2 * 2.8665e-7), abs=0.01)
    assert ser.log10_fail([0.48, 0.48], [0.007, 0.007]) < -500


def test_array_of_cells_fails_more_often():
    assert ser.log10_array(-20.0, 256) == pytest.approx(-20.0 + math.log10(256))
    assert ser.log10_array(-3.0, 256) == pytest.approx(math.log10(1 - (1 - 1e-3) ** 256))


def butterfly(shift_first=0.0, shift_second=0.0):
    forced = np.linspace(0, VDD, 601)
    forward = (forced, VDD * (1 - sigmoid((forced - 0.6 - shift_first) / 0.03)))
    backward = (forced, VDD * (1 - sigmoid((forced - 0.6 - shift_second) / 0.03)))
    return forward, backward


def test_lobes_agree_with_the_bench_measure():
    forward, backward = butterfly(0.05, -0.03)
    lobes = ser.lobes(forward, backward)
    assert min(lobes) == pytest.approx(snm.hold_snm(forward, backward))
    assert lobes[0] != pytest.approx(lobes[1], abs=0.01)
    assert ser.lobes(*butterfly())[0] == pytest.approx(ser.lobes(*butterfly())[1], abs=1e-4)
