import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.special import log_ndtr, ndtr

from jacora import snm

QS_POINTS = (1, 2, 5, 10, 20)       # fC
QS_SWEEP = np.arange(1.0, 20.5, 0.5)
LN10 = math.log(10.0)


class RateError(ValueError):
    pass


# UPSET RATE
def relative_rate(hardened, reference, charge_scale):
    """SER of the hardened cell over the open-gate cell, exp(-(Q_h - Q_o) / Q_s)."""
    values = np.asarray([hardened, reference, charge_scale], dtype=float)
    if not np.all(np.isfinite(values)) or hardened <= 0 or reference <= 0:
        raise RateError(f"critical charges {hardened} and {reference} fC are not both positive")
    if not charge_scale > 0:
        raise RateError(f"the charge scale {charge_scale} fC is not positive")
    return math.exp(-(hardened - reference) / charge_scale)


# HOLD SNM SPREAD
def lobes(forward, backward):
    """Sides of the largest squares in both lobes of the butterfly, in V, as snm.hold_snm finds them."""
    q_forced, nq_read = snm.check(*forward, "the forward curve")
    nq_forced, q_read = snm.check(*backward, "the backward curve")
    first = snm.rotated(q_forced, nq_read, "the forward curve")
    second = snm.rotated(q_read[::-1], nq_forced[::-1], "the backward curve")
    low, high = max(first[0][0], second[0][0]), min(first[0][-1], second[0][-1])
    if not low < high:
        raise snm.CurveError("the two curves share no span")
    u = np.linspace(low, high, snm.POINTS)
    gap = np.interp(u, *first) - np.interp(u, *second)
    return gap.max() / math.sqrt(2), (-gap).max() / math.sqrt(2)


def lobe_sigma(sensitivity, sigma_vt):
    """Sigma of each lobe, the root sum of squares of dSNM/dVt times sigma_Vt over the devices."""
    sensitivity, sigma_vt = np.asarray(sensitivity, dtype=float), np.asarray(sigma_vt, dtype=float)
    if sensitivity.ndim != 2 or sensitivity.shape[0] != sigma_vt.size or sigma_vt.size == 0:
        raise RateError("the sensitivities and the threshold sigmas do not pair up device by device")
    if not (np.all(np.isfinite(sensitivity)) and np.all(np.isfinite(sigma_vt)) and np.all(sigma_vt >= 0)):
        raise RateError("a sensitivity or a threshold sigma is not finite")
    return np.sqrt(np.sum((sensitivity * sigma_vt[:, None]) ** 2, axis=0))


def cell_snm(nominal, sensitivity, sigma_vt):
    """Mean and sigma of the smaller lobe, for two jointly normal lobes (Clark's moments of a minimum)."""
    first, second = (float(value) for value in nominal)
    spread = lobe_sigma(sensitivity, sigma_vt)
    scaled = np.asarray(sensitivity, dtype=float) * np.asarray(sigma_vt, dtype=float)[:, None]
    covariance = float(np.sum(scaled[:, 0] * scaled[:, 1]))
    theta = math.sqrt(max(spread[0] ** 2 + spread[1] ** 2 - 2 * covariance, 0.0))
    if theta == 0:
        return min(first, second), float(spread[0])
    alpha = (first - second) / theta
    density = math.exp(-alpha * alpha / 2) / math.sqrt(2 * math.pi)
    below, above = ndtr(-alpha), ndtr(alpha)
    mean = first * below + second * above - theta * density
    square = (first ** 2 + spread[0] ** 2) * below + (second ** 2 + spread[1] ** 2) * above \
        - (first + second) * theta * density
    return mean, math.sqrt(max(square - mean ** 2, 0.0))


def log10_fail(nominal, spread):
    """log10 of the chance that either lobe closes, each lobe normal about its nominal."""
    nominal, spread = np.asarray(nominal, dtype=float), np.asarray(spread, dtype=float)
    if nominal.shape != (2,) or spread.shape != (2,) or not np.all(spread > 0):
        raise RateError("each lobe needs a nominal margin and a positive sigma")
    return float(np.logaddexp(*log_ndtr(-nominal / spread)) / LN10)


def log10_array(log10_cell, bits):
    """log10 of the chance that any of bits independent cells fails."""
    if log10_cell < -12:
        return log10_cell + math.log10(bits)
    return math.log10(-math.expm1(bits * math.log1p(-10 ** log10_cell)))


# FIGURES OF THE MODEL BENCH
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
CHARGES = ("qcrit_model_q_fc", "qcrit_open_model_q_fc", "qcrit_model_nq_fc", "qcrit_open_model_nq_fc")
ORDER = ("tt", "ss", "ff", "sf", "fs")


def read_log(path):
    """The critical charges that one run of the model bench printed, by name."""
    figures = {name: float(value) for name, value in FIGURE.findall(Path(path).read_text())}
    missing = [name for name in CHARGES if name not in figures]
    if missing:
        raise RateError(f"{path} gives no {missing[0]}")
    return figures


def worst_pair(figures):
    """Hardened and open charges of the polarity with the lower hardened charge, on a tie the smaller gain."""
    pairs = [(figures["qcrit_model_q_fc"], figures["qcrit_open_model_q_fc"]),
             (figures["qcrit_model_nq_fc"], figures["qcrit_open_model_nq_fc"])]
    return min(pairs, key=lambda pair: (pair[0], -pair[1]))


def main(argv):
    if len(argv) < 3:
        print("usage: python -m jacora.ser PNG RUN_LOG...  (each log under a folder named for its corner)",
              file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        pairs = {Path(path).parent.name: worst_pair(read_log(path)) for path in argv[2:]}
    except (RateError, OSError) as error:
        print(f"ser: {error}", file=sys.stderr)
        return 1
    corners = sorted(pairs, key=lambda name: ORDER.index(name) if name in ORDER else len(ORDER))
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for name in corners:
        rates = [relative_rate(*pairs[name], scale) for scale in QS_SWEEP]
        axes.semilogy(QS_SWEEP, rates, label=f"{name} ({pairs[name][0]:.1f} / {pairs[name][1]:.1f} fC)")
    axes.set_xlabel("Qs (fC)")
    axes.set_ylabel("SER hardened / SER open")
    axes.set_title("Relative upset rate, model")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(argv[1])

    print("Qs (fC) | " + " | ".join(corners))
    for scale in QS_POINTS:
        print(f"{scale} | " + " | ".join(f"{relative_rate(*pairs[name], scale):.3g}" for name in corners))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
