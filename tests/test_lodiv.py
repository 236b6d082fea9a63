import numpy as np
import pytest

from diomix import lodiv

PERIOD = 1 / 2.4e9
COLUMNS = lodiv.COLUMNS


def square(time, delay, duty):
    phase = ((time - delay) / PERIOD) % 1
    return np.where(phase < duty, 1.8, 0.0)


def write(path, duty=0.5, skew=0.0, stop=200e-9, cut=False):
    time = np.arange(145e-9, stop + 1e-9, 0.5e-12)
    ip = square(time, 0, duty)
    qp = square(time, PERIOD / 4 + skew, duty)
    latch = 0.25 * np.sin(2 * np.pi * 2.4e9 * time)
    columns = [time, ip, 1.8 - ip, qp, 1.8 - qp, np.full_like(time, -2e-3), 1.5 + latch, 1.5 - latch]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    text = " ".join(COLUMNS) + "\n" + rows + "\n"
    if cut:
        text = text[: len(text) // 2]
    path.write_text(text)
    return path.parent


def test_counts_duty_and_skew(tmp_path):
    result = lodiv.figures(write(tmp_path / "lodiv.txt", duty=0.49, skew=2e-12))
    assert result["periods_i"] == 120
    assert result["periods_q"] == 120
    assert result["duty_pct"] == pytest.approx(49, abs=0.01)
    assert result["skew_ps"] == pytest.approx(2, abs=0.01)
    assert result["current_ma"] == pytest.approx(2, rel=1e-6)
    assert result["swing_v"] == pytest.approx(0.5, abs=1e-3)


def test_short_run_fails(tmp_path):
    with pytest.raises(ValueError, match="not over the window"):
        lodiv.figures(write(tmp_path / "lodiv.txt", stop=180e-9))


def test_truncated_file_fails(tmp_path):
    run = write(tmp_path / "lodiv.txt", cut=True)
    assert lodiv.main({"SIGNOFF_DIR": str(run)}) == 1


def test_missing_file_fails(tmp_path):
    assert lodiv.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
