import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .edges import crossings
from .tones import window_mask, window_mean
from .report import print_figures
from .wrdata import read_wrdata

F_LO = 2.4e9
PERIOD = 1 / F_LO
PHASES = ("g0", "g90", "g180", "g270")
COLUMNS = ("time",) + tuple(f"v({phase})" for phase in PHASES) + ("v(vblo)", "v(vblq)", "i(vddlo)")

# The window is ten whole periods that end one period before the run does, so
# that the last pulse in it can still fall. The gate bias needs about 20 ns to
# settle, and a run shorter than that is refused.
WINDOW_PERIODS = 10
SETTLE = 20e-9


class PhaseError(ValueError):
    """A run whose gates do not give one pulse a period each."""


def pulses(time, gate, level, t0, t1):
    """Rise and fall times through level of every pulse that rises in t0 <= t < t1."""
    rises = crossings(time, gate, level, +1)
    falls = crossings(time, gate, level, -1)
    rises = rises[(rises >= t0) & (rises < t1)]
    ends = []
    for rise in rises:
        later = falls[falls > rise]
        if not later.size:
            raise PhaseError(f"a pulse that rises at {rise:.6g} s never falls")
        ends.append(later[0])
    return rises, np.array(ends)


def edge_times(time, gate, low, high, t0, t1, direction):
    """10-90 % times of every rising (+1) or falling (-1) edge that starts in the window."""
    p10 = low + 0.1 * (high - low)
    p90 = low + 0.9 * (high - low)
    first, second = (p10, p90) if direction > 0 else (p90, p10)
    starts = crossings(time, gate, first, direction)
    stops = crossings(time, gate, second, direction)
    starts = starts[(starts >= t0) & (starts < t1)]
    result = []
    for start in starts:
        later = stops[stops > start]
        if not later.size:
            raise PhaseError(f"an edge that starts at {start:.6g} s never ends")
        result.append(later[0] - start)
    return np.array(result)


def figures(wave):
    time = wave.time
    t_end = float(time[-1])
    if t_end < SETTLE + (WINDOW_PERIODS + 1) * PERIOD:
        raise PhaseError(f"the run ends at {t_end:.6g} s, too short to settle")
    t1 = t_end - PERIOD
    t0 = t1 - WINDOW_PERIODS * PERIOD
    inside = window_mask(time, t0, t1)

    vblo = window_mean(time, wave["v(vblo)"], t0, t1)
    gates = {phase: wave[f"v({phase})"] for phase in PHASES}
    result = {"vblo_v": vblo}

    # WIDTHS AT VBLO
    rises, falls, widths = {}, {}, {}
    for phase, gate in gates.items():
        rises[phase], falls[phase] = pulses(time, gate, vblo, t0, t1)
        if rises[phase].size != WINDOW_PERIODS:
            raise PhaseError(f"{phase} gives {rises[phase].size} pulses in {WINDOW_PERIODS} periods")
        widths[phase] = float(np.mean(falls[phase] - rises[phase]))
    for phase in PHASES:
        result[f"width_{phase}_pct"] = 100 * widths[phase] / PERIOD
    result["width_pct"] = max((result[f"width_{phase}_pct"] for phase in PHASES), key=lambda width: abs(width - 25))
    balance = widths["g0"] + widths["g180"] - widths["g90"] - widths["g270"]
    result["width_balance_ps"] = abs(balance) * 1e12

    # OVERLAP AND CROSSING LEVEL
    # Each fall is paired with the next phase's rise nearest to it; the gates
    # cross where the falling one drops below the rising one.
    overlaps, levels = [], []
    for earlier, later in zip(PHASES, PHASES[1:] + PHASES[:1]):
        for fall in falls[earlier]:
            near = rises[later][np.abs(rises[later] - fall) < PERIOD / 8]
            if near.size != 1:
                later_rises = crossings(time, gates[later], vblo, +1)
                near = later_rises[np.abs(later_rises - fall) < PERIOD / 8]
            if near.size != 1:
                raise PhaseError(f"{earlier} falls at {fall:.6g} s with no single {later} rise beside it")
            overlaps.append(fall - near[0])

            difference = gates[earlier] - gates[later]
            meets = crossings(time, difference, 0.0, -1)
            meets = meets[np.abs(meets - fall) < PERIOD / 8]
            if meets.size != 1:
                raise PhaseError(f"{earlier} and {later} do not cross once near {fall:.6g} s")
            levels.append(float(np.interp(meets[0], time, gates[earlier])))
    result["overlap_ps"] = min(overlaps) * 1e12

    # EDGES AND SWING
    slowest, swings = {+1: 0.0, -1: 0.0}, []
    for phase, gate in gates.items():
        low = float(gate[inside].min())
        high = float(gate[inside].max())
        swings.append(high - low)
        for direction in (+1, -1):
            edges = edge_times(time, gate, low, high, t0, t1, direction)
            if edges.size != WINDOW_PERIODS:
                raise PhaseError(f"{phase} gives {edges.size} edges in {WINDOW_PERIODS} periods")
            slowest[direction] = max(slowest[direction], float(edges.max()))
    result["edge_rise_ps"] = slowest[+1] * 1e12
    result["edge_fall_ps"] = slowest[-1] * 1e12
    result["edge_ps"] = max(slowest.values()) * 1e12
    result["swing_min_vpp"] = min(swings)
    result["swing_max_vpp"] = max(swings)
    result["vsw_quarter_v"] = float(np.mean(swings)) / 4
    result["vcross_v"] = float(np.mean(levels))
    vblq = window_mean(time, wave["v(vblq)"], t0, t1)
    result["vblq_v"] = vblq
    result["vblq_error_mv"] = abs(vblq - (vblo - result["vsw_quarter_v"])) * 1e3

    # PEAK AND CURRENT
    result["gate_max_v"] = max(float(gate.max()) for gate in gates.values())
    result["current_ma"] = -window_mean(time, wave["i(vddlo)"], t0, t1) * 1e3
    return result


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python3 -m diomix.lophase", description="Print the phase gate figures of one run.")
    parser.parse_args(argv)

    return print_figures(
        "diomix.lophase", lambda run_dir: figures(read_wrdata(Path(run_dir) / "lophase.txt", columns=COLUMNS)), environ)


if __name__ == "__main__":
    sys.exit(main())
