import os
import sys
from pathlib import Path

import numpy as np

from jacora import rawfile
from jacora.waveform import crossings

INPUT_LEAD = 50e-12              # input is read this long before SAE rises
RESOLVED = 0.3                   # of the SAE swing, Q's least distance from mid-rail
MIN_STEPS = 10
# At ss the previous decision's kickback shifts the sampled input by up to
# half a step where the decision changes (0.25 mV of 0.5 mV steps).
STEP_RATIO = 2.0


class OffsetError(ValueError):
    pass


def decisions(times, sae, rbl, rblb, q):
    """Input and decision of every SAE pulse that is followed by another."""
    low, high = float(np.min(sae)), float(np.max(sae))
    swing = high - low
    if swing <= 0:
        raise OffsetError("SAE never switches")
    level = low + swing / 2
    rises = crossings(times, sae, level, rising=True)
    falls = crossings(times, sae, level, rising=False)

    inputs, outputs = [], []
    for start, following in zip(rises[:-1], rises[1:]):
        ends = falls[(falls > start) & (falls < following)]
        if ends.size != 1:
            raise OffsetError(f"SAE pulse at {start * 1e9:.3f} ns has {ends.size} falling edges")
        if start - INPUT_LEAD < times[0]:
            raise OffsetError(f"SAE pulse at {start * 1e9:.3f} ns comes before the input is known")
        sample = (ends[0] + following) / 2
        value = float(np.interp(sample, times, q))
        if abs(value - level) < RESOLVED * swing:
            raise OffsetError(f"Q is {value:.3f} V at {sample * 1e9:.3f} ns, not resolved")
        inputs.append(float(np.interp(start - INPUT_LEAD, times, rbl - rblb)))
        outputs.append(value > level)
    return np.array(inputs), np.array(outputs, dtype=bool)


def similar(step, following):
    """Steps of one sign whose sizes differ by at most a factor of STEP_RATIO."""
    if step == 0 or step * following <= 0:
        return False
    return max(abs(step), abs(following)) <= STEP_RATIO * min(abs(step), abs(following))


def sweeps(inputs):
    """Index ranges of the runs of at least MIN_STEPS similar steps of one sign."""
    steps = np.diff(inputs)
    runs = []
    start = 0
    while start < steps.size:
        stop = start
        while stop + 1 < steps.size and similar(steps[stop], steps[stop + 1]):
            stop += 1
        if stop - start + 1 >= MIN_STEPS:
            runs.append((start, stop + 2))
        start = stop + 1
    return runs


def sweep_offset(inputs, outputs):
    """Input at which one monotonic sweep changes its decision, midway between two steps."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=bool)
    if inputs.size < 2 or inputs.size != outputs.size:
        raise OffsetError("a sweep needs at least two decisions with one input each")
    steps = np.diff(inputs)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise OffsetError("the sweep is not monotonic")

    # RBL above RBLB must give Q = 1, so the highest input decides 1.
    rising = steps[0] > 0
    first, last = (False, True) if rising else (True, False)
    if outputs[0] != first or outputs[-1] != last:
        raise OffsetError(f"the sweep from {inputs[0] * 1e3:.2f} to {inputs[-1] * 1e3:.2f} mV "
                          f"decides {int(outputs[0])} then {int(outputs[-1])}, "
                          f"expected {int(first)} then {int(last)}")
    changes = np.nonzero(outputs[1:] != outputs[:-1])[0]
    if changes.size != 1:
        raise OffsetError(f"the sweep changes its decision {changes.size} times")
    index = changes[0]
    return float((inputs[index] + inputs[index + 1]) / 2)


def offset_figures(vectors):
    try:
        times = vectors["time"]
        signals = [vectors[name] for name in ("v(sae)", "v(rbl)", "v(rblb)", "v(q)")]
    except KeyError as missing:
        raise OffsetError(f"vector {missing} is not saved") from None
    inputs, outputs = decisions(times, *signals)

    found = {}
    for start, stop in sweeps(inputs):
        direction = "up" if inputs[stop - 1] > inputs[start] else "down"
        if direction in found:
            raise OffsetError(f"more than one {direction} sweep")
        found[direction] = sweep_offset(inputs[start:stop], outputs[start:stop])
    if set(found) != {"up", "down"}:
        raise OffsetError(f"expected one up and one down sweep, found {sorted(found) or 'none'}")

    offset = (found["up"] + found["down"]) / 2
    return {
        "offset_mv": 1e3 * offset,
        "offset_magnitude_mv": 1e3 * abs(offset),
        "offset_up_mv": 1e3 * found["up"],
        "offset_down_mv": 1e3 * found["down"],
        "hysteresis_mv": 1e3 * (found["up"] - found["down"]),
        "hysteresis_magnitude_mv": 1e3 * abs(found["up"] - found["down"]),
    }


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "sa_offset.raw"
    try:
        figures = offset_figures(rawfile.read(path))
    except (OSError, ValueError) as error:
        print(f"sa_offset: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
