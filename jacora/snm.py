import math
import os
import sys
from pathlib import Path

import numpy as np

from jacora import spice

FORWARD = ("snm_forward.dat", "v(xdut.q)", "v(xdut.nq)")      # q forced, nq read
BACKWARD = ("snm_backward.dat", "v(xmirror.nq)", "v(xmirror.q)")  # nq forced, q read
COVERED = 0.95              # of the supply, least span of a forced sweep
POINTS = 2001


class CurveError(ValueError):
    pass


def check(forced, read, name):
    forced, read = np.asarray(forced, dtype=float), np.asarray(read, dtype=float)
    if forced.ndim != 1 or forced.shape != read.shape or forced.size < 3:
        raise CurveError(f"{name} is not a pair of equal curves")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(read))):
        raise CurveError(f"{name} holds a value that is not finite")
    if np.any(np.diff(forced) <= 0):
        raise CurveError(f"the forced node of {name} does not rise steadily")
    return forced, read


def rotated(x, y, name):
    """The curve y(x) in axes turned by 45 degrees, as v over a rising u."""
    u, v = (x - y) / math.sqrt(2), (x + y) / math.sqrt(2)
    if np.any(np.diff(u) <= 0):
        raise CurveError(f"{name} is not a falling transfer curve")
    return u, v


def hold_snm(forward, backward):
    """Side of the largest square in the smaller lobe of the butterfly, in volts.

    forward is (q, nq) with q forced, backward is (nq, q) with nq forced. A latch with
    one lobe missing gets a negative margin.
    """
    q_forced, nq_read = check(*forward, "the forward curve")
    nq_forced, q_read = check(*backward, "the backward curve")
    first = rotated(q_forced, nq_read, "the forward curve")
    second = rotated(q_read[::-1], nq_forced[::-1], "the backward curve")
    low, high = max(first[0][0], second[0][0]), min(first[0][-1], second[0][-1])
    if not low < high:
        raise CurveError("the two curves share no span")
    u = np.linspace(low, high, POINTS)
    gap = np.interp(u, *first) - np.interp(u, *second)
    return min(gap.max(), (-gap).max()) / math.sqrt(2)


def read_curves(folder):
    curves = []
    for file, forced, read in (FORWARD, BACKWARD):
        curves.append(spice.read_table(Path(folder) / file, [forced, read]))
    return curves


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        forward, backward = read_curves(folder)
        top = min(forward[0][-1], backward[0][-1])
        supply = float(os.environ.get("SIGNOFF_VDD", top))
        if top < COVERED * supply:
            raise CurveError(f"the sweeps stop at {top:.3f} V of a {supply:.3f} V supply")
        margin = hold_snm(forward, backward)
    except (CurveError, spice.SimulationError, ValueError) as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"hold_snm_mv = {spice.floor_to(margin * 1e3, 2):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
