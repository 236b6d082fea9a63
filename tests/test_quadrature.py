import math
import shutil

import pytest

from diomix import WindowError
from diomix.post import figures
from diomix.quadrature import image_rejection_db, quadrature, quadrature_offset_deg, wrap_deg
from diomix.wrdata import WaveformError, read_wrdata
from test_post import CASES, run_post

BALANCE_COLUMNS = ("time", "v(rfp)", "v(rfn)", "v(ifp_i)", "v(ifn_i)", "v(ifp_q)", "v(ifn_q)")


# IMAGE REJECTION
def test_image_rejection_at_the_phase_budget_alone():
    assert image_rejection_db(0.0, 3.6) == pytest.approx(30.05, abs=0.01)


def test_image_rejection_at_the_gain_budget_alone():
    assert image_rejection_db(0.55, 0.0) == pytest.approx(30.0, abs=0.01)


def test_image_rejection_does_not_care_which_channel_is_larger():
    assert image_rejection_db(-0.55, 0.0) == pytest.approx(image_rejection_db(0.55, 0.0), abs=1e-9)


def test_image_rejection_of_the_stretch_budgets():
    assert image_rejection_db(0.0, 2.0) == pytest.approx(35.16, abs=0.01)
    assert image_rejection_db(0.31, 0.0) == pytest.approx(34.97, abs=0.01)


def test_image_rejection_of_a_swapped_pair_is_negative():
    assert image_rejection_db(0.0, 176.4) == pytest.approx(-30.05, abs=0.01)


def test_perfect_pair_has_no_finite_image_rejection():
    with pytest.raises(ValueError):
        image_rejection_db(0.0, 0.0)
    with pytest.raises(ValueError):
        image_rejection_db(float("nan"), 1.0)


# PHASE CONVENTION
def test_wrap_and_offset():
    assert wrap_deg(270.0) == pytest.approx(-90.0)
    assert wrap_deg(-190.0) == pytest.approx(170.0)
    assert quadrature_offset_deg(2.41e9, 2.4e9) == 90.0
    assert quadrature_offset_deg(2.39e9, 2.4e9) == -90.0
    with pytest.raises(ValueError):
        quadrature_offset_deg(2.4e9, 2.4e9)


def balance(name, f_rf=2.45e9):
    wave = read_wrdata(CASES / name, columns=BALANCE_COLUMNS)
    return quadrature(wave, f_rf, 2.4e9, 60e-9, 80e-9)


# KNOWN I AND Q
@pytest.mark.parametrize("name, gain_i, gain_q, phase_error", [
    ("iq_balance.txt", 12.0, 11.5, 2.0),
    ("iq_balance_i_low.txt", 11.5, 12.0, 2.0),
])
def test_known_gains_and_phase(name, gain_i, gain_q, phase_error):
    pair = balance(name)
    assert pair.gain_i_db == pytest.approx(gain_i, abs=1e-4)
    assert pair.gain_q_db == pytest.approx(gain_q, abs=1e-4)
    assert pair.gain_error_db == pytest.approx(0.5, abs=1e-4)
    assert pair.phase_error_deg == pytest.approx(phase_error, abs=1e-3)
    assert pair.phase_q_deg - pair.phase_i_deg == pytest.approx(90.0 + (2.0 if gain_i > gain_q else -2.0), abs=1e-3)


def test_a_factor_of_two_reads_as_six_db():
    pair = balance("iq_balance_double.txt")
    assert pair.gain_error_db == pytest.approx(20 * math.log10(2), abs=1e-4)
    assert pair.phase_error_deg == pytest.approx(0.0, abs=1e-3)


def test_an_inverted_q_reads_as_the_image():
    # Q lagging I at an RF above the LO: the sideband is swapped
    pair = balance("iq_balance_swapped.txt")
    assert pair.phase_error_deg == pytest.approx(180.0, abs=1e-3)
    assert image_rejection_db(pair.gain_error_db, pair.phase_error_deg) < -60


def test_the_other_sideband_is_right_when_q_lags():
    pair = balance("iq_balance_lower.txt", f_rf=2.35e9)
    assert pair.gain_i_db == pytest.approx(12.0, abs=1e-4)
    assert pair.phase_error_deg == pytest.approx(0.0, abs=1e-3)


# BENCH FIGURES
def test_balance_bench_figures():
    result = figures("iq_balance", CASES)
    assert result["gain_error_db"] == pytest.approx(0.5, abs=1e-4)
    assert result["phase_error_deg"] == pytest.approx(2.0, abs=1e-3)
    assert result["image_rejection_db"] == pytest.approx(image_rejection_db(0.5, 2.0), abs=1e-3)


@pytest.mark.parametrize("name, lower, vcm_err", [
    ("iq_chain.txt", 11.5, 4.2),
    ("iq_chain_i_low.txt", 11.5, 7.0),
])
def test_chain_takes_the_lower_channel(tmp_path, name, lower, vcm_err):
    shutil.copy(CASES / name, tmp_path / "iq_chain.txt")
    result = figures("iq_chain", tmp_path, vdd=1.8)
    assert result["cg_db"] == pytest.approx(lower, abs=1e-4)
    assert sorted([result["cg_i_db"], result["cg_q_db"]]) == [pytest.approx(11.5, abs=1e-4), pytest.approx(12.0, abs=1e-4)]
    assert result["gain_error_db"] == pytest.approx(0.5, abs=1e-4)
    assert result["phase_error_deg"] == pytest.approx(2.0, abs=1e-3)
    assert result["power_mw"] == pytest.approx(14.5 * 1.8, rel=1e-6)
    assert result["supply_ma"] == pytest.approx(9.0, abs=1e-6)
    assert result["lo_path_ma"] == pytest.approx(5.5, abs=1e-6)
    assert result["vcm_err_mv"] == pytest.approx(vcm_err, abs=1e-6)
    assert result["xp_sp_min_v"] == pytest.approx(0.20, abs=1e-6)


@pytest.mark.parametrize("name, flatness_i, flatness_q", [
    ("iq_ifbw.txt", 2.2, 2.5),
    ("iq_ifbw_i_low.txt", 2.5, 2.2),
])
def test_ifbw_takes_the_flatter_channel_as_no_excuse(tmp_path, name, flatness_i, flatness_q):
    shutil.copy(CASES / name, tmp_path / "iq_ifbw.txt")
    result = figures("iq_ifbw", tmp_path)
    assert result["flatness_i_db"] == pytest.approx(flatness_i, abs=1e-4)
    assert result["flatness_q_db"] == pytest.approx(flatness_q, abs=1e-4)
    assert result["flatness_db"] == pytest.approx(2.5, abs=1e-4)


@pytest.mark.parametrize("name, worst", [
    ("iq_iso.txt", "iso_q_lo2_db"),
    ("iq_iso_i.txt", "iso_i_lo_db"),
])
def test_iso_takes_the_worst_pair_and_tone(tmp_path, name, worst):
    shutil.copy(CASES / name, tmp_path / "iq_iso.txt")
    result = figures("iq_iso", tmp_path)
    # 0.6 V of LO against 1.2 mV of leak
    assert result[worst] == pytest.approx(20 * math.log10(0.6 / 1.2e-3), abs=1e-4)
    assert result["iso_db"] == pytest.approx(result[worst], abs=1e-9)
    assert min(value for key, value in result.items() if key != "iso_db") == pytest.approx(result["iso_db"])


# BROKEN FILES
def test_garbled_chain_exits_non_zero(tmp_path):
    shutil.copy(CASES / "iq_chain_garbled.txt", tmp_path / "iq_chain.txt")
    done = run_post("iq_chain", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_truncated_balance_exits_non_zero(tmp_path):
    shutil.copy(CASES / "iq_balance_truncated.txt", tmp_path / "iq_balance.txt")
    done = run_post("iq_balance", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    with pytest.raises((WaveformError, WindowError)):
        figures("iq_balance", tmp_path)


def test_single_mixer_file_is_no_quadrature_run(tmp_path):
    shutil.copy(CASES / "chain.txt", tmp_path / "iq_chain.txt")
    done = run_post("iq_chain", tmp_path)
    assert done.returncode != 0
    assert "ifp_i" in done.stderr
