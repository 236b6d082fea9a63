import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from diomix import WindowError
from diomix.post import figures, main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

CHAIN = {
    "cg_db": 11.3,
    "power_mw": 21.24,
    "supply_ma": 9.5,
    "limiter_ma": 2.3,
    "vcm_err_mv": 4.2,
    "xp_sp_min_v": 0.15,
    "sp_min_v": 0.38,
}


def run_post(bench, run_dir, vdd="1.8"):
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environ["SIGNOFF_DIR"] = str(run_dir)
    if vdd is not None:
        environ["SIGNOFF_VDD"] = vdd
    return subprocess.run(
        [sys.executable, "-m", "diomix.post", bench],
        cwd=ROOT, env=environ, capture_output=True, text=True, timeout=120,
    )


def parse(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def test_chain_figures():
    result = figures("chain", CASES, vdd=1.8)
    assert result.keys() == CHAIN.keys()
    for name, expected in CHAIN.items():
        assert result[name] == pytest.approx(expected, abs=1e-6), name


def test_chain_power_scales_with_vdd():
    assert figures("chain", CASES, vdd=1.62)["power_mw"] == pytest.approx(11.8e-3 * 1.62e3, rel=1e-6)


def test_chain_supply_current_leaves_out_the_limiter():
    # 11.8 mA in all, 2.3 mA of it on vddlo
    result = figures("chain", CASES, vdd=1.62)
    assert result["supply_ma"] == pytest.approx(9.5, abs=1e-6)
    assert result["supply_ma"] + result["limiter_ma"] == pytest.approx(result["power_mw"] / 1.62, rel=1e-6)


def test_ifbw_figures():
    result = figures("ifbw", CASES)
    assert result["g10_db"] == pytest.approx(11.3, abs=1e-4)
    assert result["g150_db"] == pytest.approx(9.1, abs=1e-4)
    assert result["flatness_db"] == pytest.approx(2.2, abs=1e-4)


def test_iso_figures():
    assert figures("iso", CASES) == {"iso_db": pytest.approx(60.0, abs=1e-4)}


def test_coreiso_figures():
    result = figures("coreiso", CASES)
    assert result == {"iso_db": pytest.approx(40.0, abs=1e-4), "vcm_err_mv": pytest.approx(3.5, abs=1e-6)}


def test_coreiso_from_the_root(tmp_path):
    shutil.copy(CASES / "coreiso.txt", tmp_path / "coreiso.txt")
    done = run_post("coreiso", tmp_path, vdd=None)
    assert done.returncode == 0, done.stderr
    assert parse(done.stdout) == {"iso_db": pytest.approx(40.0, abs=1e-3), "vcm_err_mv": pytest.approx(3.5, abs=1e-4)}


@pytest.mark.parametrize("source", ["coreiso_garbled.txt", "iso.txt", None])
def test_bad_coreiso_file_exits_non_zero(tmp_path, source):
    # iso.txt has the LO at lop and lon only, so it must not pass for a core run
    if source is not None:
        shutil.copy(CASES / source, tmp_path / "coreiso.txt")
    done = run_post("coreiso", tmp_path, vdd=None)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "coreiso.txt" in done.stderr


def test_main_prints_figures(capsys):
    assert main(["chain"], {"SIGNOFF_DIR": str(CASES), "SIGNOFF_VDD": "1.8"}) == 0
    printed = parse(capsys.readouterr().out)
    assert printed == {name: pytest.approx(value, rel=1e-5) for name, value in CHAIN.items()}


def test_module_runs_from_the_root(tmp_path):
    shutil.copy(CASES / "iso.txt", tmp_path / "iso.txt")
    done = run_post("iso", tmp_path)
    assert done.returncode == 0, done.stderr
    assert parse(done.stdout) == {"iso_db": pytest.approx(60.0, abs=1e-3)}


@pytest.mark.parametrize("name", ["chain_truncated.txt", "chain_garbled.txt"])
def test_bad_chain_file_exits_non_zero(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / "chain.txt")
    done = run_post("chain", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "chain.txt" in done.stderr


def test_chain_cut_at_a_row_boundary_raises(tmp_path, capsys):
    lines = (CASES / "chain.txt").read_text().splitlines(keepends=True)
    (tmp_path / "chain.txt").write_text("".join(lines[:-80]))
    with pytest.raises(WindowError, match="not inside the data"):
        figures("chain", tmp_path, vdd=1.8)
    assert main(["chain"], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}) == 1
    assert capsys.readouterr().out == ""


def test_missing_file_exits_non_zero(tmp_path):
    done = run_post("ifbw", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_chain_without_vdd_exits_non_zero(capsys):
    assert main(["chain"], {"SIGNOFF_DIR": str(CASES)}) == 1
    assert capsys.readouterr().out == ""
