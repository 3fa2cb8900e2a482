import os
import sys
from pathlib import Path

import numpy as np

from jacora import rawfile
from jacora.netlists import SUPPLY_BLOCKS
from jacora.sequence import ALL_CELLS, cell_path, power_accesses, rise_time

ARRAY = "xmacro.xarray"
RESOLVED = 0.8                   # of VDD between q and nq
POWER_SETTLE_CYCLES = 2
STANDBY_WINDOW = (50e-6, 90e-6)   # after the uic start has settled, see benches/leakage.sp


class SupplyError(ValueError):
    pass


def mean_current(times, current, start, stop):
    if start < times[0] or stop > times[-1] or stop <= start:
        raise SupplyError(f"window {start * 1e9:.1f} to {stop * 1e9:.1f} ns is outside the run")
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    values = np.interp(grid, times, current)
    return float(np.trapezoid(values, grid) / (stop - start))


def unresolved_cells(vectors, time, vdd):
    count = 0
    for row, column in ALL_CELLS:
        path = cell_path(ARRAY, row, column)
        try:
            q = vectors[f"v({path}.q)"]
            nq = vectors[f"v({path}.nq)"]
        except KeyError:
            raise SupplyError(f"{path} is not saved") from None
        split = np.interp(time, vectors["time"], q - nq)
        if abs(split) < RESOLVED * vdd:
            count += 1
    return count


def source_currents(vectors, sources, start, stop):
    """Mean current that each supply source delivers over the window, by source name."""
    currents = {}
    for source in sources:
        try:
            times = vectors["time"]
            current = -vectors[f"i({source})"]
        except KeyError as missing:
            raise SupplyError(f"vector {missing} is missing") from None
        currents[source] = mean_current(times, current, start, stop)
    return currents


def supply_figures(vectors, start, stop, vdd, sources=("vdd",)):
    currents = source_currents(vectors, sources, start, stop)
    return sum(currents.values()), unresolved_cells(vectors, start, vdd), currents


def main(argv):
    if len(argv) != 2 or argv[1] not in ("power", "standby"):
        sys.exit("usage: python -m jacora.supply {power|standby}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    if argv[1] == "power":
        window = (rise_time(POWER_SETTLE_CYCLES), rise_time(len(power_accesses())))
        name, unit, scale = "supply_current", "ua", 1e6
    else:
        window = STANDBY_WINDOW
        name, unit, scale = "standby", "na", 1e9
    sources = tuple(f"vdd_{block}" for block in SUPPLY_BLOCKS)
    try:
        current, unresolved, currents = supply_figures(rawfile.read(folder / "supply.raw"), *window, vdd, sources)
    except (OSError, ValueError) as error:
        sys.exit(f"supply: {error}")
    print(f"{name}_{unit} = {current * scale:.6g}")
    for block in SUPPLY_BLOCKS:
        print(f"{name}_{block}_{unit} = {currents[f'vdd_{block}'] * scale:.6g}")
    print(f"unresolved_cells = {unresolved}")


if __name__ == "__main__":
    main(sys.argv)
