import numpy as np


class EdgeError(ValueError):
    """A waveform that does not cross where a measurement needs it to."""


def crossings(time, values, level, direction=0):
    """Times at which values cross level, interpolated linearly between samples.

    direction +1 keeps rising crossings, -1 falling ones and 0 both. A sample
    lying exactly on the level counts once, with the sample after it.
    """
    time = np.asarray(time, dtype=float)
    above = np.asarray(values, dtype=float) - level
    if time.shape != above.shape or time.ndim != 1 or time.size < 2:
        raise EdgeError("time and values must be equal one-dimensional arrays")
    if not np.all(np.isfinite(above)):
        raise EdgeError("the waveform holds a value that is not finite")

    before, after = above[:-1], above[1:]
    rising = (before < 0) & (after >= 0)
    falling = (before >= 0) & (after < 0)
    if direction > 0:
        hits = rising
    elif direction < 0:
        hits = falling
    else:
        hits = rising | falling

    index = np.flatnonzero(hits)
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])
