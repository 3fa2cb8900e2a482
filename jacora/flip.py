import numpy as np

SETTLE = 50e-9  # after the pulse, because regeneration near the trip point takes nanoseconds at ss
SPLIT = 0.8     # of VDD


class Unsettled(ValueError):
    pass


def flipped(struck, far, vdd):
    """Whether the struck node, low before the pulse, now holds the cell high, from the settled node voltages."""
    split = struck - far
    if not np.isfinite(split) or not vdd > 0:
        raise Unsettled(f"no decision from struck node {struck}, far node {far}, vdd = {vdd}")
    if abs(split) <= SPLIT * vdd:
        raise Unsettled(f"the split {split:.4g} V is within {SPLIT:g} VDD of zero, so the cell has not settled")
    return bool(split > 0)


def flipped_after(time, struck, far, pulse_end, vdd):
    """The same decision from waveforms, taken SETTLE after the end of the pulse."""
    time, struck, far = (np.asarray(values, dtype=float) for values in (time, struck, far))
    if not (time.shape == struck.shape == far.shape) or time.size < 2 or np.any(np.diff(time) <= 0):
        raise Unsettled("the waveform is not a rising time axis with both storage nodes beside it")
    at = pulse_end + SETTLE
    if time[-1] < at or time[0] > pulse_end:
        raise Unsettled(f"the waveform spans {time[0]:.4g} s to {time[-1]:.4g} s, not the pulse end to {at:.4g} s")
    return flipped(float(np.interp(at, time, struck)), float(np.interp(at, time, far)), vdd)
