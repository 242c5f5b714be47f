# Block characterisation at one corner

import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import decks

SCHEMA = 1
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|measure.*fail|fail.*measure")


class CharacterisationError(Exception):
    """A characterisation file that is missing, garbled or incomplete."""


class SimulationError(Exception):
    """An ngspice run that failed or left out a figure."""


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def run_deck(folder, name, text, expected=(), comparison=()):
    """Run one deck in folder and return the figures that it printed.

    Every figure must be a finite number, except those named in comparison, which are printed
    for comparison only and are left out when they are not finite.
    """
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failures:
        raise SimulationError(f"{name}: ngspice failed (exit {result.returncode}); see {folder / (name + '.log')}\n"
                              + "\n".join(failures[:5]))
    # read the figures
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        key, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            value = math.nan
        if math.isfinite(value):
            figures[key] = value
        elif key not in comparison:
            raise SimulationError(f"{name}: figure {key} is '{text_value}', not a finite number; "
                                  f"see {folder / (name + '.log')}")

    missing = [key for key in expected if key not in figures]
    if missing:
        raise SimulationError(f"{name}: no figure {missing[0]} (and {len(missing) - 1} more); "
                              f"see {folder / (name + '.log')}")
    progress(f"{name} ran in {time.monotonic() - started:.0f} s")
    return figures


def write_inputs(folder, header, netlist):
    """Point the decks at the corner's models and cells, which signoff may have written into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner_header.spice").write_text(f".include {Path(header).resolve()}\n")
    (folder / "corner_netlist.spice").write_text(f".include {Path(netlist).resolve()}\n")


def read_table(path):
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or len(table) < 10:
        raise SimulationError(f"{path}: too few rows")
    return table


def figure_grid(figures, prefix, *axes):
    """Nested lists of figures named prefix_axis1_axis2..."""
    if not axes:
        return figures[prefix]
    return [figure_grid(figures, f"{prefix}_{value}", *axes[1:]) for value in axes[0]]


def expected_names(prefix, *axes):
    names = [prefix]
    for axis in axes:
        names = [f"{name}_{value}" for name in names for value in axis]
    return names


def sensor_stage(folder):
    figures = run_deck(folder, "sensor", decks.sensor_sweep_deck(),
                       expected_names("sensor_points", decks.TEMPERATURES))
    vsg, current = {}, {}
    for celsius in decks.TEMPERATURES:
        table = read_table(Path(folder) / f"sensor_{celsius}.txt")
        if len(table) != int(figures[f"sensor_points_{celsius}"]):
            raise SimulationError(f"sensor_{celsius}.txt does not hold the whole sweep")
        # wrdata puts the sweep itself in the first column
        vsg[str(celsius)] = table[:, 1].tolist()
        current[str(celsius)] = [table[:, n + 1].tolist() for n in decks.CHANNELS]
    return {"vsg": vsg, "current": current}


def mirror_stage(folder, vdd):
    axes = (decks.TEMPERATURES, decks.CODES)
    names = ("force_current", "copy_current", "ota_bias", "buffer_bias", "current_noise")
    expected = [name for prefix in names for name in expected_names(prefix, *axes)]
    figures = run_deck(folder, "mirror", decks.mirror_deck(vdd), expected)
    return {name: {str(t): figure_grid(figures, f"{name}_{t}", decks.CODES) for t in decks.TEMPERATURES}
            for name in names}


def sensor_vsg_at(sensor, celsius, channel, current):
    currents = np.asarray(sensor["current"][str(celsius)][channel - 1])
    vsg = np.asarray(sensor["vsg"][str(celsius)])
    order = np.argsort(currents)
    return float(np.interp(current, currents[order], vsg[order]))


def gate_switch_ohm(mux, tag):
    """Resistance of a closed gate switch from the drops at the two probe currents."""
    return (mux[f"gate_drop_up_{tag}"] - mux[f"gate_drop_down_{tag}"]) / (2 * decks.GATE_PROBE)


def operating_stage(folder, vdd, sensor, mirror, parallel):
    nominal = 4
    force = {t: mirror["force_current"][str(t)][nominal] for t in decks.TEMPERATURES}
    gate = {t: [decks.VREF - sensor_vsg_at(sensor, t, n, force[t]) for n in decks.CHANNELS]
            for t in decks.TEMPERATURES}
    currents = {t: [force[t]] * len(decks.CHANNELS) for t in decks.TEMPERATURES}
    bias = {t: mirror["ota_bias"][str(t)][nominal] for t in decks.TEMPERATURES}
    copy = {t: mirror["copy_current"][str(t)][nominal] for t in decks.TEMPERATURES}
    buffer_bias = {t: mirror["buffer_bias"][str(t)][nominal] for t in decks.TEMPERATURES}
    levels = range(len(decks.OTA_LEVELS))
    noise_levels = [decks.OTA_LEVELS.index(level) for level in decks.OTA_NOISE_LEVELS]
    kinds = ("sensor", "check")

    jobs = {
        "sensor_noise": (decks.sensor_noise_deck(gate, currents),
                         expected_names("sensor_noise", decks.TEMPERATURES, decks.CHANNELS)),
        "ota": (decks.ota_deck(vdd, bias, copy, force),
                [name for prefix in ("ota_level", "ota_error", "ota_gain")
                 for name in expected_names(prefix, kinds, decks.TEMPERATURES, levels)]
                + expected_names("ota_noise", kinds, decks.TEMPERATURES, noise_levels)),
        "buffer": (decks.buffer_deck(vdd, buffer_bias),
                   expected_names("buffer_offset", decks.TEMPERATURES, range(len(decks.BUFFER_LEVELS)))
                   + expected_names("buffer_noise", decks.TEMPERATURES, range(len(decks.BUFFER_NOISE_LEVELS)))),
        "mux": (decks.mux_deck(vdd),
                expected_names("leakage", decks.TEMPERATURES, decks.CHANNELS)
                + [name for sign in ("up", "down")
                   for name in expected_names(f"gate_drop_{sign}", decks.TEMPERATURES, decks.CHANNELS,
                                              range(len(decks.GATE_LEVELS)))]),
    }
    comparison = {"mux": expected_names("kit_switch_noise", decks.TEMPERATURES, decks.CHANNELS)}
    if parallel:
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {name: pool.submit(run_deck, folder, name, text, expected, comparison.get(name, ()))
                       for name, (text, expected) in jobs.items()}
            figures = {name: future.result() for name, future in futures.items()}
    else:
        figures = {name: run_deck(folder, name, text, expected, comparison.get(name, ()))
                   for name, (text, expected) in jobs.items()}

    temperatures = [str(t) for t in decks.TEMPERATURES]
    noise = figures["sensor_noise"]
    result = {
        "sensor_noise": {
            "current": {str(t): currents[t] for t in decks.TEMPERATURES},
            "density": {str(t): figure_grid(noise, f"sensor_noise_{t}", decks.CHANNELS) for t in decks.TEMPERATURES},
        },
    }

    ota = figures["ota"]
    result["ota"] = {"noise_levels": list(decks.OTA_NOISE_LEVELS)}
    for kind in kinds:
        result["ota"][kind] = {
            key: {t: figure_grid(ota, f"ota_{key}_{kind}_{t}", levels) for t in temperatures}
            for key in ("level", "error", "gain")}
        result["ota"][kind]["noise"] = {t: figure_grid(ota, f"ota_noise_{kind}_{t}", noise_levels)
                                        for t in temperatures}

    buffer = {"level": {}, "offset": {}, "noise_levels": list(decks.BUFFER_NOISE_LEVELS), "noise": {}}
    for t in temperatures:
        buffer["level"][t] = list(decks.BUFFER_LEVELS)
        buffer["offset"][t] = figure_grid(figures["buffer"], f"buffer_offset_{t}", range(len(decks.BUFFER_LEVELS)))
        buffer["noise"][t] = figure_grid(figures["buffer"], f"buffer_noise_{t}", range(len(decks.BUFFER_NOISE_LEVELS)))
    result["buffer"] = buffer

    mux = figures["mux"]
    for t in temperatures:
        for n in decks.CHANNELS:
            for index in range(len(decks.GATE_LEVELS)):
                tag = f"{t}_{n}_{index}"
                mux[f"gate_switch_ohm_{tag}"] = gate_switch_ohm(mux, tag)
    kit_noise = {}
    for t in temperatures:
        kit_noise[t] = []
        for n in decks.CHANNELS:
            value = mux.get(f"kit_switch_noise_{t}_{n}")
            kit_noise[t].append(value if value is not None and math.isfinite(value) else None)
    result["mux"] = {
        "leakage": {t: figure_grid(mux, f"leakage_{t}", decks.CHANNELS) for t in temperatures},
        "gate_levels": list(decks.GATE_LEVELS),
        "gate_switch_ohm": {t: figure_grid(mux, f"gate_switch_ohm_{t}", decks.CHANNELS,
                                           range(len(decks.GATE_LEVELS))) for t in temperatures},
        "kit_switch_noise": kit_noise,
    }
    return result


def characterise(folder, vdd, corner, netlist_label, parallel=True):
    """Run every block deck at the corner in folder and return the characterisation."""
    folder = Path(folder)
    if parallel:
        with ThreadPoolExecutor(max_workers=2) as pool:
            sensor_future = pool.submit(sensor_stage, folder)
            mirror_future = pool.submit(mirror_stage, folder, vdd)
            sensor, mirror = sensor_future.result(), mirror_future.result()
    else:
        sensor, mirror = sensor_stage(folder), mirror_stage(folder, vdd)
    data = {"schema": SCHEMA, "corner": corner, "vdd": vdd, "netlist": netlist_label,
            "temperatures": list(decks.TEMPERATURES), "vref": decks.VREF,
            "sensor": sensor, "mirror": mirror}
    data.update(operating_stage(folder, vdd, sensor, mirror, parallel))
    validate(data)
    return data


def require(condition, message):
    if not condition:
        raise CharacterisationError(message)


def finite_array(value, where, shape=None):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise CharacterisationError(f"{where} is not a table of numbers") from None
    require(array.size > 0 and np.all(np.isfinite(array)), f"{where} holds a missing or non-finite value")
    if shape is not None:
        require(array.shape == shape, f"{where} has shape {array.shape}, not {shape}")
    return array


def per_temperature(data, section, key, shape=None):
    block = data.get(section)
    require(isinstance(block, dict), f"no section '{section}'")
    table = block.get(key) if key else block
    require(isinstance(table, dict), f"no table '{section}.{key}'")
    for t in data["temperatures"]:
        require(str(t) in table, f"'{section}.{key}' has no entry at {t} C")
        finite_array(table[str(t)], f"{section}.{key} at {t} C", shape)


def positive(data, section, key, kind=None):
    """Refuse a noise table with a figure of zero or less, which would pass once squared."""
    table = data[section][kind][key] if kind else data[section][key]
    where = ".".join(part for part in (section, kind, key) if part)
    for t in data["temperatures"]:
        values = np.asarray(table[str(t)], dtype=float)
        require(np.all(values > 0), f"{where} at {t} C holds a noise figure of {values.min():g}; "
                                    f"every noise figure must be positive")


def validate(data):
    """Raise CharacterisationError unless data is a whole characterisation."""
    require(isinstance(data, dict), "the characterisation is not a JSON object")
    require(data.get("schema") == SCHEMA, f"schema is {data.get('schema')!r}, not {SCHEMA}")
    temperatures = data.get("temperatures")
    require(isinstance(temperatures, list) and len(temperatures) >= 2, "fewer than two temperatures")
    finite_array(temperatures, "temperatures")
    require(list(temperatures) == sorted(set(temperatures)), "temperatures are not in rising order")
    require(isinstance(data.get("vref"), (int, float)), "no VREF")
    channels, codes = len(decks.CHANNELS), len(decks.CODES)

    sensor = data.get("sensor")
    require(isinstance(sensor, dict), "no section 'sensor'")
    per_temperature(data, "sensor", "vsg")
    for t in temperatures:
        points = len(sensor["vsg"][str(t)])
        per_temperature(data, "sensor", "current", (channels, points))
    for key in ("force_current", "copy_current", "ota_bias", "buffer_bias", "current_noise"):
        per_temperature(data, "mirror", key, (codes,))
    per_temperature(data, "sensor_noise", "current", (channels,))
    per_temperature(data, "sensor_noise", "density", (channels,))
    for kind in ("sensor", "check"):
        require(isinstance(data.get("ota"), dict) and isinstance(data["ota"].get(kind), dict),
                f"no section 'ota.{kind}'")
        levels = len(data["ota"][kind].get("level", {}).get(str(temperatures[0]), []))
        require(levels >= 4, f"'ota.{kind}' has fewer than four output levels")
        for key in ("level", "error", "gain"):
            table = data["ota"][kind].get(key)
            require(isinstance(table, dict), f"no table 'ota.{kind}.{key}'")
            for t in temperatures:
                require(str(t) in table, f"'ota.{kind}.{key}' has no entry at {t} C")
                finite_array(table[str(t)], f"ota.{kind}.{key} at {t} C", (levels,))
        noise = data["ota"][kind].get("noise")
        require(isinstance(noise, dict), f"no table 'ota.{kind}.noise'")
        for t in temperatures:
            require(str(t) in noise, f"'ota.{kind}.noise' has no entry at {t} C")
            finite_array(noise[str(t)], f"ota.{kind}.noise at {t} C", (len(data["ota"]["noise_levels"]),))
    per_temperature(data, "buffer", "level")
    per_temperature(data, "buffer", "offset")
    per_temperature(data, "buffer", "noise", (len(data["buffer"].get("noise_levels", [])),))
    per_temperature(data, "mux", "leakage", (channels,))
    per_temperature(data, "mux", "gate_switch_ohm", (channels, len(data["mux"].get("gate_levels", []))))

    # every noise figure above zero
    positive(data, "mirror", "current_noise")
    positive(data, "sensor_noise", "density")
    for kind in ("sensor", "check"):
        positive(data, "ota", "noise", kind)
    positive(data, "buffer", "noise")


def load(path):
    """Read and check a characterisation file."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"no characterisation file {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CharacterisationError(f"{path} is not valid JSON ({error})") from None
    try:
        validate(data)
    except CharacterisationError as error:
        raise CharacterisationError(f"{path}: {error}") from None
    return data


def save(data, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


def kit_header(corner):
    """The kit's models at a corner the way scripts/run_bench.py adds them, with the corner's supplies."""
    sys.path.insert(0, str(decks.ROOT / "scripts"))
    from run_bench import CORNERS, model_header

    if corner not in CORNERS:
        raise SystemExit(f"model: unknown corner '{corner}' (one of {', '.join(CORNERS)})")
    rescap, vdd, _, vccd = CORNERS[corner]
    lines = [f"* {corner}", *model_header(corner, rescap, False, 1), f".param vdd={vdd} vccd={vccd}"]
    return "\n".join(lines) + "\n", vdd


SCHEMATIC_CELLS = ("tid_sensors", "kelvin_mux", "pad_pair", "mirror", "ota", "buffer")


def main():
    import argparse

    parser = argparse.ArgumentParser(description="Characterise the readout's blocks at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    folder = decks.ROOT / "build" / "model" / args.corner
    folder.mkdir(parents=True, exist_ok=True)

    # write the corner's models and the blocks' schematics
    header, vdd = kit_header(args.corner)
    (folder / "kit_header.spice").write_text(header)
    (folder / "schematics.spice").write_text(
        "".join(f".include {decks.ROOT / 'cells' / (cell + '.spice')}\n" for cell in SCHEMATIC_CELLS))
    write_inputs(folder, folder / "kit_header.spice", folder / "schematics.spice")

    progress(f"characterising the blocks at {args.corner} ({vdd:g} V; 0, 27 and 70 C) in {folder}")
    try:
        data = characterise(folder, vdd, args.corner, "schematic", parallel=True)
    except (SimulationError, CharacterisationError) as error:
        raise SystemExit(f"model: {error}") from None
    save(data, args.out)
    progress(f"wrote {args.out}")


if __name__ == "__main__":
    main()
