from typing import NamedTuple

import numpy as np
import scipy.linalg

PERIOD_TOLERANCE = 1e-3     # periods of each tone
STEP_TOLERANCE = 0.01       # share of the sample step


class WindowError(ValueError):
    """A measurement window that the samples cannot support."""


class ToneFit(NamedTuple):
    freqs: np.ndarray       # Hz
    dc: float
    amplitudes: np.ndarray  # complex peak, phase against t = 0

    def at(self, freq):
        hits = np.flatnonzero(np.isclose(self.freqs, freq, rtol=1e-9, atol=0))
        if hits.size == 0:
            raise KeyError(f"{freq:.9g} Hz was not fitted")
        return complex(self.amplitudes[hits[0]])


def window_mask(time, t0, t1):
    """Samples of the window: t0 <= t < t1, each bound snapped to the nearest sample."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise WindowError("fewer than two samples")
    if not t1 > t0:
        raise WindowError(f"window {t0:.9g} s to {t1:.9g} s is empty")

    step = (time[-1] - time[0]) / (time.size - 1)
    slack = STEP_TOLERANCE * step
    if t0 < time[0] - slack or t1 > time[-1] + slack:
        raise WindowError(
            f"window {t0:.9g} s to {t1:.9g} s is not inside the data ({time[0]:.9g} s to {time[-1]:.9g} s)"
        )

    # The sample at t1 repeats the phase of the one at t0. Leaving it out
    # keeps whole periods orthogonal and the plain mean unbiased.
    mask = (time >= t0 - step / 2) & (time < t1 - step / 2)
    if np.count_nonzero(mask) < 2:
        raise WindowError(f"window {t0:.9g} s to {t1:.9g} s holds fewer than two samples")
    return mask


def check_whole_periods(freqs, t0, t1):
    span = t1 - t0
    for freq in np.atleast_1d(np.asarray(freqs, dtype=float)):
        periods = freq * span
        if round(periods) < 1 or abs(periods - round(periods)) > PERIOD_TOLERANCE:
            raise WindowError(
                f"window of {span * 1e9:.6g} ns holds {periods:.6f} periods of {freq / 1e6:.6g} MHz"
            )


def check_uniform(time):
    steps = np.diff(time)
    step = steps.mean()

    # Times are printed with eight significant digits, so each step carries a
    # rounding error of up to 1e-7 of the time itself.
    limit = STEP_TOLERANCE * step + 1e-7 * np.abs(time).max()
    if np.abs(steps - step).max() > limit:
        raise WindowError("samples are not evenly spaced (wrdata without linearize?)")


def fit_tones(time, values, freqs, t0, t1):
    """Least-squares fit of a DC term plus every tone in freqs, jointly.

    The window [t0, t1] must lie inside the data and hold a whole number of
    periods of every tone. Returns a ToneFit whose amplitudes are complex
    peaks, values(t) ~ dc + sum(Re(A_k exp(j 2 pi f_k t))).
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    freqs = np.asarray(freqs, dtype=float).ravel()
    if values.shape != time.shape:
        raise ValueError("time and values differ in length")
    if freqs.size == 0 or np.any(freqs <= 0) or np.unique(freqs).size != freqs.size:
        raise ValueError("tones must be distinct positive frequencies")

    check_whole_periods(freqs, t0, t1)
    mask = window_mask(time, t0, t1)
    t = time[mask]
    v = values[mask]

    step = np.diff(t).max()
    if freqs.max() * step >= 0.5:
        raise WindowError(f"a {step * 1e12:.4g} ps step does not resolve {freqs.max() / 1e9:.6g} GHz")

    # LEAST SQUARES
    phase = 2 * np.pi * np.outer(t, freqs)
    basis = np.hstack([np.ones((t.size, 1)), np.cos(phase), np.sin(phase)])
    solution, _, rank, _ = scipy.linalg.lstsq(basis, v)
    if rank < basis.shape[1]:
        raise WindowError("tones cannot be told apart in this window")

    count = freqs.size
    amplitudes = solution[1:count + 1] - 1j * solution[count + 1:]
    return ToneFit(freqs, float(solution[0]), amplitudes)


def window_mean(time, values, t0, t1):
    """Time mean over the window, from the samples t0 <= t < t1."""
    time = np.asarray(time, dtype=float)
    mask = window_mask(time, t0, t1)
    check_uniform(time[mask])
    return float(np.mean(np.asarray(values, dtype=float)[mask]))
