#!/usr/bin/env python3
"""Frequency pushing from 1.08 to 1.32 V."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pnoise  # noqa: E402
from cpu_time import children_seconds  # noqa: E402

SUPPLIES = (1.08, 1.32)


def shift_pct(low, high):
    # Magnitude of the frequency shift, as a share of the mean frequency
    if not (low > 0 and high > 0):
        raise ValueError(f"frequencies must be positive, not {low} and {high}")
    return abs(high - low) / ((high + low) / 2) * 100


def main():
    env = pnoise.environment()

    # Run each supply in its own ngspice
    runs = [dict(env, SIGNOFF_VDD=str(vdd)) for vdd in SUPPLIES]
    names = [f"supply_{vdd:.2f}".replace(".", "v") for vdd in SUPPLIES]
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        low, high = pool.map(lambda pair: pnoise.transient(*pair)["f"], zip(runs, names))

    print(f"f_low_ghz = {low / 1e9:.6g}")
    print(f"f_high_ghz = {high / 1e9:.6g}")
    print(f"shift_pct = {shift_pct(low, high):.6g}")
    print(f"cpu_s = {children_seconds():.1f}")


if __name__ == "__main__":
    main()
