import os
import sys

import numpy as np

from jacora import spice
from jacora.waveform import crossings

COLUMNS = ["time", "v(clk)", "v(en)", "v(we)", "v(d0)", "v(sae)", "v(wwl)",
           "v(xdut.q)", "v(xdut.nq)", "v(xdut.qc)", "v(xdut.nqc)",
           "v(rbl)", "v(rblb)", "v(q)", "v(vdd)"]
# The read enables' timing, printed where the data has them (the bench saves
# them; the test cases without them still give every other figure).
CHAIN = ["v(rwl)", "v(xctl.sae_tap)"]
DATA_FILE = "read_margin.dat"
SAMPLE_BEFORE_EDGE = 1e-9
COMPLETE_FRACTION = 0.9


def load(path):
    present = []
    if os.path.isfile(path):
        header = [word.lower() for word in open(path).readline().split()]
        present = [name for name in CHAIN if name in header]
    columns = spice.read_table(path, COLUMNS + present)
    if columns[0].size < 10:
        raise ValueError(f"{path}: {columns[0].size} rows")
    if np.any(np.diff(columns[0]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return dict(zip(COLUMNS + present, columns))


def first_rise(data, name, start, stop, half):
    if name not in data:
        return None
    edges = crossings(data["time"], data[name], half, rising=True)
    edges = edges[(edges > start) & (edges < stop)]
    return float(edges[0]) if edges.size else None


def value_at(data, name, when):
    return float(np.interp(when, data["time"], data[name]))


def completion(data, start, stop, bit, vdd):
    # the time after which both node pairs stay split the new way until stop
    time = data["time"]
    sign = 1.0 if bit else -1.0
    inside = (time >= start) & (time <= stop)
    latch = sign * (data["v(xdut.q)"] - data["v(xdut.nq)"])[inside]
    plates = sign * (data["v(xdut.qc)"] - data["v(xdut.nqc)"])[inside]
    good = (latch > COMPLETE_FRACTION * vdd) & (plates > COMPLETE_FRACTION * vdd)
    if not good[-1]:
        return None
    bad = np.nonzero(~good)[0]
    if bad.size == 0:
        return time[inside][0]
    return time[inside][bad[-1] + 1]


def write_end_rise(data, start, stop, bit):
    # Largest rise of the node written low above its level at start, the
    # write's completion or WWL falling, whichever comes first. The latches
    # can only disturb the cell after that, up to the next access.
    node = "v(xdut.nq)" if bit else "v(xdut.q)"
    time = data["time"]
    inside = (time > start) & (time < stop)
    window = np.concatenate(([value_at(data, node, start)], data[node][inside],
                             [value_at(data, node, stop)]))
    return float(np.max(window) - window[0])


def access_time(data, start, stop, bit, half):
    # CLK to Q of a read that must toggle Q, the whole cycle where Q never gets there
    if (value_at(data, "v(q)", start) > half) == bit:
        return None
    edges = crossings(data["time"], data["v(q)"], half, rising=bit)
    edges = edges[(edges > start) & (edges < stop)]
    return float((edges[0] if edges.size else stop) - start)


def analyse(data):
    time = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    if vdd <= 0:
        raise ValueError("supply is not positive")
    half = vdd / 2
    edges = crossings(time, data["v(clk)"], half, rising=True)
    if edges.size < 2:
        raise ValueError("fewer than two rising clock edges")
    period = float(np.median(np.diff(edges)))
    ends = np.append(edges[1:], edges[-1] + period)
    if ends[-1] > time[-1] + 1e-12:
        raise ValueError("the data stops before the last access ends")

    writes, reads, stored = [], [], None
    for start, stop in zip(edges, ends):
        if value_at(data, "v(en)", start) < half:
            continue
        if value_at(data, "v(we)", start) > half:
            bit = value_at(data, "v(d0)", start) > half
            wwl_fall = crossings(time, data["v(wwl)"], half, rising=False)
            wwl_fall = wwl_fall[(wwl_fall > start) & (wwl_fall < stop)]
            if wwl_fall.size == 0:
                raise ValueError(f"write at {start * 1e9:.2f} ns: WWL never falls")
            done = completion(data, start, wwl_fall[0], bit, vdd)
            if done is None:
                late = completion(data, wwl_fall[0], stop, bit, vdd)
                done = stop if late is None else late
                if late is None:
                    print(f"write at {start * 1e9:.2f} ns: not complete by the next edge")
            rise = write_end_rise(data, min(done, wwl_fall[0]), stop, bit)
            writes.append((start, bit, done, wwl_fall[0], rise))
            stored = bit
        else:
            if stored is None:
                raise ValueError(f"read at {start * 1e9:.2f} ns comes before any write")
            sae_rise = crossings(time, data["v(sae)"], half, rising=True)
            sae_rise = sae_rise[(sae_rise > start) & (sae_rise < stop)]
            if sae_rise.size == 0:
                raise ValueError(f"read at {start * 1e9:.2f} ns: SAE never rises")
            split = abs(value_at(data, "v(rbl)", sae_rise[0])
                        - value_at(data, "v(rblb)", sae_rise[0]))
            high = "v(rbl)" if stored else "v(rblb)"
            after = (time >= sae_rise[0]) & (time < stop)
            high_low = float(np.min(data[high][after]))
            output = value_at(data, "v(q)", stop - SAMPLE_BEFORE_EDGE)
            valid = abs(output - half) > 0.3 * vdd
            access = access_time(data, start, stop, stored, half)
            rwl = first_rise(data, "v(rwl)", start, stop, half)
            tap = first_rise(data, "v(xctl.sae_tap)", start, stop, half)
            chain = {"clk_to_rwl_ns": None if rwl is None else rwl - start,
                     "clk_to_sae_ns": sae_rise[0] - start,
                     "sae_tap_to_sae_ns": None if tap is None else sae_rise[0] - tap}
            reads.append((start, stored, split, valid and (output > half) == stored, access, high_low, chain))

    for bit in (False, True):
        if not any(entry[1] == bit for entry in writes):
            raise ValueError(f"no write of {int(bit)}")
        if not any(entry[1] == bit for entry in reads):
            raise ValueError(f"no read of {int(bit)}")
    return writes, reads


def report(writes, reads):
    for start, bit, done, wwl_fall, rise in writes:
        print(f"write {int(bit)} at {start * 1e9:.2f} ns: complete at "
              f"{(done - start) * 1e9:.3f} ns, WWL falls at {(wwl_fall - start) * 1e9:.3f} ns, "
              f"low node rises {rise * 1e3:.1f} mV after")
    for start, bit, split, correct, access, _, _ in reads:
        timing = "not timed" if access is None else f"CLK to Q {access * 1e9:.3f} ns"
        print(f"read {int(bit)} at {start * 1e9:.2f} ns: split {split * 1e3:.1f} mV, "
              f"{timing}, {'correct' if correct else 'wrong'}")
    timed = [entry[4] for entry in reads if entry[4] is not None]
    if not timed:
        raise ValueError("no read toggles Q")
    figures = {
        "split_mv": min(entry[2] for entry in reads) * 1e3,
        "write_slack_ns": min(entry[3] - entry[2] for entry in writes) * 1e9,
        "write_complete_ns": max(entry[2] - entry[0] for entry in writes) * 1e9,
        "write_end_rise_mv": max(entry[4] for entry in writes) * 1e3,
        "read_errors": sum(1 for entry in reads if not entry[3]),
        "clk_to_q_ns": max(timed) * 1e9,
        "high_bitline_min_v": min(entry[5] for entry in reads),
    }
    # the read enables, the slowest read's
    for name in reads[0][6]:
        values = [entry[6][name] for entry in reads]
        if all(value is not None for value in values):
            figures[name] = max(values) * 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return figures


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], DATA_FILE)
    else:
        print("no data file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        report(*analyse(load(path)))
    except (OSError, ValueError, spice.SimulationError) as error:
        print(f"read_margin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
