import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jacora import snm
from jacora.snm import CurveError, hold_snm

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
VDD = 1.2


def step_inverter(threshold, width=1e-4):
    """An inverter that is ideal but for a short linear fall around its threshold."""
    forced = np.union1d(np.linspace(0.0, VDD, 1201), [threshold - width / 2, threshold + width / 2])
    return forced, np.interp(forced, [0.0, threshold - width / 2, threshold + width / 2, VDD], [VDD, VDD, 0.0, 0.0])


def test_skewed_step_inverters():
    # Lobes of min(0.5, 1.2 - 0.4) and min(1.2 - 0.5, 0.4), so the smaller one is 0.4 V.
    forward, backward = step_inverter(0.5), step_inverter(0.4)
    assert hold_snm(forward, backward) == pytest.approx(0.4, abs=2e-3)
    assert hold_snm(backward, forward) == pytest.approx(0.4, abs=2e-3)


def test_lobes_are_not_averaged():
    forward, backward = step_inverter(0.3), step_inverter(0.3)
    assert hold_snm(forward, backward) == pytest.approx(0.3, abs=2e-3)


def test_smaller_lobe_on_the_other_side():
    # Lobes of min(0.5, 1.2 - 0.9) and min(1.2 - 0.5, 0.9), so the smaller one is 0.3 V.
    forward, backward = step_inverter(0.5), step_inverter(0.9)
    assert hold_snm(forward, backward) == pytest.approx(0.3, abs=2e-3)
    assert hold_snm(backward, forward) == pytest.approx(0.3, abs=2e-3)


def test_missing_lobe_is_negative():
    forward = (np.linspace(0.0, VDD, 101), np.full(101, 0.2))
    assert hold_snm(forward, step_inverter(0.6)) <= 0


def test_falling_sweep_fails():
    forced, read = step_inverter(0.6)
    with pytest.raises(CurveError, match="rise"):
        hold_snm((forced[::-1], read[::-1]), step_inverter(0.6))


def test_nan_fails():
    forced, read = step_inverter(0.6)
    read = read.copy()
    read[40] = math.nan
    with pytest.raises(CurveError, match="finite"):
        hold_snm(step_inverter(0.6), (forced, read))


def write_curves(folder, forward, backward):
    for (file, forced_name, read_name), (forced, read) in zip((snm.FORWARD, snm.BACKWARD), (forward, backward)):
        lines = [f"v-sweep {forced_name} {read_name}"]
        lines += [f"{x:.6e} {x:.6e} {y:.6e}" for x, y in zip(forced, read)]
        (folder / file).write_text("\n".join(lines) + "\n")


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "jacora.snm"], cwd=ROOT, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def test_post_prints_the_margin(tmp_path):
    write_curves(tmp_path, step_inverter(0.5), step_inverter(0.4))
    done = post(tmp_path)
    assert done.returncode == 0, done.stdout
    value = float(done.stdout.split("hold_snm_mv =")[1])
    assert value == pytest.approx(400, abs=2)


def test_post_fails_on_a_missing_file(tmp_path):
    write_curves(tmp_path, step_inverter(0.5), step_inverter(0.4))
    (tmp_path / snm.BACKWARD[0]).unlink()
    done = post(tmp_path)
    assert done.returncode != 0
    assert "hold_snm_mv" not in done.stdout


def test_post_fails_on_a_short_sweep(tmp_path):
    forced, read = step_inverter(0.5)
    keep = forced < 0.8
    write_curves(tmp_path, (forced[keep], read[keep]), step_inverter(0.4))
    done = post(tmp_path)
    assert done.returncode != 0
    assert "stop at" in done.stdout


def test_post_fails_on_garbled_files():
    for case in sorted((CASES / "snm_garbled").iterdir()):
        done = post(case)
        assert done.returncode != 0, case.name
        assert "hold_snm_mv" not in done.stdout, case.name
