from pathlib import Path

import pytest

from jacora.figures import FigureError, ratio_plot, row_values

CASES = Path(__file__).parent / "cases"
FIVE = {"tt": 1.85, "ss": 1.84, "ff": 2.0, "sf": 2.3, "fs": 1.7}


def test_ratio_plot_is_written(tmp_path):
    ratio_plot({"qcrit_ratio": FIVE, "qcrit_ratio_nq": FIVE}, tmp_path / "ratio.png")
    assert (tmp_path / "ratio.png").stat().st_size > 1000


def test_a_corner_missing_fails(tmp_path):
    partial = {corner: value for corner, value in FIVE.items() if corner != "fs"}
    with pytest.raises(FigureError, match="fs"):
        ratio_plot({"qcrit_ratio": partial}, tmp_path / "ratio.png")


def test_a_run_without_the_ratio_fails(tmp_path):
    with pytest.raises(FigureError):
        ratio_plot({"qcrit_ratio_nq": FIVE}, tmp_path / "ratio.png")


def test_a_garbled_value_fails():
    with pytest.raises(FigureError):
        row_values(CASES / "figures_garbled.csv")
