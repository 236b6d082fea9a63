import math
from typing import NamedTuple

import numpy as np

from .tones import fit_tones

RF_PINS = ("v(rfp)", "v(rfn)")
IF_PINS = ("v(ifp)", "v(ifn)")
LO_PINS = ("v(lop)", "v(lon)")
GATE_PINS = ("v(glp)", "v(gln)")


class Worst(NamedTuple):
    name: str
    value: float


def if_frequency(f_rf, f_lo):
    """Both sidebands land on the same IF."""
    return abs(f_rf - f_lo)


def differential(wave, pins):
    plus, minus = pins
    return wave[plus] - wave[minus]


def distinct(freqs):
    """Sorted frequencies, with any that agree to 1e-9 merged into one."""
    kept = []
    for freq in sorted(map(float, freqs)):
        if not kept or freq - kept[-1] > 1e-9 * freq:
            kept.append(freq)
    return kept


def ratio_db(numerator, denominator, what):
    if numerator == 0 or denominator == 0:
        raise ValueError(f"{what}: a zero amplitude gives no finite ratio")
    return 20 * math.log10(numerator / denominator)


def conversion_gain_db(wave, f_rf, f_lo, t0, t1, tones=()):
    """Amplitude of v(ifp)-v(ifn) at |f_rf - f_lo| over v(rfp)-v(rfn) at f_rf, in dB.

    Every other frequency present in the run goes in tones, so that it is
    fitted jointly rather than left to leak into the two amplitudes.
    """
    f_if = if_frequency(f_rf, f_lo)
    if f_if == 0:
        raise ValueError("RF and LO coincide, there is no IF")
    freqs = distinct([f_rf, f_lo, f_if, *tones])

    rf = fit_tones(wave.time, differential(wave, RF_PINS), freqs, t0, t1)
    if_ = fit_tones(wave.time, differential(wave, IF_PINS), freqs, t0, t1)
    return ratio_db(abs(if_.at(f_if)), abs(rf.at(f_rf)), "conversion gain")


def isolation_db(wave, f_lo, t0, t1, tones=(), lo_pins=LO_PINS, if_pins=IF_PINS):
    """Amplitude of the LO across lo_pins over that across if_pins, both at f_lo, in dB.

    By default the LO is taken at the mixer's input pins. The core bench
    takes it at the quad gates (GATE_PINS).
    """
    freqs = distinct([f_lo, *tones])
    lo = fit_tones(wave.time, differential(wave, lo_pins), freqs, t0, t1)
    leak = fit_tones(wave.time, differential(wave, if_pins), freqs, t0, t1)
    return ratio_db(abs(lo.at(f_lo)), abs(leak.at(f_lo)), "LO-to-IF isolation")


def worst_of(values, pick):
    """The least (pick="min") or greatest (pick="max") of named values, with its name."""
    if pick not in ("min", "max"):
        raise ValueError(f"pick must be 'min' or 'max', not {pick!r}")
    items = [(name, float(value)) for name, value in dict(values).items()]
    if not items:
        raise ValueError("no values to choose from")
    if any(np.isnan(value) for _, value in items):
        raise ValueError("a value is NaN")

    choose = min if pick == "min" else max
    return Worst(*choose(items, key=lambda item: item[1]))
