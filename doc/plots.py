#!/usr/bin/env python3
"""Start-up and loop-step plots of the README, from a sign-off run's waveforms."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from measure import waveform  # noqa: E402
from post_startup import COLUMNS  # noqa: E402
PERIOD = 1.05e-9


def envelope_plot(path, title, out, marker=None):
    time, data = waveform.read_wrdata(path, COLUMNS)
    starts, envelope = waveform.block_envelope(time, data["coil_g"], PERIOD, time[0], time[-1])
    _, current, _ = waveform.blocks(time, -data["supply"], PERIOD, time[0], time[-1])
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(starts * 1e9, envelope * 1e3, color="C0")
    top.axhspan(70, 130, color="C2", alpha=0.12, linewidth=0)
    top.set_ylabel("gate amplitude (mV)")
    top.set_title(title, fontsize=9)
    bottom.plot(starts * 1e9, current * 1e6, color="C1")
    bottom.set_ylabel("supply current (uA)")
    bottom.set_xlabel("time (ns)")
    if marker is not None:
        for axis in (top, bottom):
            axis.axvline(marker, color="k", linewidth=0.5, linestyle="--")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    print(f"plots: wrote {out}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/bucosc/spec", help="the spec folder of a sign-off run")
    parser.add_argument("--label", default="signoff run signoff/bucosc.toml, extracted core")
    args = parser.parse_args()
    folder = Path(args.run)
    try:
        envelope_plot(folder / "startup/tt/oscillator.dat", f"Start-up from en at 20 ns, tt ({args.label})",
                      "doc/startup_tt.png", marker=20)
        envelope_plot(folder / "loopstep/tt/oscillator.dat", f"Tank loss stepped at 250 ns, tt ({args.label})",
                      "doc/loopstep_tt.png", marker=250)
    except waveform.MeasureError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
