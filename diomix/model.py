import math

import numpy as np

BOLTZMANN = 1.380649e-23    # J/K
ZERO_CELSIUS = 273.15       # K
SOURCE_OHMS = 100.0         # differential RF source


# HELPERS
def kelvin(celsius):
    return celsius + ZERO_CELSIUS


def db20(ratio):
    return 20 * math.log10(abs(ratio))


def db10(ratio):
    return 10 * math.log10(ratio)


def harmonic(samples, n):
    """Complex coefficient c_n of exp(j n w t) in one period sampled at equal steps."""
    samples = np.asarray(samples)
    phase = 2 * np.pi * np.arange(len(samples)) / len(samples)
    return complex(np.mean(samples * np.exp(-1j * n * phase)))


# INPUT NETWORK
def input_divider(frequency, c_series, g_in, c_shunt):
    """v(sp)/v(rfp) of one side: series coupling C into g_in shunted by c_shunt."""
    omega = 2 * np.pi * frequency
    z_shunt = 1 / (g_in + 1j * omega * c_shunt)
    z_series = 1 / (1j * omega * c_series)
    return z_shunt / (z_shunt + z_series)


def input_network(frequency, v_port, v_sp, i_port):
    """Series C, shunt conductance and shunt C at sp, from one side's port current and voltages."""
    omega = 2 * np.pi * frequency
    c_series = i_port / (1j * omega * (v_port - v_sp))
    y_sp = i_port / v_sp
    return abs(c_series), y_sp.real, y_sp.imag / omega


# CONVERSION GAIN
def switching_factor(g_phases):
    """k_sw: the fundamental of the frozen-phase transconductance over a square wave's.

    g_phases is the port-referred transconductance at equally spaced LO phases
    of one period. A hard-switched quad gives g_on times a +-1 square wave,
    whose fundamental coefficient is (2/pi) g_on, so k_sw = 1.
    """
    g_on = np.abs(g_phases).max()
    return abs(harmonic(g_phases, -1)) / (2 / np.pi * g_on)


def if_load(y_phases, frequency):
    """R_L and C_IF of one side from its admittance at the IF, averaged over the LO phases.

    The IF node is held by its capacitance over an LO period, so it sees the
    mean conductance, the crossing's included.
    """
    y = complex(np.mean(y_phases))
    return 1 / y.real, y.imag / (2 * np.pi * frequency)


def if_pole(r_load, c_if):
    return 1 / (2 * np.pi * r_load * c_if)


def conversion_gain(gm, r_load, k_switch, f_if, f_pole):
    """CG = (2/pi) gm R_L k_sw over the IF pole, as a voltage ratio."""
    return 2 / np.pi * gm * r_load * k_switch / math.sqrt(1 + (f_if / f_pole) ** 2)


# LINEARITY
def gm_polynomial(v, i, degree=7):
    """Coefficients a_0..a_degree of i(v) = sum a_k v^k, least squares."""
    fit = np.polynomial.Polynomial.fit(np.asarray(v), np.asarray(i), degree)
    return fit.convert().coef


def sweep_cubic(x, y, degree=7):
    """a1 and a3 of a DC sweep y(x) about x = 0, from a least-squares fit of the given degree.

    The sweep must be finite, rise step by step and straddle zero, with at
    least twice as many points as coefficients.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError("the sweep and its response differ in shape")
    if len(x) < 2 * (degree + 1):
        raise ValueError(f"{len(x)} points are too few for a fit of degree {degree}")
    if not (np.isfinite(x).all() and np.isfinite(y).all()):
        raise ValueError("the sweep holds a value that is not finite")
    if (np.diff(x) <= 0).any():
        raise ValueError("the sweep does not rise step by step")
    if not x[0] < 0 < x[-1]:
        raise ValueError("the sweep does not straddle zero")
    coefficients = gm_polynomial(x, y, degree)
    return coefficients[1], coefficients[3]


def intercept_amplitude(a1, a3):
    """Peak amplitude of each of two equal tones at which IM3 of y = a1 x + a3 x^3 meets the fundamental.

    The fundamental is a1 A and IM3 is (3/4) a3 A^3, so A^2 = (4/3)|a1/a3|.
    """
    if a1 == 0:
        raise ValueError("no linear term")
    if a3 == 0:
        raise ValueError("no cubic term, the intercept is at infinity")
    return math.sqrt(4 / 3 * abs(a1 / a3))


def commutated_cubic(drive, levels, a1, a3):
    """LO fundamentals c1 and c3 of the linear and cubic terms over one period.

    drive is the half-difference of the gates at equal phase steps; a1 and a3
    are the terms of DC sweeps at the gate offsets levels (positive, rising).
    Both terms are odd in the offset and pass through zero at the crossing.
    """
    levels = np.concatenate(([0.0], np.asarray(levels, dtype=float)))
    if (np.diff(levels) <= 0).any():
        raise ValueError("the gate offsets must rise from zero")
    drive = np.asarray(drive, dtype=float)
    size = np.abs(drive)
    sign = np.sign(drive)
    terms = []
    for values in (a1, a3):
        values = np.concatenate(([0.0], np.asarray(values, dtype=float)))
        terms.append(harmonic(sign * np.interp(size, levels, values), -1))
    return terms[0], terms[1]


def available_dbm(amplitude, r_source=SOURCE_OHMS):
    """Available power of a source of peak EMF amplitude behind r_source, in dBm."""
    return db10(amplitude ** 2 / (8 * r_source) / 1e-3)


def iip3_dbm(a1, a3, r_source=SOURCE_OHMS):
    """Input IP3 of i = a1 v + a3 v^3, v the source EMF, in dBm of available power."""
    return available_dbm(intercept_amplitude(a1, a3), r_source)


def cascade_intercept(first, gain, second):
    """Intercept amplitude at the first stage's input of two stages whose IM3 products add in phase.

    first and second are each stage's intercept amplitude at its own input,
    and gain is the first stage's linear gain: 1/A^2 = 1/A_1^2 + a_1^2/A_2^2.
    """
    if first <= 0 or second <= 0:
        raise ValueError("an intercept amplitude must be positive")
    return 1 / math.sqrt(1 / first ** 2 + gain ** 2 / second ** 2)


def refer_iip3(iip3_dc_dbm, h_dc, h_rf):
    """Move the DC sweep's intercept to the RF, where the input network drives sp by h_rf, not h_dc."""
    return iip3_dc_dbm + db20(h_dc / h_rf)


# NOISE
def folded_noise(s_current, coefficients):
    """Current noise at the IF from the sidebands of every odd LO harmonic.

    s_current maps n to the pair (S(n f_LO - f_IF), S(n f_LO + f_IF)) of one
    side's Norton current, and coefficients maps n to |c_n| of the switching
    function normalised to its on value.
    """
    return sum(abs(coefficients[n]) ** 2 * (low + high) for n, (low, high) in s_current.items())


def switch_noise(gamma, r_load, i_tail, a_lo, celsius, pairs=2):
    """Switch term of the resistive-load formula, differential output, V^2/Hz.

    Each pair adds 8kT R_L (2 gamma R_L I / (pi A)) with I its tail current
    and A the peak differential LO at its gates, sine-equivalent at the crossing.
    """
    kt = BOLTZMANN * kelvin(celsius)
    return pairs * 8 * kt * r_load * (2 * gamma * r_load * i_tail / (np.pi * a_lo))


def switch_flicker(s_cross, r_load, i_tail, a_lo, g_cross):
    """1/f noise of the switches at the IF, differential output, V^2/Hz.

    s_cross is the quad's 1/f output current density with both gates at the
    crossing, where each switch has transconductance g_cross. A slow noise
    voltage moves every crossing, and the output follows it with the mean
    pair transconductance 2I/(pi A), not with g_cross.
    """
    return s_cross * r_load ** 2 * (2 * i_tail / (np.pi * a_lo) / g_cross) ** 2


def nf_dsb_db(s_total, s_source_sidebands):
    """NF_DSB: all output noise over that of the source in the two sidebands at f_LO -+ f_IF."""
    return db10(s_total / s_source_sidebands)


# LO FEEDTHROUGH
def current_mismatch(vt_sigma, gm_over_id):
    """Standard deviation of two matched sinks' current difference over their current."""
    return gm_over_id * math.sqrt(2) * vt_sigma


def lo_feedthrough(i_tail, sink_sigma, z_lo, v_lo, quad_term=0.0):
    """LO at the IF over the LO at lop-lon, one sigma.

    A tail difference dI commutated by the quad is dI times a +-1 square
    wave, whose fundamental of (4/pi) dI flows into the IF impedance at f_LO.
    """
    sink_term = 4 / np.pi * i_tail * sink_sigma * abs(z_lo)
    return math.hypot(sink_term, quad_term) / v_lo


def quad_feedthrough(i_tail, vos_sigma, duty_error, slope, period, z_lo):
    """LO at the IF from switch offsets, which act at f_LO only through a duty error.

    An offset moves both crossings of a pair by vos/slope in opposite
    directions. Each crossing then carries a current pulse of area
    2 I vos/slope, and with the crossings a (1/2 + duty_error) period apart
    the pulse train has a fundamental of 8 pi duty_error I vos/(slope T).
    The two pairs are independent.
    """
    pulse = 8 * np.pi * abs(duty_error) * i_tail * vos_sigma / (slope * period)
    return math.sqrt(2) * pulse * abs(z_lo)
