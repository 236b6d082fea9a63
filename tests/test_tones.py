import cmath
from pathlib import Path

import numpy as np
import pytest

from diomix import WindowError, differential, fit_tones, read_wrdata, window_mean

CASES = Path(__file__).parent / "cases"
T0 = 150e-9
T1 = 250e-9
FREQS = (10e6, 2.4e9, 2.41e9)


@pytest.fixture(scope="module")
def upper():
    return read_wrdata(CASES / "cg_upper.txt")


@pytest.fixture(scope="module")
def chain():
    return read_wrdata(CASES / "chain.txt")


def test_fit_returns_peak_and_phase(upper):
    fit = fit_tones(upper.time, differential(upper, ("v(rfp)", "v(rfn)")), FREQS, T0, T1)
    amplitude = fit.at(2.41e9)
    assert abs(amplitude) == pytest.approx(0.02, rel=1e-6)
    assert cmath.phase(amplitude) == pytest.approx(0.4, abs=1e-6)
    assert abs(fit.at(2.4e9)) < 1e-7
    assert fit.dc == pytest.approx(0.0, abs=1e-8)


def test_fit_rejects_unfitted_harmonic(upper):
    # the IF pins carry 0.4 mV at 20 MHz, which is not in the fitted set
    fit = fit_tones(upper.time, upper["v(ifp)"], FREQS, T0, T1)
    expected = 0.02 * 10 ** (11.3 / 20) / 2
    assert abs(fit.at(10e6)) == pytest.approx(expected, rel=1e-6)
    assert cmath.phase(fit.at(10e6)) == pytest.approx(-0.7, abs=1e-6)
    assert abs(fit.at(2.4e9)) == pytest.approx(2e-3, rel=1e-5)
    assert fit.dc == pytest.approx(0.9, abs=1e-8)


@pytest.mark.parametrize("t1", [T1 - 1.3e-9, T0 + 50e-9, T1 - 125e-12, T0 + 95e-9])
def test_window_of_partial_periods_raises(upper, t1):
    with pytest.raises(WindowError, match="periods"):
        fit_tones(upper.time, upper["v(ifp)"], FREQS, T0, t1)


def test_window_outside_data_raises(upper):
    with pytest.raises(WindowError, match="not inside the data"):
        fit_tones(upper.time, upper["v(ifp)"], FREQS, T0 - 100e-9, T1 - 100e-9)


def test_coarse_step_raises(upper):
    with pytest.raises(WindowError, match="does not resolve"):
        fit_tones(upper.time, upper["v(ifp)"], (10e6, 4.8e9), T0, T1)


def test_mean_leaves_out_the_closing_sample(chain):
    # a mean over all 801 rows would be off by about 1 uA here
    assert window_mean(chain.time, chain["i(vdd)"], T0, T1) == pytest.approx(-9.5e-3, abs=1e-10)
    assert np.mean(chain["i(vdd)"]) != pytest.approx(-9.5e-3, abs=1e-10)


def test_mean_of_uneven_samples_raises(chain):
    keep = np.ones(len(chain), dtype=bool)
    keep[100:400:3] = False
    with pytest.raises(WindowError, match="evenly spaced"):
        window_mean(chain.time[keep], chain["i(vdd)"][keep], T0, T1)
