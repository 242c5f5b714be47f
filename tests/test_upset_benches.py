"""Upset channel measurements on stand-in cells with known answers."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
from run_bench import run  # noqa: E402

STANDINS = {"upset_array": "standin_upset_array.spice", "upset_periphery": "standin_upset_periphery.spice",
            "stare_supply": "standin_upset_supply.spice"}

# the cells that upset_count strikes over and under the critical charge, as 16 word + bit
OVER = (3 * 16 + 5, 9 * 16 + 0, 4 * 16 + 10, 13 * 16 + 2)
UNDER = (1 * 16 + 3, 6 * 16 + 12, 12 * 16 + 7, 15 * 16 + 14)

# the cell stand-in's trip, trip_fraction of VC, and its capacitance
TRIP_FRACTION = 0.3025
CELL_CAP = 100e-15
LSB = 2.4 / 96


def stuck(low=(), high=()):
    """Parameters that hold the given cells low or high."""
    names = [f"stuck_low{slot}={index}" for slot, index in enumerate(low, 1)]
    names += [f"stuck_high{slot}={index}" for slot, index in enumerate(high, 1)]
    return ".param " + " ".join(names) if names else ""


def bench_deck(tmp_path, bench, params="", stop_at=None, replace=None):
    """Copy a bench with its array cells replaced by stand-ins and extra .param lines.

    stop_at pauses the transient at that time, as a transient that stopped early; replace maps
    other text of the deck to its replacement.
    """
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    for cell, standin in STANDINS.items():
        deck = deck.replace(f".include ../cells/{cell}.spice", f".include {CASES / standin}")
    assert "../cells/" not in deck
    if stop_at is not None:
        assert deck.count("\ntran ") == 1
        deck = deck.replace("\ntran ", f"\nstop when time > {stop_at}\ntran ")
    for old, new in (replace or {}).items():
        assert old in deck
        deck = deck.replace(old, new)
    deck = deck.replace("\n.end\n", f"\n{params}\n.end\n")
    path = tmp_path / f"{bench}.sp"
    path.write_text(deck)
    return path


def figures(tmp_path, bench, params="", **options):
    vdd = options.pop("vdd", None)
    return run(bench_deck(tmp_path, bench, params, **options), "tt", vdd=vdd, folder=tmp_path / "run")


def run_log(tmp_path):
    return (tmp_path / "run" / "run.log").read_text()


# sram_pattern

def test_pattern_reads_back_a_clean_checkerboard(tmp_path):
    result = figures(tmp_path, "sram_pattern")
    assert result["bit_errors"] == 0
    log = run_log(tmp_path)
    assert "readback pass 0 word 0: 0x5555" in log
    assert "readback pass 0 word 15: 0xAAAA" in log.replace("0xaaaa", "0xAAAA")
    assert "readback pass 1 word 0: 0xAAAA" in log.replace("0xaaaa", "0xAAAA")


@pytest.mark.parametrize("low, high, errors", [
    # a 1 read as 0 in the first pass and a 0 read as 1 in the second
    ((0,), (), 1), ((), (1,), 1),
    # one cell in each pass, in the first and last words, and a stuck-high pair
    ((0, 255, 16 * 7 + 4), (16 * 8 + 1, 16 * 8 + 2), 5),
])
def test_pattern_counts_each_stuck_bit_once(tmp_path, low, high, errors):
    result = figures(tmp_path, "sram_pattern", stuck(low, high))
    assert result["bit_errors"] == errors


def test_pattern_shows_the_stuck_bit_in_its_word(tmp_path):
    figures(tmp_path, "sram_pattern", stuck(low=(2 * 16 + 0,)))
    log = run_log(tmp_path)
    assert "readback pass 0 word 2: 0x5554" in log
    assert "readback pass 1 word 2: 0xaaaa" in log.lower()


@pytest.mark.parametrize("high, low, errors", [(0.55, 0.45, 0), (0.45, 0.35, 256), (0.65, 0.55, 256)])
def test_pattern_compares_against_half_vccd(tmp_path, high, low, errors):
    result = figures(tmp_path, "sram_pattern", f".param dout_high={high} dout_low={low}")
    assert result["bit_errors"] == errors


def test_pattern_refuses_a_stopped_transient(tmp_path):
    result = figures(tmp_path, "sram_pattern", stop_at="5u")
    assert result["bit_errors"] == 512
    assert "the transient stopped at" in run_log(tmp_path)


def test_pattern_without_a_periphery_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text((CASES / STANDINS["upset_periphery"]).read_text().replace(
        ".subckt upset_periphery ", ".subckt upset_periphery_renamed "))
    replace = {f".include {CASES / STANDINS['upset_periphery']}": f".include {broken}"}
    with pytest.raises(SystemExit):
        figures(tmp_path, "sram_pattern", replace=replace)


# upset_count

@pytest.mark.parametrize("low, error", [
    (OVER, 0),
    (OVER[:3], 1),
    (OVER + UNDER[:2], 2),
    ((), 4),
    ((0, 255), 2),
])
def test_count_error_is_the_distance_from_four_cells_read_low(tmp_path, low, error):
    result = figures(tmp_path, "upset_count", stuck(low))
    assert result["count_error"] == error
    assert f"cells flipped: {len(low)}" in run_log(tmp_path)


def test_count_names_the_cells_read_low(tmp_path):
    figures(tmp_path, "upset_count", stuck((0, 255)))
    log = run_log(tmp_path)
    assert "flipped: word 0 bit 0" in log
    assert "flipped: word 15 bit 15" in log
    assert "readback word 0: 0xfffe" in log.lower()


def test_count_refuses_a_stopped_transient(tmp_path):
    result = figures(tmp_path, "upset_count", stuck(OVER), stop_at="375u")
    assert result["count_error"] == 256
    assert "the transient stopped at" in run_log(tmp_path)


def test_count_refuses_a_stare_that_power_down_does_not_end(tmp_path):
    result = figures(tmp_path, "upset_count", stuck(OVER) + "\n.param stare_ignores_power_down=1")
    assert result["count_error"] == 256
    assert "in or after the PD pulse, before SR_STARE rose again" in run_log(tmp_path)


@pytest.mark.parametrize("vdd, drop, error", [
    # V0 out of stare at 0.75 VDD + 25 mV and - 25 mV
    (3.3, 0.8, 0), (3.3, 0.85, 256),
    # the limit follows the corner's VDD
    (3.6, 0.875, 0), (3.6, 0.925, 256),
])
def test_count_refuses_v0_below_three_quarters_of_vdd_out_of_stare(tmp_path, vdd, drop, error):
    result = figures(tmp_path, "upset_count", stuck(OVER) + f"\n.param v0_idle_drop={drop}", vdd=vdd)
    assert result["count_error"] == error


def test_count_without_a_stare_supply_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text((CASES / STANDINS["stare_supply"]).read_text().replace(
        ".subckt stare_supply ", ".subckt stare_supply_renamed "))
    replace = {f".include {CASES / STANDINS['stare_supply']}": f".include {broken}"}
    with pytest.raises(SystemExit):
        figures(tmp_path, "upset_count", stuck(OVER), replace=replace)


# vos_spread

def vos_deck(tmp_path, params=""):
    deck = (ROOT / "benches" / "vos_spread.sp").read_text()
    assert ".include ../cells/upset_array.spice" in deck
    deck = deck.replace(".include ../cells/upset_array.spice", f".include {CASES / 'standin_upset_cell.spice'}")
    deck = deck.replace("\n.end\n", f"\n{params}\n.end\n")
    (tmp_path / "vos_spread.sp").write_text(deck)
    return run(tmp_path / "vos_spread.sp", "tt", folder=tmp_path / "run")


@pytest.mark.parametrize("fraction", [TRIP_FRACTION, 0.6])
def test_vos_is_the_v0_where_the_cell_flips(tmp_path, fraction):
    result = vos_deck(tmp_path, f".param trip_fraction={fraction}")
    assert result["vos_mv"] == pytest.approx(1000 * fraction * 2.4 * 72 / 96, abs=0.5)


def test_vos_fails_for_a_cell_that_starts_flipped(tmp_path):
    with pytest.raises(SystemExit):
        vos_deck(tmp_path, ".param trip_fraction=0.9")
    log = (tmp_path / "run" / "run.log").read_text()
    assert "the cell did not start in the sensitive state" in log
    assert "vos_mv = 0.000000e+00" in log


def test_vos_fails_for_a_cell_that_never_flips(tmp_path):
    with pytest.raises(SystemExit):
        vos_deck(tmp_path, ".param trip_fraction=0.02")


# command benches

HEADER = ".param vdd=3.3 vccd=1.8\n"


def command_inputs(tmp_path, cells=("cell", "supply", "array", "periphery"), netlist_text=None, header=HEADER):
    """A header and a netlist of stand-ins, as signoff hands them to a command bench."""
    (tmp_path / "header.spice").write_text(header)
    if netlist_text is None:
        netlist_text = "".join(f".include {CASES / f'standin_upset_{cell}.spice'}\n" for cell in cells)
    (tmp_path / "netlist.spice").write_text(netlist_text)
    return {"SIGNOFF_DIR": str(tmp_path / "work"), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
            "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "1"}


def command(script, inputs, drop=()):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update({name: value for name, value in inputs.items() if name not in drop})
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / script)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    printed = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            printed[name.strip()] = float(value)
    return result, printed


@pytest.mark.parametrize("script", ["qcrit.py", "stare_quiet.py"])
@pytest.mark.parametrize("missing", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"])
def test_command_bench_fails_without_an_input(tmp_path, script, missing):
    result, printed = command(script, command_inputs(tmp_path), drop=(missing,))
    assert result.returncode != 0
    assert f"{missing} is not set" in result.stderr
    assert not printed


@pytest.mark.parametrize("script", ["qcrit.py", "stare_quiet.py"])
def test_command_bench_fails_on_a_netlist_that_does_not_exist(tmp_path, script):
    inputs = command_inputs(tmp_path)
    inputs["SIGNOFF_NETLIST"] = str(tmp_path / "absent.spice")
    result, printed = command(script, inputs)
    assert result.returncode != 0
    assert not printed


@pytest.mark.parametrize("script, cells", [
    ("qcrit.py", ("cell",)),
    ("qcrit.py", ("supply",)),
    ("stare_quiet.py", ("supply",)),
    ("stare_quiet.py", ("cell",)),
])
def test_command_bench_fails_on_a_netlist_without_a_cell(tmp_path, script, cells):
    result, printed = command(script, command_inputs(tmp_path, cells=cells))
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert not printed


@pytest.mark.parametrize("script", ["qcrit.py", "stare_quiet.py"])
def test_command_bench_fails_on_an_ngspice_error(tmp_path, script):
    # a header whose model file is missing
    inputs = command_inputs(tmp_path, header=HEADER + f".include {tmp_path / 'no_kit' / 'models.spice'}\n")
    result, printed = command(script, inputs)
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert not printed


@pytest.mark.parametrize("vdd", ["", "3.3V", "nan3"])
def test_qcrit_fails_on_a_missing_or_garbled_supply(tmp_path, vdd):
    inputs = command_inputs(tmp_path)
    inputs["SIGNOFF_VDD"] = vdd
    result, printed = command("qcrit.py", inputs)
    assert result.returncode != 0
    assert not printed


def test_qcrit_of_a_cell_with_a_known_flip_point(tmp_path):
    result, printed = command("qcrit.py", command_inputs(tmp_path, cells=("cell", "supply")))
    assert result.returncode == 0, result.stderr
    # V0 of 0.8, 1.0 and 1.2 V at codes 20, 28 and 36, VC 1.8 V at 3.3 V and 0.25 V/V
    trip = TRIP_FRACTION * 1.8
    for code, v0 in ((20, 0.8), (28, 1.0), (36, 1.2)):
        charge_fc = CELL_CAP * (v0 - trip) * 1e15
        assert printed[f"qcrit_code{code}_fc"] == int(charge_fc) + 1
    assert printed["qcrit_fc"] == printed["qcrit_code28_fc"]
    assert printed["upset_cap_ff_per_v"] == pytest.approx(100, rel=0.02)
    assert printed["vos_v"] == pytest.approx(trip, abs=0.5e-3)
    assert printed["vos_3v0_v"] == pytest.approx(TRIP_FRACTION * (1.8 - 0.25 * 0.3), abs=0.5e-3)
    assert printed["vos_3v6_v"] == pytest.approx(TRIP_FRACTION * (1.8 + 0.25 * 0.3), abs=0.5e-3)
    assert printed["vos_shift_lsb"] == pytest.approx(TRIP_FRACTION * 0.25 * 0.6 / LSB, abs=0.04)


@pytest.mark.parametrize("low, offset, flips", [((), 0, 0), ((5, 200, 255), 0, 3), ((), -0.1, 0)])
def test_stare_quiet_of_a_channel_with_a_known_offset(tmp_path, low, offset, flips):
    netlist = "".join(f".include {CASES / f'standin_upset_{cell}.spice'}\n"
                      for cell in ("cell", "supply", "array", "periphery"))
    netlist += stuck(low) + f"\n.param v0_offset={offset}\n"
    result, printed = command("stare_quiet.py", command_inputs(tmp_path, netlist_text=netlist))
    assert result.returncode == 0, result.stderr
    vos = TRIP_FRACTION * 1.8
    code = 13  # the first code at or above V_OS + 3 LSB: 2.4 (12 + 13)/96 = 0.625 V
    assert printed["vos_v"] == pytest.approx(vos, abs=1e-3)
    assert printed["code"] == code
    assert printed["flips"] == flips
    assert printed["v0_low_margin_mv"] == pytest.approx(1000 * (LSB * (12 + code) + offset - vos), abs=1.5)
