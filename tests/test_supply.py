import numpy as np
import pytest

from jacora.sequence import ALL_CELLS, cell_path
from jacora.supply import ARRAY, SupplyError, mean_current, supply_figures

VDD = 1.2


def resolved_cells(times):
    vectors = {}
    for row, column in ALL_CELLS:
        path = cell_path(ARRAY, row, column)
        vectors[f"v({path}.q)"] = np.full_like(times, VDD)
        vectors[f"v({path}.nq)"] = np.zeros_like(times)
    return vectors


def test_mean_of_a_square_wave_on_an_uneven_grid():
    times = np.sort(np.concatenate((np.linspace(0, 100e-9, 1001), [33.3e-9, 61.7e-9])))
    current = np.where((times % 20e-9) < 5e-9, 40e-6, 0.0)
    assert mean_current(times, current, 20e-9, 100e-9) == pytest.approx(10e-6, rel=0.02)


def test_supply_current_has_its_sign_and_unresolved_cells_are_counted():
    times = np.linspace(0, 200e-9, 201)
    vectors = {"time": times, "i(vdd)": np.full_like(times, -150e-9)}
    vectors.update(resolved_cells(times))
    middle = cell_path(ARRAY, 4, 9)
    vectors[f"v({middle}.q)"] = np.full_like(times, 0.6)
    vectors[f"v({middle}.nq)"] = np.full_like(times, 0.55)
    current, unresolved, _ = supply_figures(vectors, 100e-9, 200e-9, VDD)
    assert current == pytest.approx(150e-9)
    assert unresolved == 1


def test_window_outside_the_run_fails():
    times = np.linspace(0, 100e-9, 11)
    with pytest.raises(SupplyError):
        mean_current(times, np.zeros_like(times), 50e-9, 150e-9)


def test_missing_supply_or_cell_fails():
    times = np.linspace(0, 200e-9, 21)
    with pytest.raises(SupplyError, match="i\\(vdd\\)"):
        supply_figures({"time": times}, 100e-9, 200e-9, VDD)
    vectors = {"time": times, "i(vdd)": np.zeros_like(times)}
    with pytest.raises(SupplyError, match="not saved"):
        supply_figures(vectors, 100e-9, 200e-9, VDD)


def test_block_currents_add_up_and_keep_their_names():
    times = np.linspace(0, 200e-9, 201)
    vectors = {"time": times, "i(vdd_control)": np.full_like(times, -30e-9),
               "i(vdd_array)": np.full_like(times, -5e-9)}
    vectors.update(resolved_cells(times))
    current, _, currents = supply_figures(vectors, 100e-9, 200e-9, VDD, ("vdd_control", "vdd_array"))
    assert current == pytest.approx(35e-9)
    assert currents["vdd_control"] == pytest.approx(30e-9)
    assert currents["vdd_array"] == pytest.approx(5e-9)


def test_missing_block_source_fails():
    times = np.linspace(0, 200e-9, 21)
    vectors = {"time": times, "i(vdd_control)": np.zeros_like(times)}
    vectors.update(resolved_cells(times))
    with pytest.raises(SupplyError, match="vdd_array"):
        supply_figures(vectors, 100e-9, 200e-9, VDD, ("vdd_control", "vdd_array"))
