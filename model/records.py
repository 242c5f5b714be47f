# Long records from the model

import argparse
import sys

import numpy as np

from .characterisation import CharacterisationError, load
from .equations import CHANNELS, CODES, DOSE_RANGE, ModelRangeError, NOMINAL_CODE, Readout
from .predict import default_characterisation


def dose_record(readout):
    print("VO (V) against dose at 27 C, trim code 4")
    print("dose krad  " + "  ".join(f"channel {n}" for n in CHANNELS))
    for dose in [*np.arange(0, 351, 25), DOSE_RANGE[1]]:
        values = [readout.predict(n, dose, 27).vo for n in CHANNELS]
        print(f"{dose:9.1f}  " + "  ".join(f"{value:9.6f}" for value in values))


def temperature_record(readout):
    print("VO (V) against temperature, trim code 4; sensor 1 at 0 and 118.9 krad, R4")
    print("temp C  sensor 1 0 krad  sensor 1 118.9 krad  channel 4  noise ch1 uVrms")
    for celsius in np.arange(0, 71, 5):
        low = readout.predict(1, 0, celsius)
        mid = readout.predict(1, 118.9, celsius)
        check = readout.predict(4, 0, celsius)
        print(f"{celsius:6.0f}  {low.vo:15.6f}  {mid.vo:19.6f}  {check.vo:9.6f}  {1e6 * low.noise_total:14.2f}")


def trim_record(readout):
    print("VO (V) against trim code at 27 C; sensor 1 at 0 and 356.7 krad, R4")
    print("code  I_F uA   sensor 1 0 krad  sensor 1 356.7 krad  channel 4")
    for code in CODES:
        low = readout.predict(1, 0, 27, code)
        high = readout.predict(1, 356.7, 27, code)
        check = readout.predict(4, 0, 27, code)
        print(f"{code:4d}  {1e6 * low.force_current:6.4f}  {low.vo:15.6f}  {high.vo:19.6f}  {check.vo:9.6f}")


RECORDS = {"dose": dose_record, "temp": temperature_record, "trim": trim_record}


def main(argv=None):
    parser = argparse.ArgumentParser(description="VO records from the model.")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    path = default_characterisation(args.corner)
    try:
        readout = Readout(load(path))
        print(f"record {args.record}, corner {args.corner}, model from {path}")
        RECORDS[args.record](readout)
    except (CharacterisationError, ModelRangeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
