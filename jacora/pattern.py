import os
import sys
from pathlib import Path

import numpy as np

from jacora import rawfile
from jacora.sequence import (BITS, PERIOD, WORDS, cell_path, checked_cells,
                             pattern_accesses, rise_time)

ARRAY = "xmacro.xarray.xpattern"
SAMPLE_BEFORE = 0.5e-9           # before the next rising edge
LOAD_CELL_BIT = 1                # a load cell always reads as a one
OUTPUT_HIGH = 0.9
OUTPUT_LOW = 0.1
CELL_SPLIT = 0.9
PLATE_FOLLOW = 0.1


class PatternError(ValueError):
    pass


def node(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def vector(vectors, name):
    try:
        return vectors[name]
    except KeyError:
        raise PatternError(f"vector {name} is missing") from None


def value_at(vectors, name, time):
    times = vectors["time"]
    if time > times[-1] or time < times[0]:
        raise PatternError(f"{name} has no data at {time * 1e9:.2f} ns")
    return float(np.interp(time, times, vector(vectors, name)))


def crossing(times, values, level, rising, start, stop):
    """First time in [start, stop] where values cross level in the given direction."""
    inside = np.nonzero((times >= start) & (times <= stop))[0]
    if inside.size < 2:
        return None
    section = values[inside] - level
    before = section[:-1]
    after = section[1:]
    hits = np.nonzero((before < 0) & (after >= 0))[0] if rising \
        else np.nonzero((before > 0) & (after <= 0))[0]
    if hits.size == 0:
        return None
    first = inside[hits[0]]
    t0, t1 = times[first], times[first + 1]
    v0, v1 = values[first] - level, values[first + 1] - level
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def is_checked(row, column):
    return row == WORDS - 1 or column == BITS - 1


def analyse(vectors, accesses, vdd):
    vectors = {node(name): values for name, values in vectors.items()}
    times = vector(vectors, "time")
    clock = vector(vectors, "clk")
    memory = {}
    last_read = {}
    counts = {"read_errors": 0, "q_hold_errors": 0, "cell_errors": 0}
    access_times = []

    for cycle, access in enumerate(accesses):
        rise = rise_time(cycle)
        sample = rise_time(cycle + 1) - SAMPLE_BEFORE
        if sample > times[-1]:
            raise PatternError(f"the run ends before cycle {cycle} is sampled")

        if access.write and access.enable:
            memory[access.address] = access.data

        # CELLS
        for row, column in checked_cells():
            if row not in memory:
                continue
            expected = (memory[row] >> column) & 1
            path = cell_path(ARRAY, row, column)
            q = value_at(vectors, f"{path}.q", sample)
            nq = value_at(vectors, f"{path}.nq", sample)
            qc = value_at(vectors, f"{path}.qc", sample)
            nqc = value_at(vectors, f"{path}.nqc", sample)
            split = (q - nq) if expected else (nq - q)
            if split < CELL_SPLIT * vdd or abs(qc - q) > PLATE_FOLLOW * vdd \
                    or abs(nqc - nq) > PLATE_FOLLOW * vdd:
                counts["cell_errors"] += 1

        # OUTPUTS
        clock_edge = None
        for bit in range(BITS):
            level = value_at(vectors, f"q{bit}", sample)
            if access.write or not access.enable:
                if bit in last_read and not sampled_as(level, last_read[bit], vdd):
                    counts["q_hold_errors"] += 1
                continue

            if is_checked(access.address, bit):
                if access.address not in memory:
                    raise PatternError(f"cycle {cycle} reads word {access.address} before writing it")
                expected = (memory[access.address] >> bit) & 1
            else:
                expected = LOAD_CELL_BIT
            toggles = bit in last_read and last_read[bit] != expected
            last_read[bit] = expected
            if not is_checked(access.address, bit):
                continue
            if not sampled_as(level, expected, vdd):
                counts["read_errors"] += 1
            if not toggles:
                continue

            if clock_edge is None:
                clock_edge = crossing(times, clock, vdd / 2, True, rise - PERIOD / 4, rise + PERIOD / 4)
                if clock_edge is None:
                    raise PatternError(f"no rising clock edge near {rise * 1e9:.2f} ns")
            edge = crossing(times, vector(vectors, f"q{bit}"), vdd / 2, bool(expected),
                            clock_edge, sample)
            if edge is None:
                raise PatternError(f"Q{bit} does not toggle in the read of cycle {cycle}")
            access_times.append(edge - clock_edge)

    if not access_times:
        raise PatternError("no read toggled a checked output")
    figures = dict(counts)
    figures["bit_errors"] = sum(counts.values())
    figures["read_access_ns"] = max(access_times) * 1e9
    figures["timed_reads"] = len(access_times)
    return figures


def sampled_as(level, bit, vdd):
    return level > OUTPUT_HIGH * vdd if bit else level < OUTPUT_LOW * vdd


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        figures = analyse(rawfile.read(folder / "pattern.raw"), pattern_accesses(), vdd)
    except (OSError, ValueError) as error:
        sys.exit(f"pattern: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
