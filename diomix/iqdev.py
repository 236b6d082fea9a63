import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .edges import crossings
from .mixer import conversion_gain_db, differential
from .tones import fit_tones, window_mask, window_mean
from .report import print_figures
from .wrdata import Waveform, read_wrdata

F_LO = 2.4e9
PERIOD = 1 / F_LO
WINDOW = 100e-9
TONES = {"rf10": 2.41e9, "rf150": 2.55e9, "lo": F_LO, "if10": 10e6, "if150": 150e6}

IF_I = ("v(ifp_i)", "v(ifn_i)")
IF_Q = ("v(ifp_q)", "v(ifn_q)")
CORE_XP = "v(xdut.xopen.xcore.xp)"
CORE_XN = "v(xdut.xopen.xcore.xn)"
SOURCE_P = "v(xdut.xopen.sp)"
SOURCE_N = "v(xdut.xopen.sn)"
COLUMNS = (
    "time", "v(rfp)", "v(rfn)", *IF_I, *IF_Q, "v(vcm)", "i(vdd)", "v(g0)", "v(g90)", "v(vblo)",
    CORE_XP, CORE_XN, SOURCE_P, SOURCE_N,
)


def channel(wave, pins):
    """The wave with one channel's IF pins under the names that diomix.mixer reads."""
    names = list(wave.names)
    for pin, name in zip(pins, ("v(ifp)", "v(ifn)")):
        names[names.index(pin)] = name
    return Waveform(wave.path, names, wave.data)


def gate_overlap_ps(wave, t0, t1):
    """Least time by which g0 falls through vblo after g90 rises through it, over the window.

    A gap between the two phases reads negative.
    """
    level = window_mean(wave.time, wave["v(vblo)"], t0, t1)
    inside = window_mask(wave.time, t0, t1)
    time = wave.time[inside]
    rises = crossings(time, wave["v(g90)"][inside], level, +1)
    falls = crossings(time, wave["v(g0)"][inside], level, -1)
    if rises.size < 2 or falls.size < 2:
        raise ValueError("the gates do not cross vblo in the window")

    # Each rise pairs with the nearest fall, which comes before it when the phases leave a gap.
    nearest = falls[np.abs(falls[None, :] - rises[:, None]).argmin(axis=1)]
    overlaps = nearest - rises
    paired = np.abs(overlaps) < PERIOD / 8
    if not np.any(paired):
        raise ValueError("no fall of g0 lies near a rise of g90")
    return float(overlaps[paired].min()) * 1e12


def chain_gates_figures(wave, t0, t1, vdd):
    freqs = TONES.values()
    gains = {}
    for name, pins in (("i", IF_I), ("q", IF_Q)):
        side = channel(wave, pins)
        gains[name] = (
            conversion_gain_db(side, TONES["rf10"], F_LO, t0, t1, freqs),
            conversion_gain_db(side, TONES["rf150"], F_LO, t0, t1, freqs),
        )

    # I/Q BALANCE AT 10 MHZ
    fit_i = fit_tones(wave.time, differential(wave, IF_I), list(freqs), t0, t1).at(TONES["if10"])
    fit_q = fit_tones(wave.time, differential(wave, IF_Q), list(freqs), t0, t1).at(TONES["if10"])
    phase = math.degrees(np.angle(fit_q / fit_i))

    def mean(values):
        return window_mean(wave.time, values, t0, t1)

    inside = window_mask(wave.time, t0, t1)
    vcm = mean(wave["v(vcm)"])
    common_i = mean((wave[IF_I[0]] + wave[IF_I[1]]) / 2) - vcm
    common_q = mean((wave[IF_Q[0]] + wave[IF_Q[1]]) / 2) - vcm
    if_min = min(wave[pin][inside].min() for pin in IF_I + IF_Q)

    # The common mode carries the 4.8 GHz ripple of two current pulses a period.
    ripple = max(np.ptp(((wave[plus] + wave[minus]) / 2)[inside]) for plus, minus in (IF_I, IF_Q))
    xp_sp = min((wave[CORE_XP] - wave[SOURCE_P])[inside].min(), (wave[CORE_XN] - wave[SOURCE_N])[inside].min())
    supply = -mean(wave["i(vdd)"])

    return {
        "cg_i_db": gains["i"][0],
        "cg_q_db": gains["q"][0],
        "cg_db": min(gains["i"][0], gains["q"][0]),
        "g150_i_db": gains["i"][1],
        "g150_q_db": gains["q"][1],
        "flatness_db": max(abs(gains[name][0] - gains[name][1]) for name in gains),
        "iq_gain_error_db": abs(gains["i"][0] - gains["q"][0]),
        "iq_phase_deg": phase,
        "iq_phase_error_deg": abs(abs(phase) - 90),
        "supply_ma": supply * 1e3,
        "vcm_err_i_mv": common_i * 1e3,
        "vcm_err_q_mv": common_q * 1e3,
        "if_min_v": if_min,
        "if_ripple_mv": ripple * 1e3,
        "xp_sp_min_v": xp_sp,
        "gate_overlap_ps": gate_overlap_ps(wave, t0, t1),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m diomix.iqdev", description="Figures of an IQ development run.")
    parser.add_argument("bench", choices=["chain_gates"])
    args = parser.parse_args(argv)

    def compute(run_dir):
        vdd_text = os.environ.get("SIGNOFF_VDD")
        vdd = float(vdd_text) if vdd_text else None
        wave = read_wrdata(Path(run_dir) / f"{args.bench}.txt", columns=COLUMNS)
        t1 = float(wave.time[-1])
        return chain_gates_figures(wave, t1 - WINDOW, t1, vdd)

    return print_figures(f"diomix.iqdev {args.bench}", compute, os.environ)


if __name__ == "__main__":
    sys.exit(main())
