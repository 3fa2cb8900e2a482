import numpy as np


def crossings(time, signal, level, rising):
    """Interpolated times at which signal crosses level in one direction."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = signal[index], signal[index + 1]
    share = (level - start) / (stop - start)
    return time[index] + share * (time[index + 1] - time[index])
