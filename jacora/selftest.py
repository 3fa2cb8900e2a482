import os
import sys
from pathlib import Path

import numpy as np

from jacora import rawfile, waveform

HIGH = 0.8      # of VDD
LOW = 0.2
SAMPLE_BEFORE = 1e-9   # a macro pin is read this long before the rising edge that takes it


class SelfTestError(ValueError):
    pass


def logic_level(value, vdd, name):
    if value > HIGH * vdd:
        return 1
    if value < LOW * vdd:
        return 0
    raise SelfTestError(f"{name} is {value:.3f} V, neither low nor high")


def vector(vectors, name):
    try:
        return vectors[f"v({name})"]
    except KeyError:
        raise SelfTestError(f"{name} is not in the run") from None


def level_at(vectors, name, time, vdd):
    return logic_level(float(np.interp(time, vectors["time"], vector(vectors, name))), vdd, name)


def operations(vectors, vdd):
    """Every access that the macro takes, as (write, address, data bit 0), from its
    pins just before each rising clock edge with EN high."""
    time = vectors["time"]
    edges = waveform.crossings(time, vector(vectors, "clk"), 0.5 * vdd, rising=True)
    taken = []
    for edge in edges:
        at = edge - SAMPLE_BEFORE
        if at < time[0] or not level_at(vectors, "mem_en", at, vdd):
            continue
        address = sum(level_at(vectors, f"mem_a{bit}", at, vdd) << bit for bit in range(4))
        taken.append((bool(level_at(vectors, "mem_we", at, vdd)), address, level_at(vectors, "mem_d0", at, vdd)))
    return taken


def result(vectors, vdd):
    """The controller's outputs at the end of the run."""
    end = float(vectors["time"][-1])
    done = level_at(vectors, "test_done", end, vdd)
    passed = level_at(vectors, "test_pass", end, vdd)
    address = sum(level_at(vectors, f"fail_addr{bit}", end, vdd) << bit for bit in range(4))
    return done, passed, address


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        vectors = rawfile.read(folder / "march.raw")
        taken = operations(vectors, vdd)
        done, passed, address = result(vectors, vdd)
    except (OSError, ValueError) as error:
        sys.exit(f"selftest: {error}")
    print(f"march_operations = {len(taken)}")
    print(f"march_reads = {sum(1 for write, _, _ in taken if not write)}")
    print(f"march_done = {done}")
    print(f"march_pass = {passed}")
    print(f"march_fail_address = {address}")


if __name__ == "__main__":
    main()
