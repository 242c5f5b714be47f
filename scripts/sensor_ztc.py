#!/usr/bin/env python3
"""Zero-temperature-coefficient point of the sensor candidates."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from run_bench import ROOT, run  # noqa: E402

DECK = ROOT / "char" / "sensor.sp"
CANDIDATES = [(0.42, 20), (0.5, 16), (0.75, 16), (1.0, 16), (1.0, 8), (5.0, 8)]
CHOSEN = (0.5, 16, 8)
TEMPERATURES = (0, 27, 70)


def crossing(vsg, current_cold, current_hot):
    """First VSG where the cold and hot currents cross, with the current there."""
    difference = current_hot - current_cold
    flips = np.where(np.sign(difference[:-1]) != np.sign(difference[1:]))[0]
    if len(flips) == 0:
        return None
    k = flips[0]
    share = difference[k] / (difference[k] - difference[k + 1])
    return vsg[k] + share * (vsg[k + 1] - vsg[k]), share, k


def ztc(vsg, cold, warm, hot):
    found = crossing(vsg, cold, hot)
    if found is None:
        return None
    point, share, k = found
    return point, warm[k] + share * (warm[k + 1] - warm[k])


def characterise(process):
    folder = ROOT / "build" / "sensor" / process
    for celsius in TEMPERATURES:
        (folder / f"sensor_{celsius}.txt").unlink(missing_ok=True)
    run(DECK, process, folder=folder)
    data = {}
    for celsius in TEMPERATURES:
        table = np.loadtxt(folder / f"sensor_{celsius}.txt", skiprows=1)
        data[celsius] = table
    rows = []
    for index, (width, length) in enumerate(CANDIDATES):
        vsg = data[0][:, 1]
        point = ztc(vsg, data[0][:, index + 2], data[27][:, index + 2], data[70][:, index + 2])
        rows.append((width, length, point))
    return rows


def main():
    processes = sys.argv[1:] or ["tt", "ss", "ff"]
    print("process  W um  L um  VSG_ZTC V  I_ZTC nA per instance  instances for 64 um2  I_ZTC uA for those")
    for process in processes:
        print(f"characterising the sensor candidates at {process}", flush=True)
        for width, length, point in characterise(process):
            if point is None:
                print(f"{process:7}  {width:4}  {length:4}  no crossing in the sweep")
                continue
            count = int(np.ceil(64.0 / (width * length)))
            vsg, current = point
            print(f"{process:7}  {width:4}  {length:4}  {vsg:9.3f}  {1e9 * current:22.1f}  {count:20d}"
                  f"  {1e6 * count * current:18.2f}")
    width, length, count = CHOSEN
    print(f"chosen: {count} instances of W={width} L={length}, {count * width * length:g} um2 in all")


if __name__ == "__main__":
    main()
