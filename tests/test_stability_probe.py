"""The stability bench's two-injection probe on a stand-in loop with a known phase margin."""

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from test_measurements import run, standin_deck

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "standin_loop.spice"

# the stand-in's own values
OTA_GAIN, OTA_F1, OTA_F2 = 1000.0, 30.0, 60e3
GATE_LOAD, OTA_OUTPUT = 200e3, 50e3
BUFFER_GAIN, BUFFER_F1 = 100.0, 1e3
BUFFER_OUTPUT, VO_LOAD, VO_CAPACITANCE = 1e3, 10e6, 11e-12


def phase_margin(gain, poles):
    """Phase margin in degrees of gain / prod(1 + j f/p), found where the magnitude is 1."""
    def magnitude(f):
        return gain / np.prod([math.hypot(1, f / p) for p in poles]) - 1
    crossover = brentq(magnitude, 1e-3, 1e9)
    return 180 - sum(math.degrees(math.atan(crossover / p)) for p in poles)


def loop_margin(k):
    return phase_margin(OTA_GAIN * k * GATE_LOAD / (GATE_LOAD + OTA_OUTPUT), [OTA_F1, OTA_F2])


def stability(tmp_path, params):
    print(f"running the stability bench on the stand-in loop with {params or 'its defaults'}", flush=True)
    deck = standin_deck(tmp_path, "stability", params)
    text = deck.read_text()
    assert ".include ../cells/readout.spice" in text
    deck.write_text(text.replace(".include ../cells/readout.spice", f".include {STANDIN}"))
    return run(deck, "tt", folder=tmp_path / "run")


def test_hand_margins_are_what_the_stand_in_is_built_for():
    assert loop_margin(1) == pytest.approx(69.5, abs=0.1)
    assert loop_margin(2.5) == pytest.approx(51.9, abs=0.1)


def test_probe_reads_the_known_margin(tmp_path):
    result = stability(tmp_path, "")
    assert result["loop_pm_deg"] == pytest.approx(loop_margin(1), abs=1.0)
    buffer_gain = BUFFER_GAIN * VO_LOAD / (VO_LOAD + BUFFER_OUTPUT)
    load_pole = 1 / (2 * math.pi * BUFFER_OUTPUT * VO_CAPACITANCE)
    assert result["buffer_pm_deg"] == pytest.approx(phase_margin(buffer_gain, [BUFFER_F1, load_pole]), abs=1.0)


@pytest.mark.parametrize("gains", [(2.0, 1.0, 1.5, 1.0), (1.0, 1.5, 1.0, 2.5)])
def test_probe_takes_the_worst_channel_in_either_order(tmp_path, gains):
    params = ".param loop_k1={} loop_k2={} loop_k3={} loop_k4={}".format(*gains)
    result = stability(tmp_path, params)
    assert result["loop_pm_deg"] == pytest.approx(loop_margin(max(gains)), abs=1.0)
    assert result["loop_pm_deg"] < loop_margin(sorted(gains)[-2]) - 3


def test_a_missing_loop_fails(tmp_path):
    with pytest.raises(SystemExit):
        stability(tmp_path, ".param loop_open=1")
