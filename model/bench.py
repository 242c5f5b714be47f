# Model bench

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import characterisation, decks
from .equations import CHANNELS, ModelRangeError, Readout

DOSES = (0.0, 118.9, 356.7)
SETTLE_LIMIT_UV = 50.0
SETTLE_SHARE = 0.01


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model bench: {name} is not set; signoff starts this bench")
    return value


def dose_tag(dose):
    return f"{dose}".replace(".", "p")


def settled(worst_error_mv, worst_drift_uv):
    """Whether the readings are final enough to judge: VO settled, or its drift too small to move the worst difference."""
    return worst_drift_uv <= SETTLE_LIMIT_UV or worst_drift_uv <= SETTLE_SHARE * 1e3 * abs(worst_error_mv)


def readout_job(folder, name, vdd, vccd, doses):
    expected = [f"readout_{key}_{n}_{dose_tag(dose)}" for dose in doses for n in CHANNELS
                for key in ("vo", "drift_uv")]
    return characterisation.run_deck(folder, name, decks.readout_deck(vdd, vccd, doses), expected)


def worst_magnitude(values):
    """Largest |value|; an empty list or a value that is not finite is an error."""
    if not values:
        raise ValueError("no values to compare")
    # max() keeps a nan only when it comes first, so every value is checked
    strange = [value for value in values if not math.isfinite(value)]
    if strange:
        raise ValueError(f"{strange[0]!r} among the values to compare")
    return max(abs(value) for value in values)


def netlist_label(netlist):
    text = Path(netlist).read_text(errors="replace")
    if "extracted by Magic" in text or "extracted by magic" in text:
        return "sign-off netlist, drawn blocks extracted"
    return "sign-off netlist, schematic"


def main():
    started = time.monotonic()
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    vccd = float(os.environ.get("SIGNOFF_VCCD", "1.8"))
    celsius = float(environment("SIGNOFF_TEMP"))
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    characterisation.write_inputs(folder, header, netlist)

    # run the readout and the characterisation side by side, two ngspice at a time
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            first = pool.submit(readout_job, folder, "readout_low", vdd, vccd, DOSES[:2])
            blocks = pool.submit(characterisation.characterise, folder, vdd, corner, netlist_label(netlist),
                                 False)
            second = pool.submit(readout_job, folder, "readout_high", vdd, vccd, DOSES[2:])
            data = blocks.result()
            transistors = {**first.result(), **second.result()}
    except (characterisation.SimulationError, characterisation.CharacterisationError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    characterisation.save(data, folder / "characterisation.json")

    # compare the model with the transistors
    readout = Readout(data)
    differences = []
    drifts = []
    noise = {}
    print(f"corner {corner}, {celsius:g} C, trim code 4")
    print("channel  dose krad  VO model V  VO transistors V  difference mV  drift uV")
    try:
        for dose in DOSES:
            for channel in CHANNELS:
                tag = f"{channel}_{dose_tag(dose)}"
                measured = transistors[f"readout_vo_{tag}"]
                drift = transistors[f"readout_drift_uv_{tag}"]
                predicted = readout.predict(channel, dose, celsius)
                difference = 1e3 * (predicted.vo - measured)
                differences.append(difference)
                drifts.append(drift)
                print(f"{channel:7d}  {dose:9.1f}  {predicted.vo:10.6f}  {measured:16.6f}  {difference:13.4f}"
                      f"  {drift:8.1f}")
                if dose == 0.0:
                    noise[channel] = predicted
    except ModelRangeError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    try:
        worst_error = worst_magnitude(differences)
        worst_drift = worst_magnitude(drifts)
    except ValueError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    if not settled(worst_error, worst_drift):
        print(f"model bench: VO still moved {worst_drift:.1f} uV over the last 10 us of a dwell, "
              f"more than {SETTLE_LIMIT_UV:g} uV, so the transistor readout had not settled", file=sys.stderr)
        return 1
    if worst_drift > SETTLE_LIMIT_UV:
        print(f"model bench: VO still moved {worst_drift:.1f} uV, under {100 * SETTLE_SHARE:g} % of the worst "
              f"difference of {worst_error:.1f} mV, so that difference stands", flush=True)

    # noise of every channel at 0 krad
    print("channel  noise uVrms  largest term")
    for channel, predicted in noise.items():
        name, value = max(predicted.noise, key=lambda term: term[1])
        print(f"{channel:7d}  {1e6 * predicted.noise_total:11.2f}  {name} {1e6 * value:.2f}")
    nearest = str(min(decks.TEMPERATURES, key=lambda t: abs(t - celsius)))
    kit = data["mux"]["kit_switch_noise"][nearest][0]
    kit_text = "not a number (negative noise power)" if kit is None else f"{1e6 * kit:.3f} uV rms"
    print(f"gate switch noise at {nearest} C, kit model: {kit_text}; 4kT R_on used: "
          f"{1e6 * noise[1].noise[-1][1]:.3f} uV rms at {noise[1].switch_resistance:.0f} ohm")
    print(f"bench time {time.monotonic() - started:.0f} s")
    print(f"vo_error_mv = {worst_error:.4f}")
    print(f"noise_uvrms = {1e6 * max(p.noise_total for p in noise.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
