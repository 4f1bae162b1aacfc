#!/usr/bin/env python3
"""Plots of the README and the datasheet, from a sign-off run's waveforms and figures."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from measure import waveform  # noqa: E402
from post_startup import COLUMNS, EVENTS  # noqa: E402

PERIOD = 1.05e-9
CORNERS = ("tt", "slow_cold", "fast_hot")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
NOISE_TERMS = (("pn_leeson_dbc", "Leeson, coil and devices"), ("pn_bias_dbc", "loop input noise"),
               ("pn_am_dbc", "amplitude noise"), ("pn_1m_dbc", "total"))


def printed_figures(path):
    # Read the "name = number" lines that a bench printed
    path = Path(path)
    if not path.is_file():
        raise waveform.MeasureError(f"{path} is missing")
    out = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                out[match.group(1)] = float(match.group(2))
            except ValueError:
                raise waveform.MeasureError(f"{path}: cannot read {line.strip()!r}") from None
    if not out:
        raise waveform.MeasureError(f"{path} holds no figures")
    return out


def needed(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise waveform.MeasureError(f"{where} lacks {', '.join(missing)}")
    return [figures[name] for name in names]


def corner_values(path, row):
    # Values of one row of values.csv by corner and by mismatch sample
    path = Path(path)
    if not path.is_file():
        raise waveform.MeasureError(f"{path} is missing")
    with path.open(newline="") as handle:
        found = [(line["where"], float(line["value"])) for line in csv.DictReader(handle) if line["row"] == row]
    if not found:
        raise waveform.MeasureError(f"{path} has no row {row}")
    return found


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    print(f"plots: wrote {out}", flush=True)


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
    save(figure, out)


def corners_plot(folder, label, out):
    # Start-up envelope at each corner, with the time that ready rises
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for index, corner in enumerate(CORNERS):
        time, data = waveform.read_wrdata(folder / "startup" / corner / "oscillator.dat", COLUMNS)
        starts, envelope = waveform.block_envelope(time, data["coil_g"], PERIOD, time[0], time[-1])
        axis.plot(starts * 1e9, envelope * 1e3, color=f"C{index}", label=corner)
        # ready comes from the ready bench, the same start-up with osc_ctrl's RTL
        figures = printed_figures(folder / "ready" / corner / "post.log")
        if "ready_ns" in figures:
            ready = EVENTS["startup"]["release"] * 1e9 + figures["ready_ns"]
            axis.axvline(ready, color=f"C{index}", linewidth=0.8, linestyle=":")
    axis.axhspan(70, 130, color="C2", alpha=0.10, linewidth=0)
    axis.axvline(20, color="k", linewidth=0.5, linestyle="--")
    axis.set_xlabel("time (ns); en rises at 20 ns, dotted lines: ready rises")
    axis.set_ylabel("gate amplitude (mV)")
    axis.set_title(f"Start-up at each corner ({label})", fontsize=9)
    axis.legend(fontsize=8, loc="lower right")
    save(figure, out)


def coil_q_plot(folder, label, out):
    # Steady gate amplitude against coil Q, model beside transistors
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for index, corner in enumerate(CORNERS):
        transistor = [needed(printed_figures(folder / bench / corner / "post.log"), ["amp_mv"], f"{bench} at {corner}")[0]
                      for bench in ("startup_q6", "startup", "startup_q15")]
        model = needed(printed_figures(folder / "model" / corner / "command.log"),
                       ["amp_q6_mv", "amp_q10_mv", "amp_q15_mv"], f"model at {corner}")
        axis.plot([6, 10, 15], transistor, "o-", color=f"C{index}", label=f"{corner}, transistors")
        axis.plot([6, 10, 15], model, "s--", color=f"C{index}", markerfacecolor="none", label=f"{corner}, model")
    axis.axhspan(70, 130, color="C2", alpha=0.10, linewidth=0)
    axis.set_xlabel("coil Q")
    axis.set_ylabel("steady gate amplitude (mV)")
    axis.set_title(f"Amplitude against coil Q ({label})", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    save(figure, out)


def noise_plot(folder, label, out):
    # Phase-noise estimate at 1 MHz and its terms at each corner
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    width = 0.2
    for index, corner in enumerate(CORNERS):
        values = needed(printed_figures(folder / "pnoise" / corner / "command.log"),
                        [name for name, _ in NOISE_TERMS], f"pnoise at {corner}")
        for term, value in enumerate(values):
            axis.bar(index + (term - 1.5) * width, value + 140, width, bottom=-140, color=f"C{term}",
                     label=NOISE_TERMS[term][1] if index == 0 else None)
    axis.axhline(-105, color="k", linewidth=0.8, linestyle="--")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylim(-140, -92)
    axis.set_ylabel("L(1 MHz) estimate (dBc/Hz)")
    axis.set_title(f"Phase-noise estimate from .noise and its terms ({label})", fontsize=9)
    axis.legend(fontsize=7, loc="upper left", ncol=4)
    save(figure, out)


def duty_plot(values, label, out):
    # Duty of clk under mismatch at tt and at each corner
    samples = [value for where, value in corner_values(values, "duty") if " sample " in where]
    corners = dict(corner_values(values, "duty_corners"))
    figure, axis = plt.subplots(figsize=(6.4, 2.6), dpi=100)
    axis.plot(samples, [1] * len(samples), "o", color="C0", label=f"{len(samples)} mismatch samples at tt")
    for index, corner in enumerate(CORNERS):
        if corner in corners:
            axis.plot([corners[corner]], [0.25 * (index - 1)], "D", color=f"C{index + 1}", label=corner)
    axis.axvspan(45, 55, color="C2", alpha=0.10, linewidth=0)
    axis.set_xlim(44, 56)
    axis.set_ylim(-0.8, 1.8)
    axis.set_yticks([0, 1], ["corners", "mismatch"])
    axis.set_xlabel("duty cycle of clk into the divider load (%)")
    axis.set_title(f"Duty cycle ({label})", fontsize=9)
    axis.legend(fontsize=7, loc="upper right", ncol=2)
    save(figure, out)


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
        corners_plot(folder, args.label, "doc/startup_corners.png")
        coil_q_plot(folder, args.label, "doc/amplitude_coil_q.png")
        noise_plot(folder, args.label, "doc/phase_noise_terms.png")
        duty_plot(folder / "values.csv", args.label, "doc/duty.png")
    except (waveform.MeasureError, ValueError, KeyError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
