#!/usr/bin/env python3
"""alamon self-test against static inputs"""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUFFER_CELL = "sky130_fd_sc_hd__buf_2"
VVP = "alamon_selftest.vvp"
CHANNELS = (1, 2, 3, 4)
POINTS = ("first", "middle", "last")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# sequence at 10 MHz
WINDOW_US = 512 * 0.1
DWELL_US = 2048 * 0.1
WAKE_US = 1536 * 0.1
DONE_US = 840.95
TOLERANCE_US = 0.1
PD_MARGIN = 0.2
SEQUENCE = ["vccd_level", "pd_floor", "pd_falls", "pd_fall_us", "release_us", "valid_rises", "valid_falls",
            "done_rises", "done_us"] + [f"{edge}_ch{channel}" for edge in ("start", "end") for channel in CHANNELS]
SAMPLES = [f"selftest_vo_ch{channel}_{point}" for channel in CHANNELS for point in POINTS]

# co-simulation messages that void a run
# d_cosim warns once at startup, as Icarus reports the reset state of its outputs one step late. Only
# that one warning is let through, so a late or repeated one still fails the run.
COSIM_FAULTS = re.compile(r"Unable to open input file|mismatched XSPICE/co-simulator|Instance: asequencer|"
                          r"impossible delay", re.IGNORECASE)
STARTUP_WARNING = re.compile(rf"output scheduled with impossible delay \(({NUMBER})\) at ({NUMBER})/")
STARTUP_LATEST = 20e-9
STARTUP_DELAY = 10e-9


class BenchError(Exception):
    pass


def figures(log, names):
    """The named 'name = number' lines of a log, each present once and finite."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(rf"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if not re.fullmatch(NUMBER, text):
            raise BenchError(f"{name} is not a number: {text!r}")
        if name in found:
            raise BenchError(f"{name} was printed twice")
        found[name] = float(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return found


def cosim_faults(log):
    """Lines of a log that show the sequencer did not run as built."""
    faults = []
    startup_seen = False
    for line in log.splitlines():
        if not COSIM_FAULTS.search(line):
            continue
        startup = STARTUP_WARNING.search(line)
        if (startup and not startup_seen and abs(float(startup.group(1))) <= STARTUP_DELAY
                and float(startup.group(2)) <= STARTUP_LATEST):
            startup_seen = True
            continue
        faults.append(line.strip())
    return faults


def edge_count(value):
    """An edge count printed as a float, or None when it is not a whole number."""
    count = round(value)
    return count if abs(value - count) < 1e-6 else None


def sequence_faults(values):
    """Ways in which the sequence around the samples differs from the sequencer's."""
    faults = []

    # hold on PD from the ramp to the release
    if values["pd_floor"] < values["vccd_level"] - PD_MARGIN:
        faults.append(f"PD fell to {values['pd_floor']:.3f} V before the release, below VCCD "
                      f"{values['vccd_level']:.3f} V less {PD_MARGIN} V")

    # count the edges
    for name, expected in (("pd_falls", 1), ("valid_rises", 4), ("valid_falls", 3), ("done_rises", 1)):
        if edge_count(values[name]) != expected:
            faults.append(f"{name} is {values[name]:g}, not {expected}")

    # time the wake-up, the windows and done
    # The deck prints a PD fall time of -1 s when PD never fell, so the wake-up is timed only after one fall.
    spans = [("done", values["done_us"], DONE_US)]
    if edge_count(values["pd_falls"]) == 1:
        spans.append(("wake-up before window 1", values["start_ch1"] - values["pd_fall_us"], WAKE_US))
    for channel in CHANNELS:
        spans.append((f"window {channel}", values[f"end_ch{channel}"] - values[f"start_ch{channel}"], WINDOW_US))
    for channel in CHANNELS[1:]:
        spans.append((f"start of window {channel - 1} to {channel}",
                      values[f"start_ch{channel}"] - values[f"start_ch{channel - 1}"], DWELL_US))
    for name, found, expected in spans:
        if abs(found - expected) > TOLERANCE_US:
            faults.append(f"{name} is {found:.3f} us, not {expected:.2f} +- {TOLERANCE_US} us")
    return faults


def worst_error_mv(selftest, static):
    """Worst |VO(self-test) - VO(static)| in mV over every sample, with its channel and point."""
    errors = {(channel, point): 1000 * abs(vo - static[channel])
              for channel in CHANNELS for point, vo in selftest[channel].items()}
    worst = max(errors, key=errors.get)
    return errors[worst], worst[0], worst[1]


def kit_cell(name):
    """One subcircuit of the kit's sky130hd netlist."""
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise BenchError(f"no sky130hd netlist at {library}")
    match = re.search(rf"^\.subckt {name} .*?^\.ends\b.*?$", library.read_text(), re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"{name} is not in {library}")
    return match.group(0) + "\n"


def inline(path, drop):
    """A project file with its project includes inlined and the subcircuits in drop left out."""
    lines = []
    skipping = False
    for line in path.read_text().splitlines():
        if skipping:
            skipping = not re.match(r"(?i)\s*\.ends\b", line)
            continue
        subcircuit = re.match(r"(?i)\s*\.subckt\s+(\S+)", line)
        if subcircuit and subcircuit.group(1).lower() in drop:
            skipping = True
            continue
        include = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        target = include and (path.parent / include.group(1).strip("\"'")).resolve()
        if target and target.is_file() and ROOT in target.parents:
            lines += inline(target, drop)
        else:
            lines.append(line)
    return lines


def compose(deck, header, netlist):
    """The deck with its project files inlined, then the corner's models and the listed cells."""
    drop = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist.read_text())}
    lines = inline(deck, drop)
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise BenchError(f"{deck.name} has no .end")

    # the corner's .param lines come last, so they override the deck's defaults
    lines[ends[-1]:ends[-1]] = [f".include {header}", f".include {netlist}"]
    return "\n".join(lines) + "\n"


def ngspice(deck, folder):
    """Run a deck in the folder, and return its log, wall time and CPU time."""
    print(f"selftest: running {deck.name}", flush=True)
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - started
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}); see {deck.with_suffix('.log')}\n"
                         + "\n".join(errors[:5]))
    print(f"selftest: {deck.name} took {wall:.1f} s, {cpu:.1f} s of CPU", flush=True)
    return log, wall, cpu


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set; run the bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # build the sequencer
    vvp = folder / VVP
    vvp.unlink(missing_ok=True)
    print(f"selftest: building {vvp}", flush=True)
    sources = [ROOT / "rtl" / "alamon_selftest.sv", ROOT / "rtl" / "alamon_sequencer.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(s) for s in sources],
                           capture_output=True, text=True)
    if build.returncode != 0 or not vvp.is_file():
        raise BenchError(f"iverilog failed:\n{build.stdout}{build.stderr}")

    # write the decks
    (folder / f"{BUFFER_CELL}.spice").write_text(kit_cell(BUFFER_CELL))
    selftest_deck = folder / "selftest.sp"
    text = compose(ROOT / "benches" / "selftest.sp", header, netlist)
    model = f'sim_args=["{VVP}"]'
    if text.count(model) != 1:
        raise BenchError(f"selftest.sp must name the sequencer once as {model}")
    # ngspice runs in the run folder, which holds the compiled file. The name stays relative,
    # because ngspice lowercases the deck and would break a path with capitals in it.
    selftest_deck.write_text(text)
    static_deck = folder / "selftest_static.sp"
    static_deck.write_text(compose(ROOT / "benches" / "selftest_static.sp", header, netlist))

    # run the sequencer on the macro
    log, wall, cpu = ngspice(selftest_deck, folder)
    faults = cosim_faults(log)
    if faults:
        raise BenchError("the sequencer did not run as built:\n" + "\n".join(faults[:5]))
    sequenced = figures(log, SEQUENCE + SAMPLES)
    faults = sequence_faults(sequenced)
    if faults:
        raise BenchError("the sequence around the samples is wrong:\n" + "\n".join(faults))
    print(f"selftest: PD fell once at {sequenced['pd_fall_us']:.3f} us, four windows of {WINDOW_US:.1f} us, "
          f"done at {sequenced['done_us']:.3f} us", flush=True)

    # hold each channel from bench sources
    log, wall, cpu = ngspice(static_deck, folder)
    held = figures(log, [f"static_vo_ch{channel}" for channel in CHANNELS])

    # compare every sample with its static VO
    selftest = {channel: {point: sequenced[f"selftest_vo_ch{channel}_{point}"] for point in POINTS}
                for channel in CHANNELS}
    static = {channel: held[f"static_vo_ch{channel}"] for channel in CHANNELS}
    error, channel, point = worst_error_mv(selftest, static)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    for number in CHANNELS:
        samples = ", ".join(f"{point} {selftest[number][point]:.7f}" for point in POINTS)
        print(f"selftest: channel {number} sampled at {samples} V, static {static[number]:.7f} V", flush=True)
    print(f"selftest: worst at the {point} sample of channel {channel}", flush=True)
    for number in CHANNELS:
        worst = max(POINTS, key=lambda name: abs(selftest[number][name] - static[number]))
        print(f"vo_ch{number} = {selftest[number][worst]:.7f}")
        print(f"static_vo_ch{number} = {static[number]:.7f}")
    print(f"pd_fall_us = {sequenced['pd_fall_us']:.3f}")
    print(f"done_us = {sequenced['done_us']:.3f}")
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    print(f"error_mv = {error:.4f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"selftest: {error}", file=sys.stderr)
        sys.exit(1)
