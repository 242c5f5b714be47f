#!/usr/bin/env python3
"""Fixed-seed channel spread of alamon."""

import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from run_bench import ROOT, run  # noqa: E402

SAMPLES = 30
DECK = ROOT / "benches" / "mismatch.sp"


def sample(seed):
    figures = run(DECK, "tt", mismatch=True, seed=seed)
    if "spread_mv" not in figures:
        raise SystemExit(f"mismatch: seed {seed} printed no spread_mv")
    print(f"seed {seed:2d}: VO(sensor 2) - VO(sensor 1) = {figures['spread_mv']:+.3f} mV", flush=True)
    return figures["spread_mv"]


def main():
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 4
    print(f"running {SAMPLES} mismatch samples of {DECK.name} at tt on {workers} workers", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        spreads = list(pool.map(sample, range(1, SAMPLES + 1)))
    print(f"mean = {statistics.mean(spreads):+.3f} mV")
    print(f"spread_mv sigma = {statistics.stdev(spreads):.3f} mV over {SAMPLES} samples")


if __name__ == "__main__":
    main()
