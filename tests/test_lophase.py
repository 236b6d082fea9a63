import numpy as np
import pytest

from diomix.lophase import PERIOD, PHASES, figures, main
from diomix.wrdata import read_wrdata

LOW = 1.175
SWING = 0.45
RAMP = 40e-12            # 0-100 %, so 32 ps from 10 to 90 %
END = 25e-9
CURRENT = -2.5e-3
VBLQ = LOW + SWING / 2 - SWING / 4 + 7e-3


def pulse_train(time, rise_shift, fall_shift, start):
    """Trapezoid pulses that cross mid-swing at start + rise_shift and start + T/4 + fall_shift."""
    value = np.zeros_like(time)
    for offset in np.arange(0, END + PERIOD, PERIOD):
        rise = offset + start + rise_shift
        fall = offset + start + PERIOD / 4 + fall_shift
        value += np.clip((time - rise + RAMP / 2) / RAMP, 0, 1)
        value -= np.clip((time - fall + RAMP / 2) / RAMP, 0, 1)
    return LOW + SWING * value


def write_run(path, rise_shift, fall_shift, extra=None, end=END):
    """A lophase.txt with the same shifts on every phase, and extra fall shifts by phase."""
    time = np.arange(0, round(end / 1e-12) + 1) * 1e-12
    columns = [time]
    for number, phase in enumerate(PHASES):
        shift = fall_shift + (extra or {}).get(phase, 0.0)
        columns.append(pulse_train(time, rise_shift, shift, number * PERIOD / 4 + 1e-9))
    columns.append(np.full_like(time, LOW + SWING / 2))
    columns.append(np.full_like(time, VBLQ))
    columns.append(np.full_like(time, CURRENT))
    header = "time " + " ".join(f"v({phase})" for phase in PHASES) + " v(vblo) v(vblq) i(vddlo)"
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)) + "\n")
    return path


def figures_of(path):
    return figures(read_wrdata(path))


def test_overlap_and_widths(tmp_path):
    result = figures_of(write_run(tmp_path / "lophase.txt", -2e-12, 2e-12, {"g0": 1e-12}))
    assert result["overlap_ps"] == pytest.approx(4.0, abs=0.01)
    assert result["width_g90_pct"] == pytest.approx(100 * (PERIOD / 4 + 4e-12) / PERIOD, abs=1e-3)
    assert result["width_g0_pct"] == pytest.approx(100 * (PERIOD / 4 + 5e-12) / PERIOD, abs=1e-3)
    assert result["width_pct"] == result["width_g0_pct"]
    assert result["width_balance_ps"] == pytest.approx(1.0, abs=0.01)
    assert result["edge_ps"] == pytest.approx(32.0, abs=0.1)
    assert result["swing_min_vpp"] == pytest.approx(SWING, abs=1e-6)
    assert result["swing_max_vpp"] == pytest.approx(SWING, abs=1e-6)
    assert result["vsw_quarter_v"] == pytest.approx(SWING / 4, abs=1e-6)
    # equal ramps d apart meet d/2 of ramp above mid-swing; g0 overlaps g90 by 5 ps, the rest by 4 ps
    assert result["vcross_v"] == pytest.approx(LOW + SWING / 2 + SWING * 2.125e-12 / RAMP, abs=1e-5)
    assert result["gate_max_v"] == pytest.approx(LOW + SWING, abs=1e-6)
    assert result["current_ma"] == pytest.approx(2.5, abs=1e-9)
    # vblq 7 mV above vblo - V_sw/4
    assert result["vblq_v"] == pytest.approx(VBLQ, abs=1e-9)
    assert result["vblq_error_mv"] == pytest.approx(7.0, abs=1e-6)


def test_gap_reads_negative(tmp_path):
    result = figures_of(write_run(tmp_path / "lophase.txt", 3e-12, -3e-12))
    assert result["overlap_ps"] == pytest.approx(-6.0, abs=0.01)
    assert result["width_pct"] == pytest.approx(100 * (PERIOD / 4 - 6e-12) / PERIOD, abs=1e-3)


def test_truncated_file_fails(tmp_path, capsys):
    path = write_run(tmp_path / "lophase.txt", -2e-12, 2e-12)
    text = path.read_text()
    path.write_text(text[: len(text) * 2 // 3])
    assert main([], {"SIGNOFF_DIR": str(tmp_path)}) != 0
    assert capsys.readouterr().out == ""


def test_short_run_fails(tmp_path, capsys):
    write_run(tmp_path / "lophase.txt", -2e-12, 2e-12, end=10e-9)
    assert main([], {"SIGNOFF_DIR": str(tmp_path)}) != 0
    assert "too short" in capsys.readouterr().err


def test_prints_every_figure(tmp_path, capsys):
    write_run(tmp_path / "lophase.txt", -2e-12, 2e-12)
    assert main([], {"SIGNOFF_DIR": str(tmp_path)}) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    for name in ("width_pct", "width_balance_ps", "overlap_ps", "edge_ps", "swing_min_vpp", "swing_max_vpp",
                 "gate_max_v", "current_ma", "vsw_quarter_v", "vcross_v", "vblo_v", "vblq_error_mv"):
        assert name in names
