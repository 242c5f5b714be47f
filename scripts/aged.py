#!/usr/bin/env python3
"""alamon sense error with the readout's pFETs aged"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from selftest import inline  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "aged.sp"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
DOSES = (118.9, 356.7)
SENSORS = (1, 2, 3)
TOLERANCE_V = 0.005
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# each sensor is read in the last 10 us of its slot
WINDOWS_US = {1: (140, 149), 2: (240, 249), 3: (340, 349)}
STOP_US = 350

# devices whose threshold is printed fresh and aged
PROBES = {
    "OTA fold source": "xdut.xota.xsource_right1",
    "mirror unit": "xdut.xmirror.xforce_m1",
    "buffer tail": "xdut.xbuffer.xtail1",
}
SENSOR_GATE = "xsensors.transistor_gate3"


class BenchError(Exception):
    pass


def law_shift(dose):
    """Threshold shift of an unbiased g5v0d10v5 pFET at a dose in krad, negative as |Vt| grows."""
    return -0.5 * (1 - math.exp(-dose / 118.9))


def statements(text):
    """Lower-case statements of a netlist, continuation lines joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = re.split(r"\s\$\s|;", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return [line.lower() for line in joined]


def instance(line):
    """Name, nets and subcircuit of an X line."""
    tokens = [token for token in line.split() if "=" not in token]
    if len(tokens) < 3:
        raise BenchError(f"cannot read the instance '{line}'")
    return tokens[0], tokens[1:-1], tokens[-1]


def parse(text):
    """Subcircuits (ports and X instances) and the top-level X instances of a netlist."""
    subcircuits = {}
    top = []
    current = None
    for line in statements(text):
        if line.startswith(".subckt"):
            tokens = [token for token in line.split() if "=" not in token]
            current = tokens[1]
            subcircuits[current] = (tokens[2:], [])
        elif line.startswith(".ends"):
            current = None
        elif line.startswith("x"):
            (subcircuits[current][1] if current else top).append(instance(line))
    return subcircuits, top


def devices(subcircuits, top, kind=PFET):
    """Every instance of the kit subcircuit `kind` under the top level, as (path, nets)."""
    found = []

    def walk(instances, path, nets_of):
        for name, nets, cell in instances:
            here = path + [name]
            mapped = [nets_of(net) for net in nets]
            if cell == kind:
                found.append((".".join(here), mapped))
            elif cell in subcircuits:
                ports, children = subcircuits[cell]
                if len(ports) != len(mapped):
                    raise BenchError(f"{'.'.join(here)} has {len(mapped)} nets for {len(ports)} ports of {cell}")
                table = dict(zip(ports, mapped))
                prefix = ".".join(here)
                walk(children, here, lambda net, table=table, prefix=prefix:
                     table.get(net, net if net in ("0", "gnd") else f"{prefix}.{net}"))

    walk(top, [], lambda net: net)
    return found


def device_name(path):
    return f"@m.{path}.m{PFET}"


def readout_pfets(found):
    """The readout's own pFETs: every pFET under xdut, none of the sensors."""
    paths = [path for path, _ in found if path.startswith("xdut.")]
    if not paths:
        raise BenchError("no pFET found under xdut")
    return paths


def sensor_probe(found):
    """A sensor 3 instance: its gate on the transistor side of the dose source, its drain at VSS."""
    for path, (drain, gate, _source, _bulk) in found:
        if path.startswith("xsensors.") and gate == SENSOR_GATE and drain == "0":
            return path
    raise BenchError(f"no sensor pFET with its gate on {SENSOR_GATE}")


def control(readout, probes):
    """The .control section: a fresh run, then one run at each dose with every readout pFET shifted."""
    lines = [".control", "set num_threads=1", "", "* read the kit's own shift of each readout pFET"]
    for index, path in enumerate(readout):
        lines.append(f"let base{index} = {device_name(path)}[delvto]")
    lines += ["", "* sense error of each sensor and the probes' thresholds, once fresh and once at each dose"]
    for label, dose in [("0", 0.0)] + [(f"{dose}", dose) for dose in DOSES]:
        shift = law_shift(dose)
        lines.append(f"echo \"aged: dose {label}\"")
        if dose > 0:
            lines.append(f"let shift = {shift!r}")
            lines.append("let miss = 0")
            for index, path in enumerate(readout):
                lines.append(f"let aged = base{index} + shift")
                lines.append(f"alter {device_name(path)}[delvto] = $&aged")
                lines.append(f"let miss = max(miss, abs({device_name(path)}[delvto] - aged))")
            lines.append(f"echo \"aged: delvto_miss {label} $&miss\"")
        for number in SENSORS:
            lines.append(f"alter @v.xsensors.vdose{number}[dc] = {-shift!r}")
        lines.append(f"tran 0.2u {STOP_US}u 0 2u uic")
        for number in SENSORS:
            start, stop = WINDOWS_US[number]
            lines.append(f"let error{number} = v(vref) - v(vo) - (v(s{number}) - v(g{number}))")
            lines.append(f"meas tran error_now avg error{number} from={start}u to={stop}u")
            lines.append(f"echo \"aged: error {label} {number} $&error_now\"")
            lines.append("let error_now = 1")
            lines.append(f"let source_now = v(xsensors.transistor_gate{number}) - v(g{number})")
            lines.append(f"meas tran source_avg avg source_now from={start}u to={stop}u")
            lines.append(f"echo \"aged: dose_source {label} {number} $&source_avg\"")
            lines.append("let source_avg = 1")
        for probe, path in probes.items():
            lines.append(f"let vth_now = {device_name(path)}[vth]")
            lines.append(f"echo \"aged: vth {label} {probe.replace(' ', '_')} $&vth_now\"")
        lines.append("")
    lines += [".endc"]
    return "\n".join(lines)


def compose(header, netlist):
    """The bench deck with its project files inlined, the listed cells, the corner and the runs."""
    listed = Path(netlist).read_text()
    drop = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", listed)}
    lines = inline(DECK, drop)
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise BenchError(f"{DECK.name} has no .end")
    body = "\n".join(lines[:ends[-1]])

    # find the pFETs through the whole hierarchy
    subcircuits, top = parse(body + "\n" + listed)
    found = devices(subcircuits, top)
    readout = readout_pfets(found)
    probes = dict(PROBES)
    known = {path for path, _ in found}
    for label, path in probes.items():
        if path not in known:
            raise BenchError(f"the {label} probe {path} is not a pFET of this netlist")
    probes["sensor"] = sensor_probe(found)

    # the corner's .param lines come last, so they override the deck's defaults
    text = "\n".join([body, control(readout, probes), f".include {header}", f".include {netlist}", ".end"]) + "\n"
    return text, readout, probes


def results(log):
    """Sense errors, dose sources, thresholds and delvto misses printed by the runs."""
    found = {"error": {}, "dose_source": {}, "vth": {}, "delvto_miss": {}}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*aged: (error|dose_source|vth|delvto_miss) (.+)", line)
        if not match:
            continue
        kind, rest = match.groups()
        fields = rest.split()
        if not fields or not re.fullmatch(NUMBER, fields[-1]):
            raise BenchError(f"garbled line: {line.strip()}")
        key = tuple(fields[:-1])
        if key in found[kind]:
            raise BenchError(f"{kind} {' '.join(key)} was printed twice")
        found[kind][key] = float(fields[-1])
    return found


def faults(found, probes):
    """Every way in which the runs did not read or did not age as intended."""
    problems = []
    labels = ["0"] + [f"{dose}" for dose in DOSES]
    for label in labels:
        dose = float(label)
        for number in SENSORS:
            for kind in ("error", "dose_source"):
                value = found[kind].get((label, str(number)))
                if value is None or not math.isfinite(value):
                    problems.append(f"no {kind} for sensor {number} at {label} krad")
            source = found["dose_source"].get((label, str(number)))
            if source is not None and abs(source + law_shift(dose)) > TOLERANCE_V:
                problems.append(f"sensor {number} dose source {source:.4f} V at {label} krad, "
                                f"not {-law_shift(dose):.4f} V")
        if dose > 0:
            miss = found["delvto_miss"].get((label,))
            if miss is None or miss > 1e-5:
                problems.append(f"delvto of a readout pFET missed its value by {miss} V at {label} krad")
        for probe in probes:
            tag = probe.replace(" ", "_")
            fresh, aged = found["vth"].get(("0", tag)), found["vth"].get((label, tag))
            if fresh is None or aged is None:
                problems.append(f"no threshold of the {probe} at {label} krad")
                continue
            # the kit prints |Vt| of a pFET; the sensors carry their shift in the dose source alone
            expected = 0.0 if probe == "sensor" else -law_shift(dose)
            if abs(aged - fresh - expected) > TOLERANCE_V:
                problems.append(f"{probe} threshold moved {1000 * (aged - fresh):.1f} mV at {label} krad, "
                                f"not {1000 * expected:.1f} mV")
    return problems


def worst_error_mv(found):
    """Worst |(VREF - VO) - VSG| in mV over the sensors at the aged doses, with its dose and sensor."""
    errors = {(label, number): 1000 * abs(value) for (label, number), value in found["error"].items()
              if label != "0"}
    if not errors:
        raise BenchError("no aged reading")
    worst = max(errors, key=errors.get)
    return errors[worst], worst


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set; run the bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    # write the deck
    text, readout, probes = compose(header, netlist)
    deck = folder / "aged_run.sp"
    deck.write_text(text)
    print(f"aged: {len(readout)} readout pFETs shifted by {1000 * law_shift(DOSES[0]):.1f} and "
          f"{1000 * law_shift(DOSES[1]):.1f} mV; probes " + ", ".join(f"{k} {v}" for k, v in probes.items()),
          flush=True)

    # run it
    started = time.monotonic()
    print(f"aged: running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed (exit {result.returncode}); see {deck.with_suffix('.log')}\n"
                         + "\n".join(errors[:5]))
    print(f"aged: ngspice took {time.monotonic() - started:.1f} s", flush=True)

    # check the runs, then report
    found = results(log)
    for (label, number), value in sorted(found["error"].items()):
        print(f"aged: {label} krad, sensor {number}: (VREF - VO) - VSG {1000 * value:+.4f} mV", flush=True)
    for (label, probe), value in sorted(found["vth"].items()):
        print(f"aged: {label} krad, {probe.replace('_', ' ')} threshold {value:.4f} V", flush=True)
    problems = faults(found, probes)
    if problems:
        raise BenchError("the aged runs are not as intended:\n" + "\n".join(problems))
    error, (label, number) = worst_error_mv(found)
    print(f"aged: worst at sensor {number}, {label} krad", flush=True)
    print(f"error_mv = {error:.5f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"aged: {error}", file=sys.stderr)
        sys.exit(1)
