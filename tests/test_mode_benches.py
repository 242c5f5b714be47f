"""Mode-change and supply-sequencing measurements on stand-ins with known answers."""

import math

import pytest

from test_measurements import ROOT, figures, run, standin_deck

CASES = ROOT / "tests" / "cases"
MODES = f".include {CASES / 'standin_modes.spice'}"
SEQUENCING = f".include {CASES / 'standin_sequencing.spice'}"


def settle_us(tau):
    """Time for 0.1 V decaying with time constant tau to come within 1 mV."""
    return 1e6 * tau * math.log(100)


@pytest.mark.parametrize("taus, worst", [((8e-6, 2e-6, 2e-6, 2e-6), 1), ((2e-6, 2e-6, 2e-6, 5e-6), 4)])
def test_modes_settling_picks_the_slowest_step_in_either_order(tmp_path, taus, worst):
    print(f"modes stand-in, time constants {taus}", flush=True)
    params = ".param tau2={} tau3={} tau4={} tau1={}".format(*taus)
    result = figures(tmp_path, "modes", params, MODES)
    for step, tau in enumerate(taus, start=1):
        assert result[f"settle_step_{step}_us"] == pytest.approx(settle_us(tau), abs=0.5)
    assert result["worst_settle_us"] == pytest.approx(settle_us(taus[worst - 1]), abs=0.5)


@pytest.mark.parametrize("node, low", [(2, -0.03), (7, -0.07)])
def test_modes_lowest_terminal_on_a_source_or_a_gate(tmp_path, node, low):
    print(f"modes stand-in, node {node} falls to {low} V", flush=True)
    result = figures(tmp_path, "modes", f".param dip_node={node} dip_low={low}", MODES)
    assert result["lowest_mv"] == pytest.approx(1000 * low, abs=0.5)


def test_modes_without_a_macro_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text((CASES / "standin_modes.spice").read_text().replace(".subckt readout ", ".subckt readout_gone "))
    with pytest.raises(SystemExit):
        figures(tmp_path, "modes", fixture=f".include {broken}")


@pytest.mark.parametrize("after, worst", [((0.02, 0, 0.035, 0), 35.0), ((0.045, 0, 0.01, 0), 45.0)])
def test_sequencing_peak_picks_the_worst_source_in_either_order(tmp_path, after, worst):
    print(f"sequencing stand-in, sources {after} above 1.6 V", flush=True)
    params = ".param after1={} after2={} after3={} after4={} below2=0.3".format(*after)
    result = figures(tmp_path, "sequencing", params, SEQUENCING)
    assert result["peak_mv"] == pytest.approx(worst, abs=0.1)
    assert result["peak_below_mv"] == pytest.approx(300.0, abs=0.1)


def test_sequencing_sees_a_negative_source_and_the_dip(tmp_path):
    print("sequencing stand-in, a negative source and a bump in the dip", flush=True)
    result = figures(tmp_path, "sequencing", ".param after4=-0.02 dip_bump=0.06", SEQUENCING)
    assert result["peak_mv"] == pytest.approx(60.0, abs=0.1)
    assert result["peak_below_mv"] == pytest.approx(0.0, abs=0.1)


def test_sequencing_fails_when_vdd_never_reaches_the_logic_level(tmp_path):
    print("sequencing stand-in at VDD = 1.0 V", flush=True)
    deck = standin_deck(tmp_path, "sequencing", "", SEQUENCING)
    # the runner refuses VDD = 1.0 V, so the deck's supply tops out at 1.0 V of the 3.3 V corner
    text = deck.read_text()
    assert "{vdd}" in text
    deck.write_text(text.replace("{vdd}", "{vdd/3.3}"))
    with pytest.raises(SystemExit, match="out of interval|no figure"):
        run(deck, "tt", folder=tmp_path / "run")
