"""The readout model's equations, inputs and characterisation file, on made-up blocks."""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import characterisation  # noqa: E402
from model.bench import settled, worst_magnitude  # noqa: E402
from model.predict import report  # noqa: E402
from model.equations import (BOLTZMANN, KELVIN, ModelInputError, Readout, check_inputs,  # noqa: E402
                             dose_shift)

TEMPERATURES = [0, 27, 70]

# made-up blocks with answers worked by hand
VSG_AT_ZERO = 1.5
SENSOR_OHM = 100e3
R4_OHM = 700e3
FORCE = 2.5e-6
LEAKAGE = 1e-9
OTA_OFFSET = 2e-3
OTA_GAIN = 1000.0
BUFFER_OFFSET = -1e-3
SWITCH_OHM = 400.0
SENSOR_NOISE = 3e-6
MIRROR_NOISE = 1e-10
OTA_NOISE = 4e-6
BUFFER_NOISE = 2e-6


def made_up_characterisation():
    """Linear sensors, a constant-gain OTA and flat offsets, the same at every temperature."""
    currents = np.linspace(1e-6, 4e-6, 301)
    vsg = VSG_AT_ZERO + SENSOR_OHM * currents
    sensor_current = [currents.tolist()] * 3 + [((vsg - 0.0) / R4_OHM).tolist()]
    levels = [0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.6]
    # a constant gain A makes e(V) = e(0.8) + (0.8 - V) / A
    ota = {"level": {}, "error": {}, "gain": {}, "noise": {}}
    for t in TEMPERATURES:
        ota["level"][str(t)] = levels
        ota["error"][str(t)] = [OTA_OFFSET + (0.8 - v) / OTA_GAIN for v in levels]
        ota["gain"][str(t)] = [OTA_GAIN] * len(levels)
        ota["noise"][str(t)] = [OTA_NOISE] * 2
    per_t = lambda value: {str(t): value for t in TEMPERATURES}  # noqa: E731
    return {
        "schema": characterisation.SCHEMA, "corner": "tt", "vdd": 3.3, "netlist": "made-up",
        "temperatures": TEMPERATURES, "vref": 2.4,
        "sensor": {"vsg": per_t(vsg.tolist()), "current": per_t(sensor_current)},
        "mirror": {"force_current": per_t([FORCE * (1 + 0.05 * (code - 4)) for code in range(8)]),
                   "copy_current": per_t([FORCE] * 8), "ota_bias": per_t([0.25e-6] * 8),
                   "buffer_bias": per_t([0.25e-6] * 8), "current_noise": per_t([MIRROR_NOISE] * 8)},
        "sensor_noise": {"current": per_t([FORCE] * 4), "density": per_t([SENSOR_NOISE] * 4)},
        "ota": {"noise_levels": [0.1, 1.4], "sensor": ota, "check": json.loads(json.dumps(ota))},
        "buffer": {"level": per_t(levels), "offset": per_t([BUFFER_OFFSET] * len(levels)),
                   "noise_levels": [0.1, 1.4], "noise": per_t([BUFFER_NOISE] * 2)},
        "mux": {"leakage": per_t([LEAKAGE] * 4), "gate_levels": levels,
                "gate_switch_ohm": per_t([[SWITCH_OHM] * len(levels)] * 4),
                "kit_switch_noise": per_t([None] * 4)},
    }


def expected_gate(vsg, shift, drop_ohm=0.0):
    """Solve V = VREF + e0 + (0.8 - V)/A - VSG - shift - I R_on for V by hand."""
    current = FORCE - LEAKAGE
    return (2.4 + OTA_OFFSET + 0.8 / OTA_GAIN - vsg - shift - current * drop_ohm) / (1 + 1 / OTA_GAIN)


def test_dose_shift_follows_the_bench_law():
    print("checking the dose law at 0, 118.9 and 356.7 krad")
    assert dose_shift(0) == 0
    assert dose_shift(118.9) == pytest.approx(0.5 * (1 - math.exp(-1)), abs=1e-12)
    assert dose_shift(356.7) == pytest.approx(0.4751064, abs=1e-6)


def test_sensor_channel_reads_the_hand_answer():
    print("predicting sensor 1 at 118.9 krad on made-up blocks")
    readout = Readout(made_up_characterisation())
    prediction = readout.predict(1, 118.9, 27)
    vsg = VSG_AT_ZERO + SENSOR_OHM * (FORCE - LEAKAGE)
    gate = expected_gate(vsg, dose_shift(118.9))
    # a factor of 2 in the shift is 158 mV, a swapped offset sign 2 or 4 mV, the leakage 0.1 mV
    assert prediction.gate == pytest.approx(gate, abs=2e-6)
    assert prediction.vo == pytest.approx(gate + BUFFER_OFFSET, abs=2e-6)
    terms = dict(prediction.terms)
    assert terms["dose shift"] == pytest.approx(-dose_shift(118.9), abs=1e-12)
    assert terms["force current lost to leakage"] == pytest.approx(SENSOR_OHM * LEAKAGE, rel=1e-3)
    assert terms["OTA systematic offset"] == pytest.approx(OTA_OFFSET, abs=1e-9)
    assert terms["loop finite gain"] == pytest.approx((0.8 - gate) / OTA_GAIN, abs=2e-7)
    assert terms["buffer systematic offset"] == pytest.approx(BUFFER_OFFSET, abs=1e-9)
    assert terms["check-channel gate switch drop"] == 0


def test_check_channel_ignores_dose_and_drops_across_its_gate_switch():
    print("predicting the check channel at two doses")
    readout = Readout(made_up_characterisation())
    low, high = readout.predict(4, 0, 27), readout.predict(4, 356.7, 27)
    vsg = R4_OHM * (FORCE - LEAKAGE)
    gate = expected_gate(vsg, 0.0, SWITCH_OHM)
    assert low.vo == pytest.approx(gate + BUFFER_OFFSET, abs=2e-6)
    assert high.vo == pytest.approx(low.vo, abs=1e-12)
    assert dict(low.terms)["check-channel gate switch drop"] == pytest.approx(-(FORCE - LEAKAGE) * SWITCH_OHM,
                                                                             rel=1e-6)


def test_trim_code_scales_the_force_current():
    print("predicting sensor 1 at trim codes 0 and 7")
    readout = Readout(made_up_characterisation())
    step = readout.predict(1, 0, 27, 7).vo - readout.predict(1, 0, 27, 0).vo
    # seven steps of 5 % of 2.5 uA through 100 kohm lower VO by 87.5 mV
    assert step == pytest.approx(-SENSOR_OHM * FORCE * 0.35 / (1 + 1 / OTA_GAIN), rel=1e-4)


def test_noise_sums_every_term_in_power():
    print("summing the noise terms of sensor 2")
    prediction = Readout(made_up_characterisation()).predict(2, 0, 70)
    switch = math.sqrt(4 * BOLTZMANN * (70 + KELVIN) * SWITCH_OHM * (1000 - 0.1))
    expected = {"sensor 1/f and thermal": SENSOR_NOISE, "mirror current through 1/gm": MIRROR_NOISE * SENSOR_OHM,
                "OTA input pair": OTA_NOISE, "buffer input pair": BUFFER_NOISE, "gate switch, 4kT R_on": switch}
    assert dict(prediction.noise) == pytest.approx(expected, rel=1e-6)
    assert prediction.noise_total == pytest.approx(math.sqrt(sum(v ** 2 for v in expected.values())), rel=1e-9)


@pytest.mark.parametrize("value", [-4e-6, 0.0])
def test_a_negative_noise_term_is_refused(value):
    print(f"feeding an OTA noise figure of {value:g} V")
    data = made_up_characterisation()
    for t in TEMPERATURES:
        data["ota"]["sensor"]["noise"][str(t)] = [OTA_NOISE, value]
    with pytest.raises(ValueError, match="must be positive"):
        Readout(data).predict(1, 0, 27)
    with pytest.raises(characterisation.CharacterisationError, match="ota.sensor.noise.*must be positive"):
        characterisation.validate(data)


@pytest.mark.parametrize("section, key", [("sensor_noise", "density"), ("mirror", "current_noise"),
                                          ("buffer", "noise")])
def test_every_noise_table_must_be_positive(section, key):
    print(f"feeding a negative figure into {section}.{key}")
    data = made_up_characterisation()
    data[section][key]["27"][1] = -4e-6
    with pytest.raises(characterisation.CharacterisationError, match="must be positive"):
        characterisation.validate(data)
    characterisation.validate(made_up_characterisation())


@pytest.mark.parametrize("channel, dose, temperature, message", [
    ("0", "0", "27", "CHANNEL"), ("5", "0", "27", "CHANNEL"), ("one", "0", "27", "CHANNEL"),
    ("1", "-1", "27", "DOSE"), ("1", "lots", "27", "DOSE"), ("1", "nan", "27", "DOSE"),
    ("1", "356.8", "27", "DOSE"), ("1", "1000", "27", "DOSE"),
    ("1", "0", "-0.5", "TEMP"), ("1", "0", "70.1", "TEMP"), ("1", "0", "warm", "TEMP"),
])
def test_inputs_outside_the_ranges_are_refused(channel, dose, temperature, message):
    print(f"checking channel {channel}, dose {dose}, temperature {temperature}")
    with pytest.raises(ModelInputError, match=message):
        check_inputs(channel, dose, temperature)


def test_the_ends_of_the_ranges_are_accepted():
    assert check_inputs("4", "0", "0") == (4, 0.0, 0.0, 4)
    assert check_inputs("1", "356.7", "70") == (1, 356.7, 70.0, 4)


def run_predict(*arguments):
    return subprocess.run([sys.executable, "-m", "model.predict", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.parametrize("channel, dose, message", [
    ("7", "0", "CHANNEL must be 1, 2, 3 or 4"),
    ("1", "400", "characterised range of 0 to 356.7 krad"),
])
def test_command_stops_on_a_bad_argument_before_reading_anything(tmp_path, channel, dose, message):
    print(f"running the command with channel {channel} at {dose} krad")
    result = run_predict("--channel", channel, "--dose", dose, "--temp", "27",
                         "--characterisation", str(tmp_path / "absent.json"))
    assert result.returncode != 0
    assert message in result.stderr


def test_command_prints_the_budget_from_a_file(tmp_path):
    print("running the command on a made-up characterisation file")
    path = tmp_path / "made_up.json"
    path.write_text(json.dumps(made_up_characterisation()))
    result = run_predict("--channel", "1", "--dose", "118.9", "--temp", "70", "--characterisation", str(path))
    assert result.returncode == 0, result.stderr
    gate = expected_gate(VSG_AT_ZERO + SENSOR_OHM * (FORCE - LEAKAGE), dose_shift(118.9))
    assert f"VO = {gate + BUFFER_OFFSET:.6f} V" in result.stdout
    assert "loop finite gain" in result.stdout and "total" in result.stdout


def test_command_takes_the_trim_code(tmp_path):
    print("running the command at trim codes 0 and 7 on a made-up characterisation file")
    path = tmp_path / "made_up.json"
    path.write_text(json.dumps(made_up_characterisation()))
    outputs = {}
    for code in ("0", "7"):
        result = run_predict("--channel", "1", "--dose", "0", "--temp", "27", "--code", code,
                             "--characterisation", str(path))
        assert result.returncode == 0, result.stderr
        assert f"trim code {code}," in result.stdout
        outputs[code] = result.stdout
    assert outputs["0"] != outputs["7"]
    result = run_predict("--channel", "1", "--dose", "0", "--temp", "27", "--code", "8",
                         "--characterisation", str(path))
    assert result.returncode != 0
    assert "trim code must be 0 to 7" in result.stderr


@pytest.mark.parametrize("content, message", [
    (None, "no characterisation file"),
    ("{ not json", "not valid JSON"),
    ("[1, 2, 3]", "not a JSON object"),
])
def test_a_missing_or_garbled_file_fails(tmp_path, content, message):
    print(f"reading a characterisation file: {message}")
    path = tmp_path / "characterisation.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(characterisation.CharacterisationError, match=message):
        characterisation.load(path)
    result = run_predict("--channel", "1", "--dose", "0", "--temp", "27", "--characterisation", str(path))
    assert result.returncode != 0
    assert message in result.stderr


def test_an_incomplete_file_fails(tmp_path):
    print("reading characterisation files with a part missing or not finite")
    cases = []
    data = made_up_characterisation()
    del data["mux"]["leakage"]["70"]
    cases.append((data, "leakage.*70 C"))
    data = made_up_characterisation()
    data["mirror"]["force_current"]["27"][4] = float("nan")
    cases.append((data, "non-finite"))
    data = made_up_characterisation()
    data["sensor"]["current"]["0"] = data["sensor"]["current"]["0"][:3]
    cases.append((data, "shape"))
    data = made_up_characterisation()
    del data["ota"]
    cases.append((data, "ota.sensor"))
    for index, (data, message) in enumerate(cases):
        path = tmp_path / f"case_{index}.json"
        path.write_text(json.dumps(data))
        with pytest.raises(characterisation.CharacterisationError, match=message):
            characterisation.load(path)


@pytest.mark.parametrize("values", [[0.3, -1.2, 0.7], [-1.2, 0.7, 0.3], [0.7, 0.3, -1.2]])
def test_the_bench_picks_the_largest_difference_in_any_order(values):
    assert worst_magnitude(values) == pytest.approx(1.2)


def test_the_bench_has_no_worst_without_values():
    with pytest.raises(ValueError):
        worst_magnitude([])


@pytest.mark.parametrize("values", [[math.nan, 0.3, -1.2], [0.3, -1.2, math.nan], [0.3, math.nan, -1.2],
                                    [0.3, -math.inf, 1.2]])
def test_the_bench_refuses_a_value_that_is_not_finite(values):
    print(f"picking the worst of {values}")
    with pytest.raises(ValueError, match="among the values"):
        worst_magnitude(values)


def printing_deck(*lines):
    echoes = [f'echo "{line}"' for line in lines]
    return "\n".join(["* figures printed as text", "v1 a 0 1", "r1 a 0 1k", ".control",
                      "set num_threads=1", "op", *echoes, ".endc", ".end", ""])


@pytest.mark.parametrize("text", ["nan", "-NAN", "inf", "lots"])
@pytest.mark.parametrize("first", [True, False])
def test_a_figure_that_is_not_a_finite_number_fails(tmp_path, text, first):
    print(f"running a deck that prints a figure of '{text}' {'before' if first else 'after'} a good one")
    lines = [f"bad = {text}", "good = 1.5"]
    deck = printing_deck(*(lines if first else lines[::-1]))
    with pytest.raises(characterisation.SimulationError, match=f"bad is '{text}'"):
        characterisation.run_deck(tmp_path, "deck", deck, ["good", "bad"])
    with pytest.raises(characterisation.SimulationError, match="bad"):
        characterisation.run_deck(tmp_path, "deck", deck, ["good"])


def test_a_comparison_figure_that_is_not_a_number_is_left_out(tmp_path):
    print("running a deck whose comparison figure is -NAN")
    deck = printing_deck("good = 1.5", "kit = -NAN")
    figures = characterisation.run_deck(tmp_path, "deck", deck, ["good"], comparison=["kit"])
    assert figures == {"good": 1.5}
    with pytest.raises(characterisation.SimulationError, match="no figure kit"):
        characterisation.run_deck(tmp_path, "deck", deck, ["good", "kit"], comparison=["kit"])


@pytest.mark.parametrize("buffer_offset, warned", [(BUFFER_OFFSET, False), (-0.3, True), (1.3, True)])
def test_a_reading_outside_the_output_range_is_flagged(buffer_offset, warned):
    print(f"predicting sensor 1 at 118.9 krad with a buffer offset of {buffer_offset:g} V")
    data = made_up_characterisation()
    for t in TEMPERATURES:
        data["buffer"]["offset"][str(t)] = [buffer_offset] * len(data["buffer"]["level"][str(t)])
    prediction = Readout(data).predict(1, 118.9, 27)
    text = report(prediction, data, "made-up")
    warnings = [line for line in text.splitlines() if line.startswith("warning:")]
    if warned:
        assert not 0.05 <= prediction.vo <= 1.6
        assert warnings == [f"warning: VO = {prediction.vo:.3f} V lies outside the output range of 0.05 to 1.6 V"]
    else:
        assert 0.05 <= prediction.vo <= 1.6
        assert warnings == []


@pytest.mark.parametrize("error_mv, drift_uv, expected", [
    (0.05, 40.0, True),
    (0.05, 390.0, False),
    (10.0, 390.0, False),
    (772.2, 390.0, True),
    (-772.2, 390.0, True),
])
def test_a_reading_is_judged_only_once_its_drift_cannot_matter(error_mv, drift_uv, expected):
    print(f"judging a {error_mv} mV difference with {drift_uv} uV of drift")
    assert settled(error_mv, drift_uv) is expected
