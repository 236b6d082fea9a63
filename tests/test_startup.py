import pytest

from diomix.post import figures, startup_figures

GOOD = "ns_op_v = 0.0899\nref_ratio_pct = 99.87\ncm_err_mv = 1.2\n"


def test_ratio_is_read():
    assert startup_figures(GOOD) == {"iref_pct": pytest.approx(99.87)}


def test_transient_fallback_gives_no_figure():
    with pytest.raises(ValueError, match="transient"):
        startup_figures("Note: Transient op started\n" + GOOD)


@pytest.mark.parametrize("text", ["", "ref_ratio_pct = abc\n", GOOD + GOOD, "ref_ratio_pct = nan\n"])
def test_missing_or_garbled_ratio_raises(text):
    with pytest.raises(ValueError):
        startup_figures(text)


def test_missing_log_raises(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        figures("startup", tmp_path)


def test_log_in_run_folder(tmp_path):
    (tmp_path / "run.log").write_text(GOOD)
    assert figures("startup", tmp_path)["iref_pct"] == pytest.approx(99.87)
