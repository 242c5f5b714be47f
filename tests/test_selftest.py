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
STARTUP = "Instance: asequencer   Message: WARNING: output scheduled with impossible delay (-9.00086e-09) at 1.00009e-08/0."

# the sequence of a good run at tt
SEQUENCE = {"vccd_level": 1.8, "pd_floor": 1.7998, "pd_falls": 1.0, "pd_fall_us": 21.752, "release_us": 20.005,
            "valid_rises": 4.0, "valid_falls": 3.0, "done_rises": 1.0, "done_us": 840.951,
            "start_ch1": 175.351, "start_ch2": 380.151, "start_ch3": 584.951, "start_ch4": 789.751,
            "end_ch1": 226.551, "end_ch2": 431.351, "end_ch3": 636.151, "end_ch4": 840.951}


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


@pytest.mark.parametrize("selftest_vo, static_vo, worst, channel, point", [
    ({1: {"first": 0.1500, "middle": 0.1500, "last": 0.1500}, 2: {"first": 0.1609, "middle": 0.1600, "last": 0.1600},
      3: {"first": 0.1500, "middle": 0.1488, "last": 0.1500}, 4: {"first": 1.0400, "middle": 1.0400, "last": 1.0400}},
     {1: 0.1500, 2: 0.1600, 3: 0.1500, 4: 1.0400}, 1.2, 3, "middle"),
    ({1: {"first": 0.1500, "middle": 0.1500, "last": 0.1512}, 2: {"first": 0.1600, "middle": 0.1609, "last": 0.1600},
      3: {"first": 0.1500, "middle": 0.1500, "last": 0.1500}, 4: {"first": 1.0400, "middle": 1.0400, "last": 1.0400}},
     {1: 0.1500, 2: 0.1600, 3: 0.1500, 4: 1.0400}, 1.2, 1, "last"),
    ({1: {"first": 0.1500, "middle": 0.1500, "last": 0.1500}, 2: {"first": 0.1600, "middle": 0.1600, "last": 0.1600},
      3: {"first": 0.1500, "middle": 0.1500, "last": 0.1500}, 4: {"first": 1.0393, "middle": 1.0398, "last": 1.0400}},
     {1: 0.1502, 2: 0.1600, 3: 0.1500, 4: 1.0400}, 0.7, 4, "first"),
    ({1: {"first": 0.6563, "middle": 0.6563, "last": 0.6563}, 2: {"first": 0.3400, "middle": 0.3400, "last": 0.3400},
      3: {"first": 0.6563, "middle": 0.6563, "last": 0.6563}, 4: {"first": 0.7111, "middle": 0.7111, "last": 0.7111}},
     {1: 0.6563, 2: 0.3400, 3: 0.1900, 4: 0.7111}, 466.3, 3, "first"),
])
def test_worst_error_is_the_largest_magnitude_in_mv(selftest_vo, static_vo, worst, channel, point):
    print(f"comparing {selftest_vo} with {static_vo}, expecting {worst} mV at the {point} sample of channel {channel}")
    error, found_channel, found_point = selftest.worst_error_mv(selftest_vo, static_vo)
    assert error == pytest.approx(worst, abs=1e-9)
    assert (found_channel, found_point) == (channel, point)


def test_worst_error_needs_every_channel():
    print("comparing with channel 4 missing from the static run")
    samples = {channel: {"first": 0.15, "middle": 0.15, "last": 0.15} for channel in (1, 2, 3, 4)}
    with pytest.raises(KeyError):
        selftest.worst_error_mv(samples, {1: 0.15, 2: 0.15, 3: 0.15})


def test_sequence_of_a_good_run_passes():
    print("checking the sequence of a good run")
    assert selftest.sequence_faults(SEQUENCE) == []


@pytest.mark.parametrize("change, fault", [
    ({"pd_floor": 1.55}, "PD fell"),
    ({"vccd_level": 1.95, "pd_floor": 1.70}, "PD fell"),
    ({"pd_falls": 0.0}, "pd_falls"),
    ({"pd_falls": 2.0}, "pd_falls"),
    ({"pd_falls": 1.5}, "pd_falls"),
    ({"valid_rises": 8.0}, "valid_rises"),
    ({"valid_falls": 4.0}, "valid_falls"),
    ({"done_rises": 2.0}, "done_rises"),
    ({"done_us": 431.351}, "done"),
    ({"done_us": 839.451}, "done"),
    ({"done_us": 841.101}, "done"),
    ({"pd_fall_us": 21.552}, "wake-up"),
    ({"end_ch2": 482.551}, "window 2"),
    ({"end_ch2": 405.751}, "window 2"),
    ({"start_ch1": 226.551, "end_ch1": 175.351}, "window 1"),
    ({"start_ch3": 584.751, "end_ch3": 635.951}, "start of window 2 to 3"),
    ({"start_ch1": 72.951}, "window 1"),
])
def test_sequence_faults_are_caught(change, fault):
    print(f"checking a sequence with {change}, expecting a fault on {fault!r}")
    faults = selftest.sequence_faults({**SEQUENCE, **change})
    assert any(fault in line for line in faults), faults


def test_sequence_without_a_pd_fall_skips_the_wake_up():
    print("checking a sequence in which PD never fell")
    faults = selftest.sequence_faults({**SEQUENCE, "pd_floor": 0.0, "pd_falls": 0.0, "pd_fall_us": -1e6})
    assert [line.split()[0] for line in faults] == ["PD", "pd_falls"], faults


def test_sequence_needs_every_figure():
    print("checking a sequence with the PD fall missing")
    values = dict(SEQUENCE)
    del values["pd_fall_us"]
    with pytest.raises(KeyError):
        selftest.sequence_faults(values)


def test_sequence_figures_are_read_from_a_log():
    print("reading a log with every figure of the sequence")
    log = "".join(f"{name} = {value:.10e}\n" for name, value in SEQUENCE.items())
    assert selftest.sequence_faults(selftest.figures(log, selftest.SEQUENCE)) == []
    with pytest.raises(selftest.BenchError, match="not printed: end_ch4"):
        selftest.figures(log.replace("end_ch4", "end_ch"), selftest.SEQUENCE)


def test_cosim_startup_warning_alone_is_accepted():
    print("checking a log with the startup warning only")
    assert selftest.cosim_faults(SELFTEST_LOG) == []


@pytest.mark.parametrize("line", [
    "/work/build/alamon_selftest.vvp: Unable to open input file.",
    "Instance: asequencer   Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0.",
    "Instance: asequencer   Message: Warning: mismatched XSPICE/co-simulator output counts: 5/6.",
    "Instance: asequencer   Message: WARNING: output scheduled with impossible delay (-2e-12) at 2.0e-04/0.",
    STARTUP,
])
def test_cosim_faults_are_caught(line):
    print(f"checking a log with {line!r} after the startup warning")
    assert selftest.cosim_faults(SELFTEST_LOG + line + "\n") == [line]


@pytest.mark.parametrize("line", [
    "Instance: asequencer   Message: WARNING: output scheduled with impossible delay (-9e-09) at 2.1e-08/0.",
    "Instance: asequencer   Message: WARNING: output scheduled with impossible delay (-5e-07) at 9e-07/0.",
    "Instance: asequencer   Message: WARNING: output scheduled with impossible delay (-1.1e-08) at 1e-08/0.",
    "Instance: asequencer   Message: WARNING: output scheduled with impossible delay (1.1e-08) at 1e-08/0.",
])
def test_cosim_late_or_long_warning_alone_is_caught(line):
    print(f"checking a log whose only warning is {line!r}")
    log = SELFTEST_LOG.replace(STARTUP + "\n", "") + line + "\n"
    assert selftest.cosim_faults(log) == [line]


def test_cosim_two_startup_warnings_are_caught():
    print("checking a log with the startup warning twice")
    second = "Instance: asequencer   Message: WARNING: output scheduled with impossible delay (-8e-09) at 1.2e-08/0."
    assert selftest.cosim_faults(SELFTEST_LOG + second + "\n") == [second]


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
