#!/usr/bin/env python3
"""Frequency shift between the low and high supply runs."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import waveform  # noqa: E402

WINDOW = 100e-9


def frequency(path):
    time, data = waveform.read_wrdata(path, ["coil_g", "coil_d", "clk", "divq", "supply", "vctl"])
    return waveform.frequency(time, data["coil_g"], time[-1] - WINDOW, time[-1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"post: reading the supply runs in {folder}", flush=True)
    try:
        low, high = frequency(folder / "low.dat"), frequency(folder / "high.dat")
    except waveform.MeasureError as error:
        print(f"Error: pushing figures: {error}", flush=True)
        sys.exit(1)
    print(f"f_low_ghz = {low / 1e9:.6g}")
    print(f"f_high_ghz = {high / 1e9:.6g}")
    print(f"shift_pct = {abs(high - low) / ((high + low) / 2) * 100:.6g}")


if __name__ == "__main__":
    main()
