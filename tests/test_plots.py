import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TITLE = "# python3 -m diomix.records NAME from build/signoff/records/NAME: signoff sim benches/records.toml, core extracted (capacitance only), other blocks schematic\n"

RECORDS = {
    "gain_if.csv": "corner,if_mhz,cg_db\n" + "".join(f"tt_027C_1v80,{f},{13 - f / 100:.3f}\n" for f in (1, 10, 100, 200)),
    "gain_lo.csv": "corner,lo_diff_v,cg_db\n" + "".join(f"tt_027C_1v80,{a / 10},{12 + a / 10:.3f}\n" for a in range(3, 10)),
    "s11.csv": "freq_ghz,tt_027C_1v80,ss_n40C_1v62\n" + "".join(f"{0.5 + k * 0.025:.3f},{-12 + k * 0.02:.2f},{-11 + k * 0.02:.2f}\n" for k in range(101)),
    "twotone.csv": "corner,pin_dbm,fund_low_dbv,fund_high_dbv,im3_low_dbv,im3_high_dbv,iip3_low_dbm,iip3_high_dbm,iip3_dbm\n"
    + "".join(f"{c},{p},{p + 7},{p + 7},{3 * p + 9},{3 * p + 8},{-1 + o},{-0.5 + o},{-1 + o}\n" for c, o in (("tt_027C_1v80", 0), ("ss_n40C_1v62", -1)) for p in (-35, -30, -25)),
    "twotone_fit.csv": "corner,pin_min_dbm,pin_max_dbm,fund_slope,im3_low_slope,im3_high_slope,iip3_low_dbm,iip3_high_dbm,iip3_dbm,oip3_dbv\n"
    "tt_027C_1v80,-35,-25,1.0,3.0,3.0,-1.0,-0.5,-1.0,6.0\nss_n40C_1v62,-35,-25,1.0,3.0,3.0,-2.0,-1.5,-2.0,5.0\n",
    "isolation.csv": "corner,sample,seed,iso_db\n" + "".join(f"tt_027C_1v80,{k},{k},{55 + k / 2}\n" for k in range(1, 21)),
}
PNGS = ["plot_gain_if.png", "plot_gain_lo.png", "plot_s11.png", "plot_twotone.png", "plot_isolation.png"]


def write_records(folder, records):
    for name, body in records.items():
        (folder / name).write_text(TITLE + body)


def run_plots(tmp_path, *names):
    return subprocess.run(
        [sys.executable, "doc/plots.py", "--records", str(tmp_path), "--out", str(tmp_path), *names],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_every_plot(tmp_path):
    write_records(tmp_path, RECORDS)
    done = run_plots(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "plot_noise.png not made" in done.stdout
    for name in PNGS:
        path = tmp_path / name
        assert path.stat().st_size < 60_000, name
        assert png_size(path) == (640, 400), name
        assert b"doc/plots.py" in path.read_bytes(), name


def test_noise_plot(tmp_path):
    (tmp_path / "noise_contributions.csv").write_text(TITLE + "group,share\nCG pair,0.3\nload,0.45\nswitches,0.25\n")
    done = run_plots(tmp_path, "noise")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "plot_noise.png").stat().st_size < 60_000


def test_noise_plot_asked_without_its_record(tmp_path):
    done = run_plots(tmp_path, "noise")
    assert done.returncode != 0
    assert "noise_contributions.csv does not exist" in done.stderr
    assert not (tmp_path / "plot_noise.png").exists()


@pytest.mark.parametrize("body", [
    "corner,if_mhz,cg_db\ntt_027C_1v80,1,twelve\n",
    "corner,if_mhz\ntt_027C_1v80,1\n",
])
def test_garbled_record(tmp_path, body):
    (tmp_path / "gain_if.csv").write_text(TITLE + body)
    done = run_plots(tmp_path, "gain_if")
    assert done.returncode != 0
    assert not (tmp_path / "plot_gain_if.png").exists()


def test_record_without_title(tmp_path):
    (tmp_path / "gain_lo.csv").write_text(RECORDS["gain_lo.csv"])
    assert run_plots(tmp_path, "gain_lo").returncode != 0
