import cmath
import math
from typing import NamedTuple

from .mixer import distinct, if_frequency, ratio_db
from .tones import fit_tones

RF_PINS = ("v(rfp)", "v(rfn)")
I_PINS = ("v(ifp_i)", "v(ifn_i)")
Q_PINS = ("v(ifp_q)", "v(ifn_q)")


class Quadrature(NamedTuple):
    gain_i_db: float
    gain_q_db: float
    phase_i_deg: float          # IF phase against t = 0
    phase_q_deg: float
    gain_error_db: float        # |gain_i - gain_q|
    phase_error_deg: float      # |Q - I - 90 deg|, wrapped into 0 to 180


def wrap_deg(angle):
    """Angle folded into -180 to 180 deg."""
    return (angle + 180.0) % 360.0 - 180.0


def quadrature_offset_deg(f_rf, f_lo):
    """Phase of the Q IF against the I IF when the phases are right.

    The Q gates lag the I gates by a quarter LO period, so Q leads I by 90 deg
    at the IF of an RF above the LO and lags it by 90 deg for one below.
    """
    if f_rf == f_lo:
        raise ValueError("RF and LO coincide, there is no IF")
    return 90.0 if f_rf > f_lo else -90.0


def phasor(wave, pins, freqs, t0, t1, freq):
    plus, minus = pins
    return fit_tones(wave.time, wave[plus] - wave[minus], freqs, t0, t1).at(freq)


def quadrature(wave, f_rf, f_lo, t0, t1, tones=()):
    """I and Q conversion gain and phase at |f_rf - f_lo|, with their gain and phase errors.

    f_lo is the frequency at the switches, half of the LO pins' frequency.
    """
    f_if = if_frequency(f_rf, f_lo)
    offset = quadrature_offset_deg(f_rf, f_lo)
    freqs = distinct([f_rf, f_lo, f_if, *tones])

    rf = phasor(wave, RF_PINS, freqs, t0, t1, f_rf)
    i = phasor(wave, I_PINS, freqs, t0, t1, f_if)
    q = phasor(wave, Q_PINS, freqs, t0, t1, f_if)

    gain_i = ratio_db(abs(i), abs(rf), "I conversion gain")
    gain_q = ratio_db(abs(q), abs(rf), "Q conversion gain")
    relative = math.degrees(cmath.phase(q / i))
    return Quadrature(
        gain_i_db=gain_i,
        gain_q_db=gain_q,
        phase_i_deg=math.degrees(cmath.phase(i)),
        phase_q_deg=math.degrees(cmath.phase(q)),
        gain_error_db=abs(gain_i - gain_q),
        phase_error_deg=abs(wrap_deg(relative - offset)),
    )


def image_rejection_db(gain_error_db, phase_error_deg):
    """Image rejection of an I and Q pair of amplitude ratio g and phase error theta.

    IRR = (1 + 2 g cos theta + g^2) / (1 - 2 g cos theta + g^2).
    """
    if not (math.isfinite(gain_error_db) and math.isfinite(phase_error_deg)):
        raise ValueError("gain and phase error must be finite")
    g = 10 ** (gain_error_db / 20)
    c = math.cos(math.radians(phase_error_deg))
    wanted = 1 + 2 * g * c + g * g
    image = 1 - 2 * g * c + g * g
    if image <= 0:
        raise ValueError("a perfect pair has no finite image rejection")
    return 10 * math.log10(wanted / image)
