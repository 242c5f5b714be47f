"""Bench measurements on a stand-in macro with known answers."""

import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from run_bench import run  # noqa: E402

STANDIN = ROOT / "tests" / "cases" / "standin_readout.spice"
SENSORS = ROOT / "tests" / "cases" / "standin_sensors.spice"
UPSET_STANDIN = ROOT / "tests" / "cases" / "standin_upset_channel.spice"
SHIFT_HIGH = 0.5 * (1 - math.exp(-3))


def standin_deck(tmp_path, bench, params="", fixture=None):
    """Copy a bench beside a fixture whose readout is the stand-in, with extra .param lines.

    The readout stand-in reads its gates from the sensor stand-in; any other fixture gets the real
    sensors. A bench that holds the upset channel gets its stand-in, which draws no current.
    """
    benches = tmp_path / "benches"
    benches.mkdir()
    (tmp_path / "cells").symlink_to(ROOT / "cells")
    shutil.copy(ROOT / "benches" / "bench_sources.spice", benches)
    sensors = SENSORS if fixture is None else ROOT / "benches" / "irradiated_sensors.spice"
    shutil.copy(sensors, benches / "irradiated_sensors.spice")
    macro = (ROOT / "benches" / "macro_bench.spice").read_text()
    assert ".include ../cells/readout.spice" in macro
    macro = macro.replace(".include ../cells/readout.spice", fixture or f".include {STANDIN}")
    (benches / "macro_bench.spice").write_text(macro)
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    deck = deck.replace(".include ../cells/upset_channel.spice", f".include {UPSET_STANDIN}")
    deck = deck.replace("\n.end\n", f"\n{params}\n.end\n")
    (benches / f"{bench}.sp").write_text(deck)
    return benches / f"{bench}.sp"


def figures(tmp_path, bench, params="", fixture=None):
    deck = standin_deck(tmp_path, bench, params, fixture)
    return run(deck, "tt", folder=tmp_path / "run")


def test_readout_ideal_macro_reads_the_bench_law(tmp_path):
    result = figures(tmp_path, "readout")
    assert result["dose_error_mv"] == pytest.approx(0.0, abs=0.01)
    assert result["swing_ch1_mv"] == pytest.approx(1000 * SHIFT_HIGH, abs=0.05)


@pytest.mark.parametrize("gains, worst", [((0.02, 0.0, -0.01), 0.02), ((0.0, 0.01, -0.03), 0.03)])
def test_readout_picks_the_worst_sensor_in_either_order(tmp_path, gains, worst):
    params = ".param gain1={} gain2={} gain3={}".format(*gains)
    result = figures(tmp_path, "readout", params)
    assert result["dose_error_mv"] == pytest.approx(1000 * worst * SHIFT_HIGH, rel=1e-3)


def test_readout_sees_an_error_at_trim_code_7_alone(tmp_path):
    result = figures(tmp_path, "readout", ".param code7_gain=0.01")
    assert result["code7_error_mv"] == pytest.approx(10 * SHIFT_HIGH, rel=1e-3)
    assert result["code0_error_mv"] == pytest.approx(0.0, abs=0.01)
    assert result["dose_error_mv"] == pytest.approx(10 * SHIFT_HIGH, rel=1e-3)


def test_readout_catches_a_swapped_dose_sign(tmp_path):
    result = figures(tmp_path, "readout", ".param gain1=-2 gain2=-2 gain3=-2")
    assert result["swing_ch1_mv"] == pytest.approx(-1000 * SHIFT_HIGH, abs=0.05)
    assert result["dose_error_mv"] == pytest.approx(2000 * SHIFT_HIGH, rel=1e-3)


@pytest.mark.parametrize("offsets, worst", [((0.0013, -0.0004, 0.0), 1.3), ((0.0, 0.0002, -0.0017), 1.7)])
def test_sense_error_is_the_worst_offset(tmp_path, offsets, worst):
    params = ".param offset1={} offset2={} offset3={}".format(*offsets)
    result = figures(tmp_path, "sense", params)
    assert result["error_mv"] == pytest.approx(worst, rel=1e-3)


@pytest.mark.parametrize("offsets, worst", [((0.0006, 0, 0, -0.0002), 0.6), ((0, 0, 0.0001, -0.0009), 0.9)])
def test_atb_error_is_the_worst_channel(tmp_path, offsets, worst):
    params = ".param offset1={} offset2={} offset3={} offset4={}".format(*offsets)
    result = figures(tmp_path, "testmode", params)
    assert result["atb_error_mv"] == pytest.approx(worst, rel=1e-2)


@pytest.mark.parametrize("taus, worst", [((10e-6, 5e-6, 5e-6, 5e-6), 0), ((5e-6, 5e-6, 5e-6, 10e-6), 3)])
def test_wakeup_settling_of_a_known_exponential(tmp_path, taus, worst):
    params = ".param tau1={} tau2={} tau3={} tau4={}".format(*taus)
    result = figures(tmp_path, "wakeup", params)
    finals = [0.65, 0.65, 0.65, 0.74]
    expected = taus[worst] * math.log(finals[worst] / 1e-3) * 1e6
    assert result["settle_us"] == pytest.approx(expected, abs=1.0)


def test_wakeup_refuses_a_macro_that_never_powers_down(tmp_path):
    with pytest.raises(SystemExit):
        figures(tmp_path, "wakeup", ".param never_off=1")


def test_a_missing_macro_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(STANDIN.read_text().replace(".subckt readout ", ".subckt readout_renamed "))
    with pytest.raises(SystemExit):
        figures(tmp_path, "readout", fixture=f".include {broken}")


def test_an_unknown_corner_fails():
    with pytest.raises(SystemExit, match="unknown corner"):
        run(ROOT / "benches" / "readout.sp", "nokit")


@pytest.mark.parametrize("active, worst", [((10e-6, 12e-6, 9e-6, 11e-6), 12.0), ((11e-6, 9e-6, 10e-6, 12.5e-6), 12.5)])
def test_supply_picks_the_worst_channel(tmp_path, active, worst):
    params = ".param active1={} active2={} active3={} active4={}".format(*active)
    result = figures(tmp_path, "supply", params)
    assert result["active_ua"] == pytest.approx(worst, rel=1e-3)


@pytest.mark.parametrize("pd_current, absent_current, worst", [(20e-9, 50e-9, 50.0), (50e-9, 20e-9, 50.0)])
def test_supply_takes_the_worse_power_down_state(tmp_path, pd_current, absent_current, worst):
    params = f".param pd_current={pd_current} absent_current={absent_current}"
    result = figures(tmp_path, "supply", params)
    assert result["pd_na"] == pytest.approx(worst, rel=1e-2)


def hbm_figures(tmp_path, params, stand_in=ROOT / "tests" / "cases" / "standin_pad_pair.spice"):
    deck = (ROOT / "benches" / "hbm.sp").read_text()
    assert ".include ../cells/pad_pair.spice" in deck
    deck = deck.replace(".include ../cells/pad_pair.spice", f".include {stand_in}")
    deck = deck.replace("\n.end\n", f"\n{params}\n.end\n")
    (tmp_path / "hbm.sp").write_text(deck)
    return run(tmp_path / "hbm.sp", "tt", folder=tmp_path / "run")


@pytest.mark.parametrize("peaks, worst", [((4.1, 3.0, 2.0, 4.9), 4.9), ((4.9, 3.0, 2.0, 4.1), 4.9), ((1.0, 5.2, 2.0, 3.0), 5.2)])
def test_hbm_takes_the_worst_pad_and_sign(tmp_path, peaks, worst):
    params = ".param force_pos={} force_neg={} sense_pos={} sense_neg={} leak_na=7".format(*peaks)
    result = hbm_figures(tmp_path, params)
    assert result["internal_peak_v"] == pytest.approx(worst, rel=1e-3)
    assert result["powered_leakage_na"] == pytest.approx(7, rel=1e-2)


def test_hbm_without_a_pad_pair_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text((ROOT / "tests" / "cases" / "standin_pad_pair.spice").read_text().replace(
        ".subckt pad_pair ", ".subckt pad_pair_renamed "))
    with pytest.raises(SystemExit):
        hbm_figures(tmp_path, "", stand_in=broken)
