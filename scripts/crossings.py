#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of supply, temperature and passives."""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from run_bench import ROOT, run  # noqa: E402

# process, vdd, temp, resistor and capacitor corner (opposite to the transistors for ss and ff)
CROSSINGS = [
    ("ss", 3.0, 70.0, "low"),
    ("ss", 3.6, 0.0, "low"),
    ("ff", 3.0, 70.0, "high"),
    ("ff", 3.6, 0.0, "high"),
    ("sf", 3.0, 70.0, "nom"),
    ("sf", 3.6, 0.0, "nom"),
    ("fs", 3.0, 70.0, "nom"),
    ("fs", 3.6, 0.0, "nom"),
]
VCCD = {3.0: 1.6, 3.6: 1.95}
BENCHES = ["mismatch", "testmode", "wakeup_cross", "supply", "modes", "sequencing", "hbm", "stability"]


def one_run(bench, crossing):
    process, vdd, temp, rescap = crossing
    name = f"{bench} at {process} {vdd:g} V {temp:g} C, passives {rescap}"
    try:
        figures = run(ROOT / "benches" / f"{bench}.sp", process, vdd, temp, VCCD[vdd], rescap=rescap)
    except SystemExit as failure:
        print(f"{name}: FAILED ({str(failure).splitlines()[0]})", flush=True)
        return bench, crossing, None
    print(f"{name}: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()), flush=True)
    return bench, crossing, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", default=BENCHES)
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args()
    jobs = [(bench, crossing) for bench in args.benches for crossing in CROSSINGS]
    print(f"running {len(jobs)} bench runs on {args.workers} workers", flush=True)
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(lambda job: one_run(*job), jobs))

    # keep every figure of every run, failures as empty rows
    out = ROOT / "build" / "crossings" / "results.csv"
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "process", "vdd", "temp", "passives", "figure", "value"])
        for bench, (process, vdd, temp, rescap), figures in results:
            for key, value in (figures or {"failed": float("nan")}).items():
                writer.writerow([bench, process, vdd, temp, rescap, key, value])
    failed = sum(figures is None for _, _, figures in results)
    print(f"wrote {out}; {len(results) - failed} runs finished, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
