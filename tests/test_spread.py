import pytest

from diomix.spread import main, read_samples, spreads

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_known_spread(tmp_path):
    path = write(tmp_path, "values.csv", HEADER + "".join(
        f"mismatch_gain,tt_027C_1v80 sample {number},{value},dB,schematic\n"
        for number, value in zip((1, 2, 3, 4), (10.0, 12.0, 11.0, 13.0))
    ))
    (item,) = spreads(read_samples([path]))
    assert item.row == "mismatch_gain"
    assert item.corner == "tt_027C_1v80"
    assert item.netlist == "schematic"
    assert item.samples == (1, 2, 3, 4)
    assert item.mean == pytest.approx(11.5)
    assert item.sigma == pytest.approx(1.2909944, rel=1e-6)
    assert item.least == 10.0
    assert item.greatest == 13.0


@pytest.mark.parametrize("values", [(8.0, 9.5, 12.5), (12.5, 9.5, 8.0)])
def test_range_in_both_orders(tmp_path, values):
    path = write(tmp_path, "values.csv", HEADER + "".join(
        f"mismatch_duty,ss_085C_1v62_rclow sample {number},{value},%,schematic\n"
        for number, value in enumerate(values, start=1)
    ))
    (item,) = spreads(read_samples([path]))
    assert (item.least, item.greatest) == (8.0, 12.5)


def test_groups_by_row_and_corner(tmp_path):
    first = write(tmp_path, "a.csv", HEADER
                  + "mismatch_gain,tt_027C_1v80 sample 1,11,dB,schematic\n"
                  + "mismatch_gain,tt_027C_1v80 sample 2,12,dB,schematic\n")
    second = write(tmp_path, "b.csv", HEADER
                   + "mismatch_gain,ss_085C_1v62_rclow sample 1,9,dB,schematic\n"
                   + "mismatch_gain,ss_085C_1v62_rclow sample 2,10,dB,schematic\n")
    result = spreads(read_samples([first, second]))
    assert [(item.corner, item.mean) for item in result] == [
        ("ss_085C_1v62_rclow", 9.5), ("tt_027C_1v80", 11.5)]


@pytest.mark.parametrize("text, message", [
    ("row,where,value\nmismatch_gain,tt sample 1,1\n", "expected the columns"),
    ("", "expected the columns"),
    (HEADER + "mismatch_gain,tt sample 1,1x,dB,schematic\n", "is not a number"),
    (HEADER + "mismatch_gain,tt sample 1,nan,dB,schematic\n", "not finite"),
    (HEADER + "mismatch_gain,tt sample x,1,dB,schematic\n", "not a mismatch sample"),
    (HEADER + "conversion_gain,tt,1,dB,schematic\n", "no sampled values"),
    (HEADER + "mismatch_gain,tt sample 1,1,dB,schematic\nmismatch_gain,tt sample 1,2,dB,schematic\n",
     "appears twice"),
    (HEADER, "no sampled values"),
])
def test_bad_input_raises(tmp_path, text, message):
    path = write(tmp_path, "values.csv", text)
    with pytest.raises(ValueError, match=message):
        spreads(read_samples([path]))


def test_nominal_rows_left_out(tmp_path):
    path = write(tmp_path, "values.csv", HEADER
                 + "conversion_gain,tt_027C_1v80,12.8,dB,schematic\n"
                 + "mismatch_gain,tt_027C_1v80 sample 1,12,dB,schematic\n"
                 + "mismatch_gain,tt_027C_1v80 sample 2,13,dB,schematic\n")
    (item,) = spreads(read_samples([path]))
    assert (item.row, item.mean) == ("mismatch_gain", 12.5)


def test_single_sample_raises(tmp_path):
    path = write(tmp_path, "values.csv", HEADER + "mismatch_gain,tt sample 1,1,dB,schematic\n")
    with pytest.raises(ValueError, match="single sample"):
        spreads(read_samples([path]))


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.csv")]) == 1
    assert "absent.csv" in capsys.readouterr().err


def test_prints_table(tmp_path, capsys):
    path = write(tmp_path, "values.csv", HEADER
                 + "mismatch_duty,tt_027C_1v80 sample 1,49.5,%,schematic\n"
                 + "mismatch_duty,tt_027C_1v80 sample 2,50.5,%,schematic\n")
    assert main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2] == "| mismatch_duty | tt_027C_1v80 | schematic | 1-2 | 50 | 0.707 | 49.5 | 50.5 | % |"
