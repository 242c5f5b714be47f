"""The self-test bench's parsing and comparison, without ngspice."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import selftest  # noqa: E402

SELFTEST_LOG = """\
Instance: asequencer   Message: WARNING: output scheduled with impossible delay (-9.00086e-09) at 1.00009e-08/0.
No. of Data Rows : 1813
progress: channel 1 sampled at 199.5 us, VO 0.151 V
done_us = 8.3945160000e+02
selftest_vo_ch1 = 0.1512
selftest_vo_ch2 = 1.5e-01
selftest_vo_ch3 = .1496
selftest_vo_ch4 = 1.0402
"""
NAMES = ["done_us"] + [f"selftest_vo_ch{channel}" for channel in (1, 2, 3, 4)]


def test_figures_reads_each_named_value():
    print("reading a self-test log with known values")
    values = selftest.figures(SELFTEST_LOG, NAMES)
    assert values == {"done_us": 839.4516, "selftest_vo_ch1": 0.1512, "selftest_vo_ch2": 0.15,
                      "selftest_vo_ch3": 0.1496, "selftest_vo_ch4": 1.0402}


@pytest.mark.parametrize("change", [
    ("selftest_vo_ch3 = .1496\n", ""),
    ("selftest_vo_ch3 = .1496", "selftest_vo_ch3 = nan"),
    ("selftest_vo_ch3 = .1496", "selftest_vo_ch3 = 0.14.96"),
    ("selftest_vo_ch3 = .1496", "selftest_vo_ch3 = $&vo_ch3"),
    ("done_us = 8.3945160000e+02\n", "done_us = 8.3945160000e+02\ndone_us = 839.4516\n"),
])
def test_figures_refuses_a_missing_or_garbled_value(change):
    print(f"reading a log with {change[0].strip()!r} replaced by {change[1].strip()!r}")
    with pytest.raises(selftest.BenchError):
        selftest.figures(SELFTEST_LOG.replace(*change), NAMES)


def test_figures_refuses_an_empty_log():
    print("reading an empty log")
    with pytest.raises(selftest.BenchError, match="not printed"):
        selftest.figures("", NAMES)


@pytest.mark.parametrize("selftest_vo, static_vo, worst, channel", [
    ({1: 0.1500, 2: 0.1609, 3: 0.1488, 4: 1.0400}, {1: 0.1500, 2: 0.1600, 3: 0.1500, 4: 1.0400}, 1.2, 3),
    ({1: 0.1512, 2: 0.1609, 3: 0.1500, 4: 1.0400}, {1: 0.1500, 2: 0.1600, 3: 0.1500, 4: 1.0400}, 1.2, 1),
    ({1: 0.1500, 2: 0.1600, 3: 0.1500, 4: 1.0393}, {1: 0.1502, 2: 0.1600, 3: 0.1500, 4: 1.0400}, 0.7, 4),
])
def test_worst_error_is_the_largest_magnitude_in_mv(selftest_vo, static_vo, worst, channel):
    print(f"comparing {selftest_vo} with {static_vo}, expecting {worst} mV on channel {channel}")
    error, found = selftest.worst_error_mv(selftest_vo, static_vo)
    assert error == pytest.approx(worst, abs=1e-9)
    assert found == channel


def test_worst_error_needs_every_channel():
    print("comparing with channel 4 missing from the static run")
    with pytest.raises(KeyError):
        selftest.worst_error_mv({1: 0.15, 2: 0.15, 3: 0.15, 4: 1.04}, {1: 0.15, 2: 0.15, 3: 0.15})


def test_cosim_startup_warning_alone_is_accepted():
    print("checking a log with the startup warning only")
    assert selftest.cosim_faults(SELFTEST_LOG) == []


@pytest.mark.parametrize("line", [
    "/work/build/alamon_selftest.vvp: Unable to open input file.",
    "Instance: asequencer   Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0.",
    "Instance: asequencer   Message: Warning: mismatched XSPICE/co-simulator output counts: 5/6.",
    "Instance: asequencer   Message: WARNING: output scheduled with impossible delay (-2e-12) at 2.0e-04/0.",
])
def test_cosim_faults_are_caught(line):
    print(f"checking a log with {line!r}")
    assert selftest.cosim_faults(SELFTEST_LOG + line + "\n") == [line]


def test_compose_drops_the_listed_cells(tmp_path):
    print("composing the self-test deck against a netlist of the readout's leaf cells")
    cells = ["tid_sensors", "kelvin_mux", "pad_pair", "mirror", "ota", "buffer", "ctrl"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} A B\n.ends {cell}\n" for cell in cells))
    header = tmp_path / "header.spice"
    text = selftest.compose(ROOT / "benches" / "selftest.sp", header, netlist)
    lines = [line.strip().lower() for line in text.splitlines()]
    assert lines[0] == "* alamon self-test run by the sequencer"
    assert lines.count(".subckt readout vdd vss vccd vref iref sel1 sel0 pd test trim2 trim1 trim0 vo atb_force atb_sense") == 1
    assert sum(line.startswith(".subckt irradiated_sensors") for line in lines) == 1
    for cell in cells:
        assert not any(line.startswith(f".subckt {cell} ") for line in lines), cell
    assert lines[-3:] == [f".include {header}".lower(), f".include {netlist}".lower(), ".end"]
    assert ".include sky130_fd_sc_hd__buf_2.spice" in lines


def test_kit_cell_is_cut_from_the_library(tmp_path, monkeypatch):
    print("cutting a buffer out of a small sky130hd library")
    library = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/spice"
    library.mkdir(parents=True)
    (library / "sky130_fd_sc_hd.spice").write_text(
        ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\nX0 a\n.ends\n"
        ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX0 b\nX1 c\n.ends\n"
        ".subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X\nX0 d\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert selftest.kit_cell("sky130_fd_sc_hd__buf_2") == \
        ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX0 b\nX1 c\n.ends\n"
    with pytest.raises(selftest.BenchError):
        selftest.kit_cell("sky130_fd_sc_hd__buf_8")


def test_kit_cell_needs_the_kit(tmp_path, monkeypatch):
    print("looking for the buffer in a kit that is not there")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(selftest.BenchError, match="no sky130hd netlist"):
        selftest.kit_cell("sky130_fd_sc_hd__buf_2")
