"""The aged bench's netlist walk, its checks and its worst reading, on known inputs."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import aged  # noqa: E402

NETLIST = """* a readout and sensors in the shapes the bench meets
.subckt unit D G S B
xp D G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xn D G 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
.ends unit
.subckt readout VDD VSS OUT
xunit1 OUT bias VDD VDD unit
xload OUT bias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4
+ l=16 ad=2 as=2 pd=9 ps=9  $ continued
.ends readout
.subckt tid_sensors S1 G1 VSS
X0 VSS G1 S1 S1 sky130_fd_pr__pfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=16
X1 S1 S1 S1 S1 sky130_fd_pr__pfet_g5v0d10v5 ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=16
.ends tid_sensors
.subckt irradiated_sensors S1 G1 VSS dose=0
xsensors S1 transistor_gate3 VSS tid_sensors
vdose1 transistor_gate3 G1 dc 0
.ends irradiated_sensors
xdut vdd 0 out readout
xsensors s1 g1 0 irradiated_sensors dose={dose}
"""


def walked():
    subcircuits, top = aged.parse(NETLIST)
    return aged.devices(subcircuits, top)


def found(errors=None, sources=None, thresholds=None, misses=None):
    """Results of three good runs, with the given entries replaced."""
    result = {"error": {}, "dose_source": {}, "vth": {}, "delvto_miss": {}}
    for label, dose in (("0", 0.0), ("118.9", 118.9), ("356.7", 356.7)):
        for number in aged.SENSORS:
            result["error"][(label, str(number))] = 1e-5
            result["dose_source"][(label, str(number))] = -aged.law_shift(dose)
        for probe in ("OTA fold source", "sensor"):
            shift = 0.0 if probe == "sensor" else -aged.law_shift(dose)
            result["vth"][(label, probe.replace(" ", "_"))] = 1.0 + shift
        if dose > 0:
            result["delvto_miss"][(label,)] = 0.0
    for kind, values in (("error", errors), ("dose_source", sources), ("vth", thresholds),
                         ("delvto_miss", misses)):
        result[kind].update(values or {})
    return result


PROBES = {"OTA fold source": "xdut.xload", "sensor": "xsensors.xsensors.x0"}


def test_law_gives_the_sensors_shift():
    print("checking the dose law at 0, 118.9 and 356.7 krad")
    assert aged.law_shift(0.0) == 0.0
    assert aged.law_shift(118.9) == pytest.approx(-0.5 * (1 - math.exp(-1)), abs=1e-12)
    assert aged.law_shift(356.7) == pytest.approx(-0.47511, abs=1e-5)


def test_walk_finds_every_readout_pfet_and_none_of_the_sensors():
    print("walking a small hierarchy with a continued line and an extracted block")
    paths = aged.readout_pfets(walked())
    assert paths == ["xdut.xunit1.xp", "xdut.xload"]


def test_walk_maps_nets_through_ports():
    devices = dict(walked())
    assert devices["xdut.xunit1.xp"] == ["out", "xdut.bias", "vdd", "vdd"]
    assert devices["xsensors.xsensors.x0"] == ["0", "xsensors.transistor_gate3", "s1", "s1"]


def test_sensor_probe_is_a_gated_sensor_not_a_dummy():
    assert aged.sensor_probe(walked()) == "xsensors.xsensors.x0"


def test_walk_refuses_a_port_count_mismatch():
    subcircuits, top = aged.parse(NETLIST.replace("xdut vdd 0 out readout", "xdut vdd 0 readout"))
    with pytest.raises(aged.BenchError):
        aged.devices(subcircuits, top)


def test_no_readout_pfet_fails():
    with pytest.raises(aged.BenchError):
        aged.readout_pfets([("xsensors.x0", ["0", "g", "s", "s"])])


def test_good_runs_pass():
    assert aged.faults(found(), PROBES) == []


def test_a_readout_shift_short_by_10_mv_fails():
    print("shortening the probe's aged threshold by 10 mV")
    thresholds = {("356.7", "OTA_fold_source"): 1.0 - aged.law_shift(356.7) - 0.010}
    problems = aged.faults(found(thresholds=thresholds), PROBES)
    assert len(problems) == 1 and "OTA fold source" in problems[0]


def test_a_shift_that_reaches_the_sensor_fails():
    thresholds = {("356.7", "sensor"): 1.0 - aged.law_shift(356.7)}
    problems = aged.faults(found(thresholds=thresholds), PROBES)
    assert len(problems) == 1 and "sensor" in problems[0]


def test_a_dose_source_off_the_law_fails():
    problems = aged.faults(found(sources={("118.9", "2"): 0.30}), PROBES)
    assert len(problems) == 1 and "sensor 2" in problems[0]


def test_a_missing_reading_or_delvto_miss_fails():
    result = found(misses={("118.9",): 0.01})
    del result["error"][("356.7", "3")]
    problems = aged.faults(result, PROBES)
    assert len(problems) == 2


@pytest.mark.parametrize("first, second", [(-0.0012, 0.0004), (0.0004, -0.0012)])
def test_worst_error_in_either_order(first, second):
    result = found(errors={("118.9", "1"): first, ("356.7", "2"): second, ("0", "3"): 0.005})
    error, where = aged.worst_error_mv(result)
    assert error == pytest.approx(1.2)
    assert where == (("118.9", "1") if first < second else ("356.7", "2"))


def test_results_reads_and_refuses_garbled_or_repeated_lines():
    log = "aged: error 356.7 2 -1.5e-05\naged: vth 0 sensor 0.93\naged: delvto_miss 118.9 2e-07\n"
    result = aged.results(log)
    assert result["error"][("356.7", "2")] == pytest.approx(-1.5e-05)
    assert result["vth"][("0", "sensor")] == pytest.approx(0.93)
    with pytest.raises(aged.BenchError):
        aged.results("aged: error 356.7 2 $&error_now\n")
    with pytest.raises(aged.BenchError):
        aged.results(log + "aged: error 356.7 2 0.0\n")
