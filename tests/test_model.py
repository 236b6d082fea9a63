import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from diomix import model
from diomix.modelbench import (
    SimulationError, core_roles, crossing, device_flicker, device_noise, echoed, load_resistor_noise, read_ascii_raw,
    read_if_sweep,
)

ROOT = Path(__file__).resolve().parents[1]


# INPUT NETWORK
def test_input_divider_of_a_synthetic_network():
    # 8 pF into 20 mS with 0.6 pF at sp, worked by hand: 0.9196 at 2.41 GHz
    divider = model.input_divider(2.41e9, 8e-12, 20e-3, 0.6e-12)
    assert abs(divider) == pytest.approx(0.919, abs=0.001)
    assert model.db20(divider) == pytest.approx(-0.73, abs=0.01)


def test_input_network_recovers_its_elements():
    frequency, c_series, g_in, c_shunt = 2.41e9, 8e-12, 20e-3, 0.6e-12
    v_port = 1.0
    v_sp = v_port * model.input_divider(frequency, c_series, g_in, c_shunt)
    i_port = v_sp * (g_in + 2j * np.pi * frequency * c_shunt)
    found = model.input_network(frequency, v_port, v_sp, i_port)
    assert found == pytest.approx((c_series, g_in, c_shunt), rel=1e-9)


# CONVERSION GAIN
def square(n=128, g_on=10e-3):
    return np.where(np.arange(n) < n // 2, g_on, -g_on)


def test_square_wave_switches_fully():
    assert model.switching_factor(square()) == pytest.approx(1.0, abs=1e-3)


def test_slow_crossing_loses_gain():
    phase = 2 * np.pi * np.arange(128) / 128
    sine = 10e-3 * np.cos(phase)
    # a sine's fundamental is pi/4 of a square wave's of the same peak
    assert model.switching_factor(sine) == pytest.approx(np.pi / 4, rel=1e-6)


def test_harmonic_sign_convention():
    phase = 2 * np.pi * np.arange(64) / 64
    samples = np.exp(1j * 3 * phase)
    assert abs(model.harmonic(samples, 3)) == pytest.approx(1.0)
    assert abs(model.harmonic(samples, -3)) == pytest.approx(0.0, abs=1e-12)


def test_if_load_from_admittance():
    r_load, c_if, frequency = 400.0, 1.3e-12, 10e6
    y = np.full(16, 1 / r_load + 2j * np.pi * frequency * c_if)
    assert model.if_load(y, frequency) == pytest.approx((r_load, c_if), rel=1e-9)


def test_conversion_gain_of_the_budget():
    # 20 mS into 350 ohm, hard switched, far below the pole: 13.0 dB
    gain = model.conversion_gain(20e-3, 350.0, 1.0, 10e6, 1e15)
    assert model.db20(gain) == pytest.approx(12.98, abs=0.01)
    pole = model.conversion_gain(20e-3, 350.0, 1.0, 100e6, 100e6)
    assert model.db20(gain) - model.db20(pole) == pytest.approx(3.01, abs=0.01)


# LINEARITY
@pytest.mark.parametrize("a2", [0.0, 0.004])
@pytest.mark.parametrize("sign", [1, -1])
def test_iip3_of_a_known_cubic(a2, sign):
    # i = 10m v - 2m v^3: A^2 = (4/3)(5) V^2, A^2/800 = 8.33 mW, 9.21 dBm
    a1, a3 = 10e-3, sign * -2e-3
    v = np.linspace(-0.4, 0.4, 161)
    i = a1 * v + a2 * v ** 2 + a3 * v ** 3
    coefficients = model.gm_polynomial(v, i)
    assert model.iip3_dbm(coefficients[1], coefficients[3]) == pytest.approx(9.21, abs=0.1)


def test_iip3_refers_to_the_source_resistance():
    assert model.iip3_dbm(10e-3, -2e-3, r_source=50) - model.iip3_dbm(10e-3, -2e-3) == pytest.approx(3.01, abs=0.01)


def test_iip3_rises_when_the_input_network_attenuates():
    assert model.refer_iip3(0.0, 1.0, 0.5) == pytest.approx(6.02, abs=0.01)


def test_iip3_of_a_linear_stage_fails():
    with pytest.raises(ValueError):
        model.iip3_dbm(10e-3, 0.0)


# CASCADE
# CG: i = 10m v - 2m v^3, A_1^2 = 6.667 V^2. IF side: v = 400 i - 4e5 i^3, A_2^2 = 1.333e-3 A^2.
# 1/A^2 = 0.15 + 1e-4/1.333e-3 = 0.225 V^-2, A^2 = 4.444 V^2, 7.45 dBm from 100 ohm.
CG_STAGE = (10e-3, -2e-3)
IF_STAGE = (400.0, -4e5)


def cascade_dbm(cg=CG_STAGE, if_side=IF_STAGE):
    first = model.intercept_amplitude(*cg)
    second = model.intercept_amplitude(*if_side)
    return model.available_dbm(model.cascade_intercept(first, cg[0], second))


def test_known_cascade():
    assert cascade_dbm() == pytest.approx(7.45, abs=0.01)
    assert model.iip3_dbm(*CG_STAGE) == pytest.approx(9.21, abs=0.01)


def test_cascade_matches_the_composed_polynomial():
    (a1, a3), (b1, b3) = CG_STAGE, IF_STAGE
    v = np.linspace(-0.2, 0.2, 201)
    i = a1 * v + a3 * v ** 3
    out = b1 * i + b3 * i ** 3
    c1, c3 = model.sweep_cubic(v, out, degree=9)
    assert model.iip3_dbm(c1, c3) == pytest.approx(cascade_dbm(), abs=0.1)


@pytest.mark.parametrize("cg_sign, if_sign", [(1, -1), (-1, 1), (-1, -1)])
def test_cascade_is_blind_to_the_sign_of_each_stage(cg_sign, if_sign):
    cg = (cg_sign * CG_STAGE[0], cg_sign * CG_STAGE[1])
    if_side = (if_sign * IF_STAGE[0], if_sign * IF_STAGE[1])
    assert cascade_dbm(cg, if_side) == pytest.approx(cascade_dbm(), abs=1e-9)


def test_opposite_cubic_signs_still_add_in_phase():
    expansive = (IF_STAGE[0], -IF_STAGE[1])
    assert cascade_dbm(if_side=expansive) == pytest.approx(cascade_dbm(), abs=1e-9)


def test_first_gain_enters_squared():
    # With a nearly linear CG the cascade is the IF side's intercept over a1,
    # so doubling a1 lowers it by 6.02 dB, not 3.01 dB.
    single = cascade_dbm(cg=(10e-3, -1e-12))
    double = cascade_dbm(cg=(20e-3, -1e-12))
    assert single - double == pytest.approx(6.02, abs=0.01)
    assert single == pytest.approx(model.available_dbm(model.intercept_amplitude(*IF_STAGE) / 10e-3), abs=0.01)


def test_twice_the_cubic_costs_3_db():
    assert model.iip3_dbm(10e-3, -4e-3) - model.iip3_dbm(*CG_STAGE) == pytest.approx(-3.01, abs=0.01)


def test_cascade_refuses_a_zero_intercept():
    with pytest.raises(ValueError):
        model.cascade_intercept(0.0, 10e-3, 0.1)


def garbled_sweeps():
    x = np.linspace(-1.0, 1.0, 41)
    y = 3 * x - x ** 3
    with_nan = y.copy()
    with_nan[7] = np.nan
    yield "nan", x, with_nan
    yield "falls", x[::-1], y
    yield "repeats", np.concatenate([x[:20], x[19:]]), np.concatenate([y[:20], y[19:]])
    yield "one side", x + 2, y
    yield "short", x[:10], y[:10]
    yield "ragged", x, y[:-1]


@pytest.mark.parametrize("name, x, y", list(garbled_sweeps()), ids=lambda value: value if isinstance(value, str) else "")
def test_garbled_sweep_fails(name, x, y):
    with pytest.raises(ValueError):
        model.sweep_cubic(x, y)


def test_if_sweep_file(tmp_path):
    drive = np.linspace(-1e-3, 1e-3, 81)
    rows = "".join(f" {i:.6e} {400 * 2 * i:.6e}\n" for i in drive)
    (tmp_path / "ifsweep.txt").write_text(" i-sweep vout\n" + rows)
    current, voltage = read_if_sweep(tmp_path)
    b1, b3 = model.sweep_cubic(current, voltage)
    assert b1 == pytest.approx(400.0, rel=1e-6)
    assert current[-1] == pytest.approx(2e-3)


def test_garbled_if_sweep_file_fails(tmp_path):
    drive = np.linspace(-1e-3, 1e-3, 81)
    rows = [f" {i:.6e} {800 * i:.6e}\n" for i in drive]
    rows[40] = " 0.000000e+00 -1.2x4e-01\n"
    (tmp_path / "ifsweep.txt").write_text(" i-sweep vout\n" + "".join(rows))
    with pytest.raises(SimulationError):
        read_if_sweep(tmp_path)


# NOISE
def ideal_square_coefficients(harmonics):
    return {n: 2 / (n * np.pi) for n in harmonics}


def test_noiseless_hard_switched_mixer_folds_the_source():
    # A white source folds from every odd harmonic: F = sum 1/n^2 = pi^2/8, 0.91 dB
    harmonics = range(1, 20001, 2)
    coefficients = ideal_square_coefficients(harmonics)
    source = {n: (1e-20, 1e-20) for n in harmonics}
    total = model.folded_noise(source, coefficients)
    sidebands = model.folded_noise({1: source[1]}, coefficients)
    assert model.nf_dsb_db(total, sidebands) == pytest.approx(0.912, abs=0.002)


def test_nf_with_a_load_as_noisy_as_the_source():
    # Up to the 7th harmonic the source folds 1 + 1/9 + 1/25 + 1/49 = 1.1715 times
    # its two sidebands, and a load adds one more: F = 2.1715, 3.37 dB.
    harmonics = (1, 3, 5, 7)
    coefficients = ideal_square_coefficients(harmonics)
    source = {n: (3e-21, 3e-21) for n in harmonics}
    sidebands = model.folded_noise({1: source[1]}, coefficients)
    total = model.folded_noise(source, coefficients) + sidebands
    assert model.nf_dsb_db(total, sidebands) == pytest.approx(3.368, abs=0.005)


def test_switch_term():
    # Two pairs of 1.6 mA, A = 1 V, gamma = 1, R_L = 400 ohm at 300 K:
    # 2 x 16 kT gamma R_L^2 I/(pi A) = 1.8001e-16 V^2/Hz
    kt = model.BOLTZMANN * 300.0
    expected = 2 * 16 * kt * 400.0 ** 2 * 1.6e-3 / np.pi
    assert expected == pytest.approx(1.8001e-16, rel=1e-3)
    assert model.switch_noise(1.0, 400.0, 1.6e-3, 1.0, 300.0 - model.ZERO_CELSIUS) == pytest.approx(expected)


def test_switch_flicker_follows_the_mean_transconductance():
    # 2I/(pi A) = 1 mS against 10 mS at the crossing: a hundredth of the crossing's noise
    a_lo = 2 * 1.6e-3 / (np.pi * 1e-3)
    flicker = model.switch_flicker(1e-22, 1.0, 1.6e-3, a_lo, 10e-3)
    assert flicker == pytest.approx(1e-24)


# LO FEEDTHROUGH
def test_sink_term():
    # 1 % of 1.6 mA commutated into 50 ohm: (4/pi)(16 uA)(50) = 1.0186 mV, over 0.6 V
    ratio = model.lo_feedthrough(1.6e-3, 0.01, 50.0, 0.6)
    assert ratio == pytest.approx(1.0186e-3 / 0.6, rel=1e-3)


def test_quad_term_needs_a_duty_error():
    assert model.quad_feedthrough(1.6e-3, 1e-3, 0.0, 18e9, 1 / 2.4e9, 50.0) == 0.0
    assert model.quad_feedthrough(1.6e-3, 1e-3, 0.01, 18e9, 1 / 2.4e9, 50.0) > 0.0


def test_current_mismatch():
    # gm/Id of 10 and 1 mV a device: 1.414 % between two
    assert model.current_mismatch(1e-3, 10.0) == pytest.approx(0.01414, rel=1e-3)


# GATE WAVEFORM
def test_crossing_of_a_sine():
    steps, amplitude = 128, 0.25
    phase = 2 * np.pi * (np.arange(steps) + 0.3) / steps
    high, low = amplitude * np.sin(phase) + 0.01, -amplitude * np.sin(phase) + 0.01
    offset, slope, duty = crossing(high, low)
    assert offset == pytest.approx(0.01, abs=1e-4)
    assert slope == pytest.approx(2 * amplitude * 2 * np.pi * 2.4e9, rel=1e-3)
    assert duty == pytest.approx(0.5, abs=1e-3)


def test_a_drive_that_never_crosses_fails():
    with pytest.raises(SimulationError):
        crossing(np.full(64, 0.2), np.full(64, -0.2))


# SIMULATION OUTPUT
def test_echoed_rows():
    stdout = "drive 0 1.5 -2e-3\nNote: something\ndrive 1 2 3\n"
    assert echoed(stdout, "drive", 2) == {0: [1.5, -2e-3], 1: [2.0, 3.0]}


def test_missing_echoed_rows_fail():
    with pytest.raises(SimulationError):
        echoed("drive 0 1.5\n", "inject", 2)


def test_garbled_echoed_row_is_not_read():
    with pytest.raises(SimulationError):
        echoed("drive 0 1.5 x2\n", "drive", 2)


RAW = """\
Title: t
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 1
Variables:
	0	frequency	frequency
	1	onoise_spectrum	voltage-density
	2	onoise.m.xdut.xopen.xcore.x3.msky130_fd_pr__nfet_01v8	voltage-density
	3	onoise.m.xdut.xopen.xcore.x3.msky130_fd_pr__nfet_01v8.1overf	voltage-density
Values:
 0	1.0e+07
	5.0e-09
	5.0e-09
	3.0e-09
"""


def test_ascii_raw(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = read_ascii_raw(path)
    assert device_noise(vectors) == {"m.xdut.xopen.xcore.x3.msky130_fd_pr__nfet_01v8": pytest.approx([25e-18])}
    assert device_flicker(vectors) == {"m.xdut.xopen.xcore.x3.msky130_fd_pr__nfet_01v8": pytest.approx([9e-18])}


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW[:-12])
    with pytest.raises(SimulationError):
        read_ascii_raw(path)


def test_devices_that_do_not_add_up_fail(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("\t5.0e-09\n\t3.0e-09", "\t1.0e-09\n\t3.0e-09"))
    with pytest.raises(SimulationError):
        device_noise(read_ascii_raw(path))


def test_core_roles_by_gate(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt core sp sn vbs vgcg glp gln ifp ifn vss\n"
        "X0 vss vbs sp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5\n"
        "X1 sp vgcg xp vss sky130_fd_pr__nfet_01v8 w=5 l=0.165\n"
        "X2 ifp glp xp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
        "X3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
        ".ends\n"
    )
    roles = core_roles(netlist)
    assert roles.group("m.xdut.xopen.xcore.x2.msky130_fd_pr__nfet_01v8") == "switches"
    assert roles.group("m.xdut.xopen.xcore.x1.msky130_fd_pr__nfet_01v8") == "transconductor"
    assert roles.group("m.xdut.xopen.xcore.x0.msky130_fd_pr__nfet_01v8") == "transconductor"
    assert roles.group("m.xdut.xopen.xcore.x3.msky130_fd_pr__nfet_01v8") == "core dummies"
    assert roles.group("r.xdut.xopen.xload.xrp.rbody") == "load"
    assert roles.group("rsn") == "source"


def test_load_resistors_in_the_schematic_and_the_extraction():
    schematic = {
        "r.xdut.xopen.xload.xrp.rbody": [2e-17],
        "r.xdut.xopen.xload.xrp.rhead": [1e-19],
        "r.xdut.xopen.xload.xrn.rbody": [3e-17],
        "m.xdut.xopen.xload.xmp.msky130_fd_pr__pfet_01v8": [5e-17],
    }
    extracted = {
        "r.xdut.xopen.xload.x18.x0.rbody": [2e-17],
        "r.xdut.xopen.xload.x21.x0.rbody": [0.0],
        "r.xdut.xopen.xload.x24.x0.rbody": [3e-17],
        "r.xdut.xopen.xload.rsubstrate": [1e-30],
        "r.xdut.xopen.xcm.x9.x0.rbody": [4e-17],
    }
    assert sorted(load_resistor_noise(schematic)) == [2e-17, 3e-17]
    assert sorted(load_resistor_noise(extracted)) == [0.0, 2e-17, 3e-17]


# THE BENCH
def run_bench(tmp_path, fake_ngspice):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    ngspice = bin_dir / "ngspice"
    ngspice.write_text(fake_ngspice)
    ngspice.chmod(0o755)
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    for name in ("header.spice", "cells.spice"):
        (run_dir / name).write_text("* empty\n")
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environ.update({
        "PATH": f"{bin_dir}{os.pathsep}{environ.get('PATH', '')}",
        "SIGNOFF_DIR": str(run_dir),
        "SIGNOFF_HEADER": str(run_dir / "header.spice"),
        "SIGNOFF_NETLIST": str(run_dir / "cells.spice"),
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_TEMP": "27",
    })
    return subprocess.run(
        [sys.executable, "-m", "diomix.modelbench"],
        cwd=ROOT, env=environ, capture_output=True, text=True, timeout=120,
    )


@pytest.mark.parametrize("fake", [
    "#!/bin/sh\nexit 1\n",
    "#!/bin/sh\necho 'Error: unknown subckt: diomix'\n",
    "#!/bin/sh\nprintf 'time v(xdut.glp)\\n0 1\\n' > gate.txt\n",
])
def test_bench_without_good_simulations_prints_no_figure(tmp_path, fake):
    done = run_bench(tmp_path, fake)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_bench_without_its_environment_fails():
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run(
        [sys.executable, "-m", "diomix.modelbench"],
        cwd=ROOT, env=environ, capture_output=True, text=True, timeout=60,
    )
    assert done.returncode != 0
    assert " = " not in done.stdout
