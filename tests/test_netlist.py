import pytest

from diomix.netlist import NetlistError, main, merge_fingers, number

EXTRACTED = """* load, extracted by Magic
.subckt load vdd ifp ifn vctl
X0 vdd vctl ifp vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=5 w=15 l=0.5
X1 ifp vctl vdd vdd sky130_fd_pr__pfet_01v8 ad=3 pd=6 as=4 ps=7 w=15 l=0.5
X2 ifn vctl vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=15 l=0.5
X3 ifn vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=15 l=0.5
X4 ifn vctl vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=15 l=0.35
X5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=2 as=1.5k ps=3 w=15 l=0.5
X6 mid ifp vdd sky130_fd_pr__res_high_po_5p73 l=7.35
C0 ifp ifn 1.5e-15
.ends load
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def fields_of(line):
    return {name: float(value) for name, _, value in (field.partition("=") for field in line[6:])}


def test_parallel_fingers_merge_with_areas_on_their_nets():
    merged = devices(merge_fingers(EXTRACTED))
    first = merged["X0"]
    assert first[1:6] == ["ifp", "vctl", "vdd", "vdd", "sky130_fd_pr__pfet_01v8"]
    values = fields_of(first)
    assert values["w"] == 30 and values["nf"] == 2 and values["l"] == 0.5
    # X0 has ifp as source, X1 as drain: ifp gathers 2 + 3 and 5 + 6, vdd 1 + 4 and 4 + 7
    assert values["ad"] == 5 and values["pd"] == 11
    assert values["as"] == 5 and values["ps"] == 11
    assert "X1" not in merged


def test_other_gates_and_lengths_stay_apart():
    merged = devices(merge_fingers(EXTRACTED))
    assert fields_of(merged["X2"])["nf"] == 1
    assert fields_of(merged["X3"])["nf"] == 1
    assert fields_of(merged["X4"])["l"] == 0.35


def test_shorted_dummy_splits_its_area_and_reads_suffixes():
    values = fields_of(devices(merge_fingers(EXTRACTED))["X5"])
    assert values["ad"] == pytest.approx(750.25)
    assert values["as"] == pytest.approx(750.25)


def test_other_lines_are_kept():
    text = merge_fingers(EXTRACTED)
    assert "X6 mid ifp vdd sky130_fd_pr__res_high_po_5p73 l=7.35" in text
    assert "C0 ifp ifn 1.5e-15" in text
    assert text.splitlines()[0] == "* load, extracted by Magic"
    assert text.splitlines()[-1] == ".ends load"


@pytest.mark.parametrize("bad", [
    "X9 ifp vctl vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=1O l=0.5",
    "X9 ifp vctl vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 l=0.5",
    "X9 ifp vctl vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=30 l=0.5 nf=2",
    "X9 ifp vctl vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=15 l=0.5 junk",
])
def test_garbled_device_is_refused(bad):
    with pytest.raises(NetlistError):
        merge_fingers(EXTRACTED.replace(".ends load", bad + "\n.ends load"))


def test_number_suffixes():
    assert number("1.61464k") == pytest.approx(1614.64)
    assert number("2meg") == 2e6
    assert number("3e-15") == 3e-15
    with pytest.raises(NetlistError):
        number("3x")


def test_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "load.spice"
    source.write_text(EXTRACTED)
    target = tmp_path / "load.merged.spice"
    assert main([str(source), str(target)]) == 0
    lines = target.read_text().splitlines()
    assert lines[0] == "* load, extracted by Magic"
    assert lines[1].startswith("* parallel fingers merged by python3 -m diomix.netlist")
    assert main([str(tmp_path / "missing.spice"), str(target)]) == 1
