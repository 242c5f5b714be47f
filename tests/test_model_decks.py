"""The characterisation decks on ideal stand-in blocks, and the rule that rebuilds their file."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import characterisation, decks  # noqa: E402
from model.equations import Readout  # noqa: E402

STAND_IN = ROOT / "tests" / "cases" / "standin_model_blocks.spice"
LEAK_AMPERE = 2.4 / 1e9
SWITCH_OHM = (400.0, 500.0, 600.0, 700.0)
OTA_GAIN = 1e4
OTA_OFFSET = 1.5e-3
VDD = 3.3


def stand_in_folder(folder, cells=STAND_IN):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner_header.spice").write_text("* ideal stand-ins need no kit models\n")
    (folder / "corner_netlist.spice").write_text(f".include {cells}\n")
    return folder


def ota_figures(folder):
    per_t = lambda value: {t: value for t in decks.TEMPERATURES}  # noqa: E731
    levels = range(len(decks.OTA_LEVELS))
    expected = [name for prefix in ("ota_level", "ota_error", "ota_gain")
                for name in characterisation.expected_names(prefix, ("sensor", "check"), decks.TEMPERATURES,
                                                            levels)]
    deck = decks.ota_deck(VDD, per_t(0.25e-6), per_t(2.5e-6), per_t(2.5e-6))
    return characterisation.run_deck(folder, "ota", deck, expected)


def test_mux_deck_reads_the_leak_on_its_own_channel(tmp_path):
    print("running the mux deck on the stand-in mux with 1 Gohm from source 1 to VSS", flush=True)
    folder = stand_in_folder(tmp_path)
    expected = characterisation.expected_names("leakage", decks.TEMPERATURES, decks.CHANNELS)
    figures = characterisation.run_deck(folder, "mux", decks.mux_deck(VDD), expected)

    # leakage is positive current lost from the force bus
    for t in decks.TEMPERATURES:
        assert figures[f"leakage_{t}_1"] == pytest.approx(LEAK_AMPERE, rel=1e-3)
        for n in decks.CHANNELS[1:]:
            assert abs(figures[f"leakage_{t}_{n}"]) < 1e-12

    # the model takes the same figure
    data = {"temperatures": list(decks.TEMPERATURES), "vref": decks.VREF,
            "mux": {"leakage": {str(t): characterisation.figure_grid(figures, f"leakage_{t}", decks.CHANNELS)
                                for t in decks.TEMPERATURES}}}
    assert Readout(data).leakage(1, 40) == pytest.approx(LEAK_AMPERE, rel=1e-3)


def test_mux_deck_reads_back_each_gate_switch_resistance(tmp_path):
    print("running the mux deck on a stand-in with gate switches of 400 to 700 ohm", flush=True)
    folder = stand_in_folder(tmp_path)
    expected = [name for sign in ("up", "down")
                for name in characterisation.expected_names(f"gate_drop_{sign}", decks.TEMPERATURES,
                                                            decks.CHANNELS, range(len(decks.GATE_LEVELS)))]
    figures = characterisation.run_deck(folder, "mux", decks.mux_deck(VDD), expected)
    for t in decks.TEMPERATURES:
        for n in decks.CHANNELS:
            for index in range(len(decks.GATE_LEVELS)):
                resistance = characterisation.gate_switch_ohm(figures, f"{t}_{n}_{index}")
                assert resistance == pytest.approx(SWITCH_OHM[n - 1], rel=1e-3)


def test_ota_deck_reads_the_offset_with_its_sign(tmp_path):
    print("running the OTA deck on a stand-in OTA with +1.5 mV offset and 80 dB of gain", flush=True)
    folder = stand_in_folder(tmp_path)
    figures = ota_figures(folder)

    # the error is INN - INP, so the stand-in gives e(V) = offset + (0.8 V - V) / A
    for kind in ("sensor", "check"):
        for t in decks.TEMPERATURES:
            for index, target in enumerate(decks.OTA_LEVELS):
                tag = f"{kind}_{t}_{index}"
                level = figures[f"ota_level_{tag}"]
                assert level == pytest.approx(target, abs=2e-3)
                assert figures[f"ota_error_{tag}"] == pytest.approx(OTA_OFFSET + (0.8 - level) / OTA_GAIN,
                                                                    abs=2e-8)
                assert figures[f"ota_gain_{tag}"] == pytest.approx(OTA_GAIN, rel=1e-3)

    # the model's offset term at the reference level
    levels = range(len(decks.OTA_LEVELS))
    table = {key: {str(t): characterisation.figure_grid(figures, f"ota_{key}_sensor_{t}", levels)
                   for t in decks.TEMPERATURES} for key in ("level", "error", "gain")}
    data = {"temperatures": list(decks.TEMPERATURES), "vref": decks.VREF, "ota": {"sensor": table}}
    assert Readout(data).ota_offset("sensor", 27) == pytest.approx(OTA_OFFSET, abs=1e-6)


def test_a_deck_without_its_block_fails(tmp_path):
    print("running the OTA deck with the OTA stand-in renamed", flush=True)
    broken = tmp_path / "broken.spice"
    broken.write_text(STAND_IN.read_text().replace(".subckt ota ", ".subckt ota_renamed "))
    folder = stand_in_folder(tmp_path / "run", broken)
    with pytest.raises(characterisation.SimulationError):
        ota_figures(folder)


@pytest.fixture(scope="module")
def make_tree(tmp_path_factory):
    """The Makefile beside links to the tree, with a characterisation newer than every source."""
    if not shutil.which("make"):
        pytest.fail("make is not installed")
    tree = tmp_path_factory.mktemp("tree")
    shutil.copy(ROOT / "Makefile", tree / "Makefile")
    for folder in ("cells", "model", "scripts"):
        (tree / folder).symlink_to(ROOT / folder)
    target = tree / "build" / "model" / "characterisation_tt.json"
    target.parent.mkdir(parents=True)
    target.write_text("{}")
    newest = max(path.stat().st_mtime for folder in ("cells", "model", "scripts")
                 for path in (ROOT / folder).rglob("*") if path.is_file())
    os.utime(target, (newest + 10, newest + 10))
    return tree


def make_dry_run(tree, *options):
    result = subprocess.run(["make", "--no-print-directory", "-n", *options, "build/model/characterisation_tt.json"],
                            cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_a_fresh_characterisation_is_kept(make_tree):
    print("asking make about a characterisation newer than its sources")
    assert "model.characterisation" not in make_dry_run(make_tree)


@pytest.mark.parametrize("source", [f"cells/{cell}.spice" for cell in characterisation.SCHEMATIC_CELLS]
                         + ["model/decks.py", "model/characterisation.py", "scripts/run_bench.py"])
def test_a_changed_source_rebuilds_the_characterisation(make_tree, source):
    print(f"asking make what happens when {source} changes")
    assert "model.characterisation --corner tt" in make_dry_run(make_tree, "-W", source)
