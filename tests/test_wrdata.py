from pathlib import Path

import numpy as np
import pytest

from diomix import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_named_columns():
    wave = read_wrdata(CASES / "tiny.txt", columns=("v(ifp)", "v(ifn)"))
    assert wave.names == ("time", "v(ifp)", "v(ifn)")
    assert len(wave) == 10
    assert wave.time[0] == pytest.approx(1e-9, rel=1e-12)
    assert wave.time[-1] == pytest.approx(10e-9, rel=1e-12)
    assert wave["v(ifp)"][-1] == pytest.approx(0.8)
    assert wave["v(ifn)"][-1] == pytest.approx(1.0)
    assert np.allclose(wave["v(ifp)"] + wave["v(ifn)"], 1.8)


@pytest.mark.parametrize("name, message", [
    ("bad_no_header.txt", "no header"),
    ("bad_no_time.txt", "not 'time'"),
    ("bad_fields.txt", ":6: 2 fields, header has 3"),
    ("bad_number.txt", ":6: '9.00x0000e-01' is not a number"),
    ("bad_nan.txt", ":6: 'nan' is not a number"),
    ("bad_time_order.txt", ":6: time does not increase"),
    ("bad_few_rows.txt", "2 rows, at least 3 needed"),
    ("bad_mid_row.txt", "ends mid-row"),
    ("chain_truncated.txt", "ends mid-row"),
    ("chain_garbled.txt", "is not a number"),
])
def test_bad_file_raises(name, message):
    with pytest.raises(WaveformError, match=message.replace("(", r"\(").replace(")", r"\)")):
        read_wrdata(CASES / name)


def test_missing_file_raises():
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(CASES / "absent.txt")


def test_absent_column_raises():
    with pytest.raises(WaveformError, match=r"no column v\(vcm\)"):
        read_wrdata(CASES / "tiny.txt", columns=("v(ifp)", "v(vcm)"))

    wave = read_wrdata(CASES / "tiny.txt")
    with pytest.raises(WaveformError, match="no column"):
        wave["v(ifx)"]


def test_error_is_value_error():
    assert issubclass(WaveformError, ValueError)
