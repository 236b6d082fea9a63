import math
from pathlib import Path

import pytest

from diomix import (
    GATE_PINS,
    WaveformError,
    conversion_gain_db,
    if_frequency,
    isolation_db,
    read_wrdata,
    worst_of,
)

CASES = Path(__file__).parent / "cases"
T0 = 150e-9
T1 = 250e-9


def gain(name, f_rf):
    return conversion_gain_db(read_wrdata(CASES / name), f_rf, 2.4e9, T0, T1)


def test_if_frequency_from_either_sideband():
    assert if_frequency(2.41e9, 2.4e9) == pytest.approx(10e6)
    assert if_frequency(2.39e9, 2.4e9) == pytest.approx(10e6)


def test_gain_rf_above_lo():
    assert gain("cg_upper.txt", 2.41e9) == pytest.approx(11.3, abs=1e-4)


def test_gain_rf_below_lo():
    assert gain("cg_lower.txt", 2.39e9) == pytest.approx(11.3, abs=1e-4)


def test_gain_follows_the_given_rf():
    # the lower-sideband file has no 2.41 GHz tone to divide by
    assert abs(gain("cg_lower.txt", 2.41e9) - 11.3) > 20


@pytest.mark.parametrize("name", ["if_split_p.txt", "if_split_n.txt"])
def test_gain_counts_the_differential_amplitude(name):
    # 60 mV and 20 mV in antiphase over 20 mV of RF
    assert gain(name, 2.41e9) == pytest.approx(20 * math.log10(4), abs=1e-4)


def test_isolation():
    wave = read_wrdata(CASES / "iso.txt")
    assert isolation_db(wave, 2.4e9, 40e-9, 60e-9) == pytest.approx(60.0, abs=1e-4)


def test_isolation_at_the_gates():
    # 0.5 V of LO across the gates over 3.2 mV and 1.8 mV in antiphase on the IF pins
    wave = read_wrdata(CASES / "coreiso.txt")
    assert isolation_db(wave, 2.4e9, 40e-9, 60e-9, lo_pins=GATE_PINS) == pytest.approx(40.0, abs=1e-4)


def test_isolation_pins_default_to_the_lo_input():
    wave = read_wrdata(CASES / "coreiso.txt")
    with pytest.raises(WaveformError, match=r"no column 'v\(lop\)'"):
        isolation_db(wave, 2.4e9, 40e-9, 60e-9)


@pytest.mark.parametrize("values, pick, expected", [
    ({"a": 1.0, "b": 2.0}, "min", ("a", 1.0)),
    ({"a": 2.0, "b": 1.0}, "min", ("b", 1.0)),
    ({"a": 1.0, "b": 2.0}, "max", ("b", 2.0)),
    ({"a": 2.0, "b": 1.0}, "max", ("a", 2.0)),
    ({"a": -0.3, "b": 0.1}, "min", ("a", -0.3)),
    ({"a": 0.1, "b": -0.3}, "max", ("a", 0.1)),
])
def test_worst_of(values, pick, expected):
    worst = worst_of(values, pick)
    assert (worst.name, worst.value) == expected


@pytest.mark.parametrize("values, pick", [
    ({}, "min"),
    ({"a": 1.0}, "least"),
    ({"a": 1.0, "b": math.nan}, "max"),
])
def test_worst_of_rejects(values, pick):
    with pytest.raises(ValueError):
        worst_of(values, pick)
