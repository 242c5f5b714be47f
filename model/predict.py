# Predicted VO, error budget and noise of one reading

import argparse
import sys
from pathlib import Path

from .characterisation import CharacterisationError, load
from .equations import ModelInputError, ModelRangeError, NOMINAL_CODE, Readout, check_inputs

ROOT = Path(__file__).resolve().parent.parent
OUTPUT_RANGE = (0.05, 1.6)


def default_characterisation(corner):
    return ROOT / "build" / "model" / f"characterisation_{corner}.json"


def report(prediction, data, source):
    lines = [
        f"channel {prediction.channel}, {prediction.dose_krad:g} krad, {prediction.celsius:g} C, "
        f"trim code {prediction.code}, corner {data['corner']} ({data['vdd']:g} V)",
        f"model from {source} ({data['netlist']} blocks)",
        "",
        f"VO = {prediction.vo:.6f} V",
    ]
    low, high = OUTPUT_RANGE
    if not low <= prediction.vo <= high:
        lines.append(f"warning: VO = {prediction.vo:.3f} V lies outside the output range of {low:g} to {high:g} V")
    lines += [
        "",
        f"{'term':34s} {'mV':>11s}",
    ]
    for name, value in prediction.terms:
        lines.append(f"{name:34s} {1e3 * value:11.4f}")
    lines.append(f"{'VO':34s} {1e3 * prediction.vo:11.4f}")
    errors = sum(value for name, value in prediction.terms[3:])
    lines += [
        f"error budget (terms after the dose shift): {1e3 * errors:+.4f} mV",
        f"force current {1e6 * prediction.force_current:.4f} uA, into the sensor "
        f"{1e6 * prediction.sensor_current:.4f} uA, gate {prediction.gate:.6f} V, "
        f"OTA gain {prediction.ota_gain_db:.1f} dB there",
        "",
        f"{'noise, 0.1 Hz to 1 kHz':34s} {'uVrms':>11s}",
    ]
    for name, value in prediction.noise:
        lines.append(f"{name:34s} {1e6 * value:11.3f}")
    lines.append(f"{'total':34s} {1e6 * prediction.noise_total:11.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Predicted VO of one reading.")
    parser.add_argument("--channel", default="")
    parser.add_argument("--dose", default="")
    parser.add_argument("--temp", default="")
    parser.add_argument("--code", default=str(NOMINAL_CODE))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--characterisation")
    parser.add_argument("--check-only", action="store_true", help="check the inputs and stop")
    args = parser.parse_args(argv)
    try:
        channel, dose, celsius, code = check_inputs(args.channel, args.dose, args.temp, args.code)
    except ModelInputError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    if args.check_only:
        return 0
    path = Path(args.characterisation) if args.characterisation else default_characterisation(args.corner)
    try:
        data = load(path)
        prediction = Readout(data).predict(channel, dose, celsius, code)
    except (CharacterisationError, ModelRangeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(report(prediction, data, path))
    return 0


if __name__ == "__main__":
    sys.exit(main())
