import os
import sys
from pathlib import Path

import numpy as np

from .edges import EdgeError, crossings
from .report import print_figures
from .wrdata import WaveformError, read_wrdata

F_OUT = 2.4e9
WINDOW = (150e-9, 200e-9)
EXPECTED_PERIODS = 120

# the master latch's outputs, whose swing stands for both latches
LATCH_P = "v(xdut.mp)"
LATCH_N = "v(xdut.mn)"

COLUMNS = ("time", "v(ip)", "v(in)", "v(qp)", "v(qn)", "i(vddlo)", LATCH_P, LATCH_N)


def duty_pct(rises, falls):
    """High share of the whole periods between the first and the last rise."""
    if rises.size < 2:
        return 0.0
    high = 0.0
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            return 0.0
        high += inside[0] - start
    return 100 * high / (rises[-1] - rises[0])


def skew_ps(i_edges, q_edges, period):
    """Mean lag of each Q edge behind the I edge before it, less a quarter period."""
    lags = []
    for edge in q_edges:
        before = i_edges[i_edges < edge]
        if before.size:
            lags.append(edge - before[-1])
    if not lags:
        raise EdgeError("no Q edge follows an I edge")
    return 1e12 * abs(np.mean(lags) - period / 4)


def measure(wave, start, stop):
    time = wave.time
    if time[0] >= start or time[-1] <= stop:
        raise WaveformError(f"{wave.path}: runs {time[0]:.4g} s to {time[-1]:.4g} s, not over the window")
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    period = 1 / F_OUT

    # Edges are kept on [start, stop), so a window of whole periods holds exactly one rise a
    # period whatever the divider's phase; the samples either side of the window find the
    # crossings at its ends.
    first = max(np.searchsorted(time, start) - 1, 0)
    last = np.searchsorted(time, stop, side="right") + 1
    span = time[first:last]

    def edges(name_p, name_n, direction):
        found = crossings(span, wave[name_p][first:last] - wave[name_n][first:last], 0, direction)
        return found[(found >= start) & (found < stop)]

    i_rise, i_fall = edges("v(ip)", "v(in)", 1), edges("v(ip)", "v(in)", -1)
    q_rise, q_fall = edges("v(qp)", "v(qn)", 1), edges("v(qp)", "v(qn)", -1)

    result = {}
    result["periods_i"] = float(i_rise.size)
    result["periods_q"] = float(q_rise.size)
    result["periods"] = max((result["periods_i"], result["periods_q"]), key=lambda n: abs(n - EXPECTED_PERIODS))

    result["duty_i_pct"] = duty_pct(i_rise, i_fall)
    result["duty_q_pct"] = duty_pct(q_rise, q_fall)
    result["duty_pct"] = max((result["duty_i_pct"], result["duty_q_pct"]), key=lambda d: abs(d - 50))

    # A divider that stops leaves no edges to time, so its skew reads a whole period.
    if min(i_rise.size, q_rise.size, i_fall.size, q_fall.size) < 2:
        result["skew_rise_ps"] = result["skew_fall_ps"] = 1e12 * period
    else:
        result["skew_rise_ps"] = skew_ps(i_rise, q_rise, period)
        result["skew_fall_ps"] = skew_ps(i_fall, q_fall, period)
    result["skew_ps"] = max(result["skew_rise_ps"], result["skew_fall_ps"])

    # The supply source's current flows into its positive node, so the block draws -i(vddlo).
    current = -wave["i(vddlo)"][inside]
    result["current_ma"] = 1e3 * np.trapezoid(current, t) / (t[-1] - t[0])

    # swing: differential peak to peak over 2 at the master latch, least over its own periods
    latch = wave[LATCH_P][inside] - wave[LATCH_N][inside]
    edges = crossings(t, latch, 0, 1)
    if edges.size < 2:
        result["swing_v"] = 0.0
    else:
        swings = []
        for begin, end in zip(edges[:-1], edges[1:]):
            cycle = latch[(t >= begin) & (t <= end)]
            swings.append((cycle.max() - cycle.min()) / 2)
        result["swing_v"] = min(swings)
    return result


def figures(run_dir):
    wave = read_wrdata(Path(run_dir) / "lodiv.txt", columns=COLUMNS)
    return measure(wave, *WINDOW)


def main(environ=None):
    environ = os.environ if environ is None else environ
    return print_figures("diomix.lodiv", figures, environ)


if __name__ == "__main__":
    sys.exit(main())
