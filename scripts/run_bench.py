#!/usr/bin/env python3
"""Run an alamon bench deck at one corner in plain ngspice."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# process: (res and cap corner, vdd, temp, vccd), as the locked corners pair them
CORNERS = {
    "tt": ("nom", 3.3, 27.0, 1.8),
    "ss": ("high", 3.0, 0.0, 1.6),
    "ff": ("low", 3.6, 70.0, 1.95),
    "sf": ("nom", 3.3, 27.0, 1.8),
    "fs": ("nom", 3.3, 27.0, 1.8),
}
RESCAP_FILE = {"nom": "typical", "high": "high", "low": "low"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def model_header(process, rescap, mismatch, seed):
    if not KIT.is_dir():
        raise SystemExit(f"run_bench: no SKY130 kit at {KIT}")
    rc = RESCAP_FILE[rescap]
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{rescap}.spice",
        f".include {KIT}/continuous/parameters_cap_{rescap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{part}.spice")
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/res_{rc}__cap_{rc}.spice",
        f".include {KIT}/rescap/res_{rc}__cap_{rc}__lin.spice",
        f".option seed={seed}",
    ]
    return lines


def corner_deck(deck, process, vdd, temp, vccd, mismatch, seed):
    rescap = CORNERS[process][0]
    out = []
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".lib "):
            out += model_header(process, rescap, mismatch, seed)
            continue
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {(deck.parent / match.group(1)).resolve()}"
        out.append(line)

    # the corner's values override the deck's own defaults
    end = max(i for i, line in enumerate(out) if line.strip().lower() == ".end")
    out[end:end] = [f".temp {temp}", f".param vdd={vdd} vccd={vccd}"]
    return "\n".join(out) + "\n"


def run(deck, process="tt", vdd=None, temp=None, vccd=None, mismatch=False, seed=1, folder=None):
    if process not in CORNERS:
        raise SystemExit(f"run_bench: unknown corner '{process}' (one of {', '.join(CORNERS)})")
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise SystemExit(f"run_bench: no deck {deck}")
    _, vdd_default, temp_default, vccd_default = CORNERS[process]
    vdd = vdd_default if vdd is None else vdd
    temp = temp_default if temp is None else temp
    vccd = vccd_default if vccd is None else vccd
    folder = Path(folder or ROOT / "build" / "run" / f"{deck.stem}_{process}_{vdd:g}V_{temp:g}C_s{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(corner_deck(deck, process, vdd, temp, vccd, mismatch, seed))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise SystemExit(f"run_bench: ngspice failed on {deck.name} at {process}; see {folder / 'run.log'}\n"
                         + "\n".join(errors[:5]))
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise SystemExit(f"run_bench: {deck.name} printed no figure; see {folder / 'run.log'}")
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
    args = parser.parse_args()
    print(f"running {args.deck} at {args.corner}", flush=True)
    figures = run(args.deck, args.corner, args.vdd, args.temp, args.vccd, args.mismatch, args.seed)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
