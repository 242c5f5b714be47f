#!/usr/bin/env python3
"""Draw the datasheet's curves from the model, the sign-off run and three small decks."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from model.characterisation import load  # noqa: E402
from model.equations import DOSE_RANGE, Readout  # noqa: E402
from run_bench import run  # noqa: E402

IMAGES = ROOT / "doc" / "img"
DOSES = (0, 118.9, 356.7)


def figure_of(log, name):
    text = log.read_text() if log.is_file() else ""
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not found:
        raise SystemExit(f"datasheet_plots: no {name} in {log}")
    return float(found[-1])


def deck_table(deck, name):
    """Run a plot deck at tt once and load the table it writes."""
    folder = ROOT / "build" / "datasheet" / Path(deck).stem
    table = folder / name
    if not table.is_file():
        print(f"datasheet_plots: running {deck} at tt", flush=True)
        run(ROOT / deck, "tt", folder=folder)
    if not table.is_file():
        raise SystemExit(f"datasheet_plots: {deck} wrote no {name}")
    return np.loadtxt(table)


def save(figure, name):
    path = IMAGES / name
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"datasheet_plots: wrote {path.relative_to(ROOT)}", flush=True)


def vo_against_dose(readout, checkout):
    doses = np.linspace(*DOSE_RANGE, 73)
    model = [readout.predict(1, dose, 27).vo for dose in doses]
    log = checkout / "build" / "signoff" / "alamon" / "spec" / "readout" / "tt" / "run.log"
    tags = {0: "0krad", 118.9: "118krad", 356.7: "356krad"}
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    axes.plot(doses, model, label="model, sensor 1")
    for channel, marker in ((1, "o"), (2, "s"), (3, "^")):
        points = [figure_of(log, f"vo_ch{channel}_{tags[dose]}") for dose in DOSES]
        axes.plot(DOSES, points, marker, fillstyle="none", label=f"transistors, sensor {channel}")
    axes.set_xlabel("dose (krad)")
    axes.set_ylabel("VO (V)")
    axes.set_title("VO against dose, tt, 27 C, trim code 4")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "vo_dose.png")


def vsg_against_temperature(readout):
    temperatures = np.linspace(0, 70, 36)
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for microamps in (2.0, 2.5, 3.0):
        vsg = [readout.sensor_vsg(1, microamps * 1e-6, celsius) for celsius in temperatures]
        axes.plot(temperatures, vsg, label=f"{microamps:.1f} uA")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VSG of sensor 1 (V)")
    axes.set_title("Sensor VSG against temperature, tt")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, title="force current", title_fontsize=8)
    save(figure, "vsg_temperature.png")


def wakeup():
    table = deck_table("char/wakeup_wave.sp", "wakeup_wave.txt")
    time_us, vo, pd = table[:, 1], table[:, 3], table[:, 5]
    window = (time_us > -20) & (time_us < 140)
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    axes.plot(time_us[window], vo[window], label="VO")
    axes.plot(time_us[window], pd[window], "--", label="PD")
    axes.set_xlabel("time after PD falls (us)")
    axes.set_ylabel("V")
    axes.set_title("Wake-up on sensor 1, tt, 0 krad, trim code 4")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "wakeup.png")


def loop_gain():
    table = deck_table("char/loop_gain.sp", "loop_gain.txt")
    frequency, gain_db, phase = table[:, 0], table[:, 1], table[:, 3]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.6), sharex=True)
    top.semilogx(frequency, gain_db)
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    top.set_title("Forcing loop, sensor 1, tt, 0 krad, trim code 4")
    bottom.semilogx(frequency, phase)
    bottom.axhline(-180, color="grey", linewidth=0.8)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(True, which="both", alpha=0.3)
    save(figure, "loop_gain.png")


def noise_density():
    table = deck_table("char/noise_density.sp", "noise_density.txt")
    frequency, density = table[:, 0], table[:, 1]
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    axes.loglog(frequency, density)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VO noise (nV/rtHz)")
    axes.set_title("Output noise density, sensor 1, tt")
    axes.grid(True, which="both", alpha=0.3)
    save(figure, "noise_density.png")


def sense_error_spread(checkout):
    folders = sorted((checkout / "build" / "signoff" / "alamon" / "spec" / "mismatch").glob("tt_sample_*"))
    if not folders:
        raise SystemExit("datasheet_plots: no mismatch samples in the sign-off run")
    errors = [figure_of(folder / "run.log", "offset_mv") for folder in folders]
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    axes.hist(errors, bins=12)
    axes.set_xlabel("(VREF - VO) - VSG of sensor 1 (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Raw sense error, {len(errors)} mismatch samples at tt, "
                   f"sigma {np.std(errors, ddof=1):.2f} mV", fontsize=10)
    axes.grid(True, alpha=0.3)
    save(figure, "sense_error_mismatch.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--checkout", default=str(ROOT),
                        help="checkout whose sign-off run is read, such as CI's clean clone")
    args = parser.parse_args()
    checkout = Path(args.checkout).resolve()
    characterisation = ROOT / "build" / "model" / "characterisation_tt.json"
    if not characterisation.is_file():
        raise SystemExit(f"datasheet_plots: no {characterisation}; run make model first")
    readout = Readout(load(characterisation))
    IMAGES.mkdir(parents=True, exist_ok=True)

    vo_against_dose(readout, checkout)
    vsg_against_temperature(readout)
    wakeup()
    loop_gain()
    noise_density()
    sense_error_spread(checkout)


if __name__ == "__main__":
    sys.exit(main())
