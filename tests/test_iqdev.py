import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from diomix.iqdev import COLUMNS, WINDOW, chain_gates_figures
from diomix.wrdata import Waveform, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
STEP = 5e-12
PERIOD = 1 / 2.4e9


def gate(time, start, width, low, high, edge=40e-12):
    """Trapezoidal pulses, one a period, at low outside and high from start for width at mid-level."""
    phase = np.mod(time - start + edge / 2, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - width) / edge, 0, 1)
    return low + (high - low) * (rise - fall)


def synthetic(gain_i=4.0, gain_q=3.0, phase_q=88.0, loss_150=0.7, overlap=4e-12):
    """A run whose figures are known: RF tones of 10 mV, IF pairs at the given gains and Q phase."""
    time = np.arange(0, 150e-9 + STEP / 2, STEP)
    rf = 0.01 * (np.cos(2 * np.pi * 2.41e9 * time) + np.cos(2 * np.pi * 2.55e9 * time))
    lag = math.radians(phase_q)
    i_diff = 0.01 * (gain_i * np.cos(2 * np.pi * 10e6 * time) + gain_i * loss_150 * np.cos(2 * np.pi * 150e6 * time))
    q_diff = 0.01 * (gain_q * np.cos(2 * np.pi * 10e6 * time + lag) + gain_q * loss_150 * np.cos(2 * np.pi * 150e6 * time))
    ripple = 0.03 * np.cos(2 * np.pi * 4.8e9 * time)
    quarter = PERIOD / 4
    columns = {
        "time": time,
        "v(rfp)": rf / 2,
        "v(rfn)": -rf / 2,
        "v(ifp_i)": 0.9 + ripple + i_diff / 2,
        "v(ifn_i)": 0.9 + ripple - i_diff / 2,
        "v(ifp_q)": 0.9 + ripple + q_diff / 2,
        "v(ifn_q)": 0.9 + ripple - q_diff / 2,
        "v(vcm)": np.full_like(time, 0.9),
        "i(vdd)": np.full_like(time, -3.5e-3),
        "v(g0)": gate(time, -overlap / 2, quarter + overlap, 1.18, 1.63),
        "v(g90)": gate(time, quarter - overlap / 2, quarter + overlap, 1.18, 1.63),
        "v(vblo)": np.full_like(time, 1.405),
        "v(xdut.xopen.xcore.xp)": np.full_like(time, 0.5),
        "v(xdut.xopen.xcore.xn)": np.full_like(time, 0.52),
        "v(xdut.xopen.sp)": np.full_like(time, 0.23),
        "v(xdut.xopen.sn)": np.full_like(time, 0.23),
    }
    return Waveform("synthetic", list(columns), np.column_stack(list(columns.values())))


def figures(wave):
    t1 = float(wave.time[-1])
    return chain_gates_figures(wave, t1 - WINDOW, t1, 1.8)


def test_columns_match_the_bench():
    assert tuple(synthetic().names) == COLUMNS


def test_gains_and_balance():
    result = figures(synthetic())
    assert result["cg_i_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-4)
    assert result["cg_q_db"] == pytest.approx(20 * math.log10(3.0), abs=1e-4)
    assert result["cg_db"] == result["cg_q_db"]
    assert result["iq_gain_error_db"] == pytest.approx(20 * math.log10(4 / 3), abs=1e-4)
    assert result["iq_phase_deg"] == pytest.approx(88.0, abs=1e-3)
    assert result["iq_phase_error_deg"] == pytest.approx(2.0, abs=1e-3)
    assert result["flatness_db"] == pytest.approx(-20 * math.log10(0.7), abs=1e-4)


def test_levels_and_overlap():
    result = figures(synthetic(overlap=6e-12))
    assert result["supply_ma"] == pytest.approx(3.5, abs=1e-9)
    assert result["if_ripple_mv"] == pytest.approx(60.0, abs=0.5)
    assert result["xp_sp_min_v"] == pytest.approx(0.27, abs=1e-9)
    assert result["gate_overlap_ps"] == pytest.approx(6.0, abs=0.05)


def test_a_gap_reads_negative():
    assert figures(synthetic(overlap=-3e-12))["gate_overlap_ps"] == pytest.approx(-3.0, abs=0.05)


def write(wave, path):
    lines = [" ".join(wave.names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in wave.data]
    path.write_text("\n".join(lines) + "\n", encoding="ascii")


def run_post(run_dir):
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environ["SIGNOFF_DIR"] = str(run_dir)
    environ["SIGNOFF_VDD"] = "1.8"
    return subprocess.run(
        [sys.executable, "-m", "diomix.iqdev", "chain_gates"],
        cwd=ROOT, env=environ, capture_output=True, text=True, timeout=120,
    )


def test_main_prints_every_figure(tmp_path):
    write(synthetic(), tmp_path / "chain_gates.txt")
    assert read_wrdata(tmp_path / "chain_gates.txt", columns=COLUMNS)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert "cg_i_db" in names and "gate_overlap_ps" in names


def test_a_missing_column_fails(tmp_path):
    wave = synthetic()
    keep = [name for name in wave.names if name != "v(ifp_q)"]
    write(Waveform("cut", keep, wave.data[:, [wave.names.index(name) for name in keep]]), tmp_path / "chain_gates.txt")
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "v(ifp_q)" in done.stderr


def test_no_run_folder_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "no such file" in done.stderr
