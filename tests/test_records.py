import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from diomix import WaveformError, read_wrdata
from diomix.mixer import (
    available_power_dbm,
    extrapolated_intercept,
    intercept_dbm,
    line_fit,
    source_emf,
    two_tone_levels,
)
from diomix.post import figures
from diomix.records import RecordError, main as records_main, s11_record, twotone_record
from diomix.wrdata import Waveform

ROOT = Path(__file__).resolve().parents[1]

F_LO = 2.4e9
STEP = 100e-12


# SYNTHETIC FILES
def write_table(path, scale, scale_values, columns):
    """Text laid out as ngspice wrdata writes it with wr_singlescale, wr_vecnames and numdgt=7."""
    names = [scale, *columns]
    lines = ["".join(f" {name:<14}" for name in names)]
    data = np.column_stack([scale_values, *columns.values()])
    lines += ["".join(f"{value: .7e} " for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def tones(time, parts):
    return sum(amplitude * np.cos(2 * np.pi * freq * time + phase) for amplitude, freq, phase in parts)


def if_pair(time, parts):
    """ifp and ifn about 0.9 V carrying parts in antiphase, with an LO leak common to both."""
    half = tones(time, parts) / 2
    common = 0.9 + tones(time, [(3e-3, F_LO, 0.3)])
    return common + half, common - half


def rf_pair(time, parts):
    half = tones(time, parts) / 2
    return half, -half


def twotone_wave(pin_dbm, gain_db=10.0, iip3_low=2.0, iip3_high=5.0, start=150e-9, stop=650e-9):
    """Two-tone IF with fundamentals at 1:1 and products at 3:1 from the given intercepts."""
    time = start + STEP * np.arange(round((stop - start) / STEP) + 1)
    fund_db = pin_dbm + gain_db
    im3_low_db = fund_db - 2 * (iip3_low - pin_dbm)
    im3_high_db = fund_db - 2 * (iip3_high - pin_dbm)
    amplitude = [10 ** (level / 20) for level in (fund_db, fund_db, im3_low_db, im3_high_db)]
    parts = [
        (amplitude[0], 10e6, 0.2), (amplitude[1], 12e6, -0.4),
        (amplitude[2], 8e6, 1.0), (amplitude[3], 14e6, -1.3),
        (1e-4, 2e6, 0.5), (2e-4, 20e6, 0.1),
    ]
    ifp, ifn = if_pair(time, parts)
    rfp, rfn = rf_pair(time, [(0.014, 2.41e9, 0.0), (0.014, 2.412e9, 0.7)])
    return time, {"v(rfp)": rfp, "v(rfn)": rfn, "v(ifp)": ifp, "v(ifn)": ifn}


def gain_wave(f_rf, gain_db, start, stop, rf_amplitude=0.014):
    time = start + STEP * np.arange(round((stop - start) / STEP) + 1)
    f_if = abs(f_rf - F_LO)
    ifp, ifn = if_pair(time, [(rf_amplitude * 10 ** (gain_db / 20), f_if, -0.6), (1e-4, 2 * f_if, 0.0)])
    rfp, rfn = rf_pair(time, [(rf_amplitude, f_rf, 0.4)])
    return time, {"v(rfp)": rfp, "v(rfn)": rfn, "v(ifp)": ifp, "v(ifn)": ifn}


def wave_of(time, columns):
    return Waveform("synthetic", ["time", *columns], np.column_stack([time, *columns.values()]))


BLOCKS = ("rfin", "core", "bias", "load", "cmfb", "lolim")


def run_folder(path, parameters, extracted=("core",), seed=1):
    path.mkdir(parents=True)
    lines = ["* run at tt, 1.8 V, 27 C", f".option seed={seed} ", ".param vdd=1.8"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    (path / "run.sp").write_text("\n".join(lines) + "\n.include cells.spice\n")
    markers = [f"* {block}, extracted by Magic" if block in extracted else f"* {block}" for block in BLOCKS]
    (path / "cells.spice").write_text("* The cells of bench\n" + "\n".join(markers) + "\n")
    return path


def run_post(bench, run_dir, **parameters):
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environ["SIGNOFF_DIR"] = str(run_dir)
    environ["SIGNOFF_VDD"] = "1.8"
    environ.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in parameters.items()})
    return subprocess.run(
        [sys.executable, "-m", "diomix.post", bench],
        cwd=ROOT, env=environ, capture_output=True, text=True, timeout=120,
    )


# SOURCE LEVELS
def test_available_power():
    assert available_power_dbm(math.sqrt(0.8e-3)) == pytest.approx(-30.0, abs=1e-9)
    assert available_power_dbm(0.028, resistance=50) == pytest.approx(-27.08, abs=0.01)
    assert source_emf(-30) == pytest.approx(0.028284, rel=1e-4)
    assert available_power_dbm(source_emf(-12.5)) == pytest.approx(-12.5, abs=1e-9)
    with pytest.raises(ValueError):
        available_power_dbm(0.0)


# INTERCEPTS
def test_intercept_from_one_level():
    assert intercept_dbm(-30, -20, -80) == pytest.approx(0.0)
    assert intercept_dbm(-30, -20, -100) == pytest.approx(10.0)
    assert intercept_dbm(-25, -20, -60) == pytest.approx(-5.0)


def test_extrapolated_intercept():
    pin = [-35, -30, -25]
    fund = [p + 12.0 for p in pin]
    im3 = [3 * p + 6.0 for p in pin]
    iip3, oip3 = extrapolated_intercept(pin, fund, im3)
    assert iip3 == pytest.approx(3.0)
    assert oip3 == pytest.approx(15.0)
    per_level = np.mean([intercept_dbm(*levels) for levels in zip(pin, fund, im3)])
    assert iip3 == pytest.approx(per_level)
    with pytest.raises(ValueError):
        extrapolated_intercept(pin, fund, im3[:2])
    with pytest.raises(ValueError):
        extrapolated_intercept(pin, fund, [np.nan, 0, 0])


def test_line_fit():
    slope, offset = line_fit([-35, -30, -25], [-99.0, -84.0, -69.0])
    assert slope == pytest.approx(3.0)
    assert offset == pytest.approx(6.0)
    assert line_fit([1, 2], [4, 2])[0] == pytest.approx(-2.0)
    with pytest.raises(ValueError):
        line_fit([1, 1], [2, 3])
    with pytest.raises(ValueError):
        line_fit([1], [2])


# TWO-TONE LEVELS
@pytest.mark.parametrize("iip3_low, iip3_high", [(2.0, 5.0), (5.0, 2.0)])
def test_two_tone_levels(iip3_low, iip3_high):
    time, columns = twotone_wave(-30, iip3_low=iip3_low, iip3_high=iip3_high)
    levels = two_tone_levels(wave_of(time, columns), 2.41e9, 2.412e9, F_LO, 150e-9, 650e-9)
    assert levels.fund_low_db == pytest.approx(-20.0, abs=1e-3)
    assert levels.fund_high_db == pytest.approx(-20.0, abs=1e-3)
    assert levels.im3_low_db == pytest.approx(-20.0 - 2 * (iip3_low + 30), abs=1e-3)
    assert levels.im3_high_db == pytest.approx(-20.0 - 2 * (iip3_high + 30), abs=1e-3)


def test_two_tone_lower_sideband():
    # RF at 2.39 and 2.388 GHz puts the same IF tones below the LO
    time, columns = twotone_wave(-30, iip3_low=1.0, iip3_high=4.0)
    levels = two_tone_levels(wave_of(time, columns), 2.39e9, 2.388e9, F_LO, 150e-9, 650e-9)
    assert levels.im3_low_db == pytest.approx(-82.0, abs=1e-3)
    assert levels.im3_high_db == pytest.approx(-88.0, abs=1e-3)


def test_two_tone_window_must_hold_whole_periods():
    time, columns = twotone_wave(-30)
    with pytest.raises(ValueError):
        two_tone_levels(wave_of(time, columns), 2.41e9, 2.412e9, F_LO, 400e-9, 650e-9)


@pytest.mark.parametrize("iip3_low, iip3_high, lower", [(2.0, 5.0, 2.0), (5.0, 2.0, 2.0)])
def test_twotone_figures(tmp_path, iip3_low, iip3_high, lower):
    time, columns = twotone_wave(-25, iip3_low=iip3_low, iip3_high=iip3_high)
    write_table(tmp_path / "twotone.txt", "time", time, columns)
    result = figures("twotone", tmp_path, 1.8, {"pin_dbm": -25.0})
    assert result["fund_low_dbv"] == pytest.approx(-15.0, abs=1e-3)
    assert result["iip3_low_dbm"] == pytest.approx(iip3_low, abs=1e-3)
    assert result["iip3_high_dbm"] == pytest.approx(iip3_high, abs=1e-3)
    assert result["iip3_dbm"] == pytest.approx(lower, abs=1e-3)


def test_twotone_post(tmp_path):
    time, columns = twotone_wave(-35)
    write_table(tmp_path / "twotone.txt", "time", time, columns)
    done = run_post("twotone", tmp_path, pin_dbm=-35.0)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["iip3_dbm"]) == pytest.approx(2.0, abs=1e-3)

    assert run_post("twotone", tmp_path).returncode != 0

    text = (tmp_path / "twotone.txt").read_text().split("\n")
    text[700] = text[700].replace("e-", "x-", 1)
    (tmp_path / "twotone.txt").write_text("\n".join(text))
    garbled = run_post("twotone", tmp_path, pin_dbm=-35.0)
    assert garbled.returncode != 0
    assert garbled.stdout == ""


# CONVERSION GAIN RECORDS
def test_gain_if_takes_one_if_period(tmp_path):
    # 1 MHz needs the whole 1 us window; 100 ns would hold a tenth of a period
    time, columns = gain_wave(2.401e9, 12.0, 150e-9, 1150e-9)
    write_table(tmp_path / "gain_if.txt", "time", time, columns)
    assert figures("gain_if", tmp_path, 1.8, {"fif": 1e6}) == {"cg_db": pytest.approx(12.0, abs=1e-3)}
    with pytest.raises(ValueError):
        figures("gain_if", tmp_path, 1.8, {})

    time, columns = gain_wave(2.401e9, 12.0, 150e-9, 650e-9)
    write_table(tmp_path / "gain_if.txt", "time", time, columns)
    with pytest.raises(ValueError):
        figures("gain_if", tmp_path, 1.8, {"fif": 1e6})


def test_gain_if_high(tmp_path):
    time, columns = gain_wave(2.55e9, 9.5, 150e-9, 250e-9)
    write_table(tmp_path / "gain_if.txt", "time", time, columns)
    assert figures("gain_if", tmp_path, 1.8, {"fif": 150e6})["cg_db"] == pytest.approx(9.5, abs=1e-3)


def test_gain_lo(tmp_path):
    time, columns = gain_wave(2.41e9, 6.0, 150e-9, 250e-9)
    write_table(tmp_path / "gain_lo.txt", "time", time, columns)
    done = run_post("gain_lo", tmp_path, lo_diff=0.3)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split(" = ")[1]) == pytest.approx(6.0, abs=1e-3)

    text = (tmp_path / "gain_lo.txt").read_text()
    (tmp_path / "gain_lo.txt").write_text(text[:len(text) // 2])
    truncated = run_post("gain_lo", tmp_path, lo_diff=0.3)
    assert truncated.returncode != 0
    assert truncated.stdout == ""


# RUN FOLDERS
def test_twotone_record(tmp_path):
    out = tmp_path / "out"
    for corner, iip3 in (("tt_027C_1v80", 4.0), ("ss_n40C_1v62", -1.0)):
        for pin in (-35.0, -30.0, -25.0):
            run = run_folder(out / "spec" / "twotone" / f"{corner}_pin_dbm_{pin}", {"pin_dbm": pin})
            time, columns = twotone_wave(pin, iip3_low=iip3 + 1.0, iip3_high=iip3)
            write_table(run / "twotone.txt", "time", time, columns)

    files, printed = twotone_record(out, "benches/records.toml")
    fits = files["twotone_fit.csv"].splitlines()
    assert fits[0].startswith("# python3 -m diomix.records twotone")
    assert "core extracted" in fits[0]
    rows = {line.split(",")[0]: line.split(",") for line in fits[2:]}
    assert rows.keys() == {"tt_027C_1v80", "ss_n40C_1v62"}
    for corner, iip3 in (("tt_027C_1v80", 4.0), ("ss_n40C_1v62", -1.0)):
        row = rows[corner]
        assert float(row[3]) == pytest.approx(1.0, abs=1e-3)
        assert float(row[4]) == pytest.approx(3.0, abs=1e-3)
        assert float(row[5]) == pytest.approx(3.0, abs=1e-3)
        assert float(row[8]) == pytest.approx(iip3, abs=1e-3)
    assert len(files["twotone.csv"].splitlines()) == 8


def test_record_refuses_a_mixed_core(tmp_path):
    out = tmp_path / "out"
    for pin, extracted in ((-30.0, ("core",)), (-25.0, BLOCKS)):
        run = run_folder(out / "spec" / "twotone" / f"tt_027C_1v80_pin_dbm_{pin}", {"pin_dbm": pin}, extracted=extracted)
        time, columns = twotone_wave(pin)
        write_table(run / "twotone.txt", "time", time, columns)
    with pytest.raises(RecordError):
        twotone_record(out, "benches/records.toml")


def test_record_refuses_a_failed_run(tmp_path):
    out = tmp_path / "out"
    run_folder(out / "spec" / "twotone" / "tt_027C_1v80_pin_dbm_-30.0", {"pin_dbm": -30.0})
    assert records_main(["twotone", str(out), str(tmp_path / "csv")]) == 1
    assert not (tmp_path / "csv").exists()


def s11_run(out, corner, offset):
    freqs = 0.5e9 + 25e6 * np.arange(101)
    run = run_folder(out / "spec" / "s11_wide" / corner, {})
    # worst at 2.5 GHz inside the band, and higher still at 3 GHz outside it
    frozen = -12.0 + offset + 4.0 * ((freqs - 1.2e9) / 1.8e9) ** 2
    s11 = 10 ** (frozen / 20) * np.exp(-1j * 2 * np.pi * freqs * 40e-12)
    write_table(run / "s11_frozen.txt", "frequency", freqs, {"s11_db": frozen, "s11_re": s11.real, "s11_im": s11.imag})
    write_table(run / "s11_cross.txt", "frequency", freqs, {"s11c_db": frozen - 0.5})
    return run


def test_s11_record(tmp_path):
    out = tmp_path / "out"
    s11_run(out, "tt_027C_1v80", 0.0)
    s11_run(out, "ss_n40C_1v62", 1.0)
    files, _ = s11_record(out, "benches/records.toml")
    worst = {line.split(",")[0]: [float(x) for x in line.split(",")[1:]] for line in files["s11_worst.csv"].splitlines()[2:]}
    band = -12.0 + 4.0 * (1.3 / 1.8) ** 2
    wide = -12.0 + 4.0 * (1.8 / 1.8) ** 2
    assert worst["tt_027C_1v80"] == pytest.approx([band, wide, band - 0.5, wide - 0.5], abs=1e-3)
    assert worst["ss_n40C_1v62"][0] == pytest.approx(band + 1.0, abs=1e-3)
    curve = files["s11.csv"].splitlines()
    assert curve[1] == "freq_ghz,tt_027C_1v80,ss_n40C_1v62"
    assert len(curve) == 2 + 101


def test_title_names_the_extracted_blocks(tmp_path):
    out = tmp_path / "out"
    for extracted, words in ((BLOCKS, "every block extracted"), ((), "every block schematic"),
                             (("core", "load"), "core, load extracted (capacitance only), other blocks schematic")):
        run = run_folder(out / str(len(extracted)) / "spec" / "s11_wide" / "tt_027C_1v80", {}, extracted=extracted)
        freqs = 0.5e9 + 25e6 * np.arange(101)
        s11 = np.full(101, 0.2 + 0.1j)
        write_table(run / "s11_frozen.txt", "frequency", freqs,
                    {"s11_db": 20 * np.log10(np.abs(s11)), "s11_re": s11.real, "s11_im": s11.imag})
        write_table(run / "s11_cross.txt", "frequency", freqs, {"s11c_db": 20 * np.log10(np.abs(s11))})
        files, _ = s11_record(out / str(len(extracted)), "benches/records.toml")
        assert words in files["s11.csv"].splitlines()[0]


def test_s11_touchstone_files(tmp_path):
    skrf = pytest.importorskip("skrf")
    out = tmp_path / "out"
    for corner, offset in (("tt_027C_1v80", 0.0), ("ss_n40C_1v62", 1.0), ("ff_n40C_1v98", 2.0), ("ss_085C_1v62", 0.5)):
        s11_run(out, corner, offset)
    files, _ = s11_record(out, "benches/records.toml")
    written = sorted(name for name in files if name.endswith(".s1p"))
    assert written == ["diomix_s11_ff_n40C_1v98.s1p", "diomix_s11_ss_n40C_1v62.s1p", "diomix_s11_tt_027C_1v80.s1p"]

    path = tmp_path / "ff.s1p"
    path.write_text(files["diomix_s11_ff_n40C_1v98.s1p"])
    network = skrf.Network(str(path))
    freqs = 0.5e9 + 25e6 * np.arange(101)
    expected = 10 ** ((-10.0 + 4.0 * ((freqs - 1.2e9) / 1.8e9) ** 2) / 20) * np.exp(-1j * 2 * np.pi * freqs * 40e-12)
    assert network.z0[:, 0] == pytest.approx(100.0)
    assert network.f == pytest.approx(freqs)
    assert network.s[:, 0, 0] == pytest.approx(expected, abs=1e-6)


def test_s11_record_refuses_a_complex_column_that_disagrees(tmp_path):
    out = tmp_path / "out"
    run = s11_run(out, "tt_027C_1v80", 0.0)
    lines = (run / "s11_frozen.txt").read_text().splitlines()
    fields = lines[5].split()
    fields[2] = f"{-float(fields[2]) * 2:.7e}"
    lines[5] = " ".join(fields)
    (run / "s11_frozen.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        s11_record(out, "benches/records.toml")


def test_s11_record_refuses_a_garbled_sweep(tmp_path):
    out = tmp_path / "out"
    run = s11_run(out, "tt_027C_1v80", 0.0)
    text = (run / "s11_cross.txt").read_text().replace("e+09", "e+O9", 1)
    (run / "s11_cross.txt").write_text(text)
    with pytest.raises(RecordError):
        s11_record(out, "benches/records.toml")


def test_frequency_scale(tmp_path):
    write_table(tmp_path / "ac.txt", "frequency", np.array([1e9, 2e9, 3e9]), {"s11_db": np.array([-9.0, -10.0, -11.0])})
    assert read_wrdata(tmp_path / "ac.txt", scale="frequency")["s11_db"][1] == -10.0
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "ac.txt")
