#!/usr/bin/env python3
"""Run an alamon bench deck at one corner in plain ngspice."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# process: (res and cap corner, vdd, temp, vccd), as the locked corners pair them
CORNERS = {
    "tt": ("nom", 3.3, 27.0, 1.8),
    "ss": ("high", 3.0, 0.0, 1.6),
    "ff": ("low", 3.6, 70.0, 1.95),
    "sf": ("nom", 3.3, 27.0, 1.8),
    "fs": ("nom", 3.3, 27.0, 1.8),
}
RESCAP_FILE = {"nom": "typical", "high": "high", "low": "low"}

# the specification's ranges of supply and temperature, and VCCD's
RANGES = {"vdd": (3.0, 3.6, "V"), "temp": (0.0, 70.0, "C"), "vccd": (1.6, 1.95, "V")}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def commit_label(checkout):
    """The checkout's commit, marked when tracked files differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=checkout, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=checkout,
                           capture_output=True, text=True).stdout.strip()
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def kit_models():
    """The kit's combined model folder, under $PDK_ROOT."""
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("run_bench: PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        raise SystemExit(f"run_bench: no SKY130 kit at {kit}")
    return kit


def model_header(process, rescap, mismatch, seed):
    kit = kit_models()
    rc = RESCAP_FILE[rescap]
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{rescap}.spice",
        f".include {kit}/continuous/parameters_cap_{rescap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {kit}/continuous/models_{part}.spice")
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/res_{rc}__cap_{rc}.spice",
        f".include {kit}/rescap/res_{rc}__cap_{rc}__lin.spice",
        f".option seed={seed}",
    ]
    return lines


def corner_deck(deck, process, vdd, temp, vccd, mismatch, seed, rescap=None):
    rescap = rescap or CORNERS[process][0]
    lines = deck.read_text().splitlines()
    if any(line.lower().startswith(".lib ") for line in lines):
        raise SystemExit(f"run_bench: {deck.name} names its own models; the runner supplies them")

    # the models follow the title line
    out = lines[:1] + model_header(process, rescap, mismatch, seed)
    for line in lines[1:]:
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {(deck.parent / match.group(1)).resolve()}"
        out.append(line)

    # the corner's values override the deck's own defaults
    end = max(i for i, line in enumerate(out) if line.strip().lower() == ".end")
    out[end:end] = [f".temp {temp}", f".param vdd={vdd} vccd={vccd}"]
    return "\n".join(out) + "\n"


def check_ranges(vdd, temp, vccd):
    """Refuse a supply or temperature outside the specification's ranges."""
    for name, value in (("vdd", vdd), ("temp", temp), ("vccd", vccd)):
        low, high, unit = RANGES[name]
        if not low <= value <= high:
            raise SystemExit(f"run_bench: {name.upper()} = {value:g} {unit} lies outside the specification's "
                             f"range of {low:g} to {high:g} {unit}")


def run(deck, process="tt", vdd=None, temp=None, vccd=None, mismatch=False, seed=1, folder=None,
        rescap=None, echo=False):
    if process not in CORNERS:
        raise SystemExit(f"run_bench: unknown corner '{process}' (one of {', '.join(CORNERS)})")
    if rescap is not None and rescap not in RESCAP_FILE:
        raise SystemExit(f"run_bench: unknown resistor and capacitor corner '{rescap}' (one of {', '.join(RESCAP_FILE)})")
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise SystemExit(f"run_bench: no deck {deck}")
    _, vdd_default, temp_default, vccd_default = CORNERS[process]
    vdd = vdd_default if vdd is None else vdd
    temp = temp_default if temp is None else temp
    vccd = vccd_default if vccd is None else vccd
    check_ranges(vdd, temp, vccd)
    rescap_name = "" if rescap is None else f"_r{rescap}"
    folder = Path(folder or ROOT / "build" / "run" / f"{deck.stem}_{process}{rescap_name}_{vdd:g}V_{temp:g}C_s{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(corner_deck(deck, process, vdd, temp, vccd, mismatch, seed, rescap))

    # Pass on the deck's progress lines as ngspice prints them. A deck prints them while the
    # transient is still running only where it stops and resumes the transient itself.
    output = []
    figures = {}
    with subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process_handle:
        for line in process_handle.stdout:
            output.append(line)
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
            elif echo and line.startswith("progress: "):
                print(line[len("progress: "):].rstrip(), flush=True)
    (folder / "run.log").write_text("".join(output))

    # figures only from a finished simulation
    errors = [line.strip() for line in output if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)
              or re.search(r"simulation\(s\) aborted|timestep too small", line, re.IGNORECASE)]
    if process_handle.returncode != 0 or errors:
        raise SystemExit(f"run_bench: ngspice failed on {deck.name} at {process}; see {folder / 'run.log'}\n"
                         + "\n".join(errors[:5]))
    if not figures:
        raise SystemExit(f"run_bench: {deck.name} printed no figure; see {folder / 'run.log'}")
    if echo:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}", flush=True)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vccd", type=float)
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--rescap", help="resistor and capacitor corner (nom, high, low), default the corner's own")
    args = parser.parse_args()
    print(f"running {args.deck} at {args.corner}", flush=True)
    run(args.deck, args.corner, args.vdd, args.temp, args.vccd, args.mismatch, args.seed,
        rescap=args.rescap, echo=True)


if __name__ == "__main__":
    sys.exit(main())
