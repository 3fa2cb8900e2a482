import numpy as np

SETTLE = 50e-9  # after the pulse, because regeneration near the trip point takes nanoseconds at ss
SPLIT = 0.8     # of VDD


class Unsettled(ValueError):
    pass


def flipped(q, nq, vdd):
    """Whether a cell that held q = 0 now holds q = 1, from its settled node voltages."""
    split = q - nq
    if not np.isfinite(split) or not vdd > 0:
        raise Unsettled(f"no decision from q = {q}, nq = {nq}, vdd = {vdd}")
    if abs(split) <= SPLIT * vdd:
        raise Unsettled(f"q - nq = {split:.4g} V is within {SPLIT:g} VDD of zero, so the cell has not settled")
    return bool(split > 0)


def flipped_after(time, q, nq, pulse_end, vdd):
    """The same decision from waveforms, taken SETTLE after the end of the pulse."""
    time, q, nq = (np.asarray(values, dtype=float) for values in (time, q, nq))
    if not (time.shape == q.shape == nq.shape) or time.size < 2 or np.any(np.diff(time) <= 0):
        raise Unsettled("the waveform is not a rising time axis with q and nq beside it")
    at = pulse_end + SETTLE
    if time[-1] < at or time[0] > pulse_end:
        raise Unsettled(f"the waveform spans {time[0]:.4g} s to {time[-1]:.4g} s, not the pulse end to {at:.4g} s")
    return flipped(float(np.interp(at, time, q)), float(np.interp(at, time, nq)), vdd)
