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


class TwoTone(NamedTuple):
    fund_low_db: float      # dB of 1 V peak, differential IF
    fund_high_db: float
    im3_low_db: float
    im3_high_db: float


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


# SOURCE LEVELS
def available_power_dbm(emf, resistance=100.0):
    """Available power of a sine of peak EMF emf (V) behind resistance (ohm), in dBm."""
    if emf <= 0 or resistance <= 0:
        raise ValueError("EMF and source resistance must be positive")
    return 10 * math.log10(emf ** 2 / (8 * resistance) / 1e-3)


def source_emf(power_dbm, resistance=100.0):
    """Peak EMF (V) that gives power_dbm of available power behind resistance (ohm)."""
    if resistance <= 0:
        raise ValueError("source resistance must be positive")
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (power_dbm / 10))


# TWO-TONE
def two_tone_levels(wave, f_rf1, f_rf2, f_lo, t0, t1, tones=()):
    """IF levels of both fundamentals and both third-order products, in dB of 1 V peak.

    The low product (2 f_rf1 - f_rf2) lands beside the f_rf1 fundamental and
    the high one beside f_rf2, on either sideband. f_lo = 0 stands for a quad
    held at a frozen phase, where the tones and products stay at RF.
    """
    if f_rf1 == f_rf2:
        raise ValueError("the two RF tones coincide")
    f_if1 = if_frequency(f_rf1, f_lo)
    f_if2 = if_frequency(f_rf2, f_lo)
    f_im_low = if_frequency(2 * f_rf1 - f_rf2, f_lo)
    f_im_high = if_frequency(2 * f_rf2 - f_rf1, f_lo)
    if min(f_if1, f_if2, f_im_low, f_im_high) == 0:
        raise ValueError("a tone or product lands at DC")

    rf_side = [f_rf1, f_rf2, *([f_lo] if f_lo else []), 2 * f_rf1 - f_rf2, 2 * f_rf2 - f_rf1]
    if_side = [f_if1, f_if2, f_im_low, f_im_high, abs(f_if2 - f_if1), 2 * f_if1, 2 * f_if2, f_if1 + f_if2]
    freqs = distinct([*rf_side, *if_side, *tones])
    fit = fit_tones(wave.time, differential(wave, IF_PINS), freqs, t0, t1)

    def level(freq):
        return ratio_db(abs(fit.at(freq)), 1.0, "two-tone level")

    return TwoTone(level(f_if1), level(f_if2), level(f_im_low), level(f_im_high))


def intercept_dbm(input_dbm, fund_db, im3_db):
    """Input-referred third-order intercept from one level: P_in + (P_fund - P_IM3) / 2."""
    return input_dbm + (fund_db - im3_db) / 2


def line_fit(x, y):
    """Least-squares slope and offset of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2:
        raise ValueError("a line needs at least two points of x and y")
    if np.unique(x).size < 2:
        raise ValueError("a line needs two distinct x values")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a point is not finite")
    slope, offset = np.polyfit(x, y, 1)
    return float(slope), float(offset)


def extrapolated_intercept(input_dbm, fund_db, im3_db):
    """Crossing of the 1:1 fundamental line and the 3:1 product line, each fitted for its offset.

    Returns the input and output levels of the intercept (dBm, dB). This is
    the mean of intercept_dbm over the levels.
    """
    input_dbm, fund_db, im3_db = (np.asarray(values, dtype=float) for values in (input_dbm, fund_db, im3_db))
    if not input_dbm.shape == fund_db.shape == im3_db.shape or input_dbm.ndim != 1 or input_dbm.size < 1:
        raise ValueError("input, fundamental and product levels differ in length")
    if not all(np.all(np.isfinite(values)) for values in (input_dbm, fund_db, im3_db)):
        raise ValueError("a level is not finite")

    fund_offset = float(np.mean(fund_db - input_dbm))
    im3_offset = float(np.mean(im3_db - 3 * input_dbm))
    crossing = (fund_offset - im3_offset) / 2
    return crossing, crossing + fund_offset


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
