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
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# co-simulation messages that void a run
# The one startup warning of d_cosim, at the first nanosecond, is harmless: Icarus reports the
# reset state of the outputs one step late.
COSIM_FAULTS = re.compile(r"Unable to open input file|mismatched XSPICE/co-simulator|Instance: asequencer",
                          re.IGNORECASE)
STARTUP_WARNING = re.compile(rf"output scheduled with impossible delay \(({NUMBER})\) at ({NUMBER})/")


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
    for line in log.splitlines():
        if not COSIM_FAULTS.search(line):
            continue
        startup = STARTUP_WARNING.search(line)
        if startup and float(startup.group(2)) < 1e-6:
            continue
        faults.append(line.strip())
    return faults


def worst_error_mv(selftest, static):
    """Worst |VO(self-test) - VO(static)| in mV, and its channel."""
    errors = {channel: 1000 * abs(selftest[channel] - static[channel]) for channel in CHANNELS}
    channel = max(errors, key=errors.get)
    return errors[channel], channel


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
    selftest_deck.write_text(text.replace(model, f'sim_args=["{vvp}"]'))
    static_deck = folder / "selftest_static.sp"
    static_deck.write_text(compose(ROOT / "benches" / "selftest_static.sp", header, netlist))

    # run the sequencer on the macro
    log, wall, cpu = ngspice(selftest_deck, folder)
    faults = cosim_faults(log)
    if faults:
        raise BenchError("the sequencer did not run as built:\n" + "\n".join(faults[:5]))
    names = ["done_us"] + [f"selftest_vo_ch{channel}" for channel in CHANNELS]
    sequenced = figures(log, names)

    # hold each channel from bench sources
    log, wall, cpu = ngspice(static_deck, folder)
    held = figures(log, [f"static_vo_ch{channel}" for channel in CHANNELS])

    # compare them
    selftest = {channel: sequenced[f"selftest_vo_ch{channel}"] for channel in CHANNELS}
    static = {channel: held[f"static_vo_ch{channel}"] for channel in CHANNELS}
    error, channel = worst_error_mv(selftest, static)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"selftest: worst on channel {channel}", flush=True)
    for number in CHANNELS:
        print(f"vo_ch{number} = {selftest[number]:.7f}")
        print(f"static_vo_ch{number} = {static[number]:.7f}")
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
