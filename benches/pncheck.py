#!/usr/bin/env python3
"""Seeded noise check of the phase-noise estimate."""

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import pnoise  # noqa: E402
from measure import phase, spice, waveform  # noqa: E402

TEMP = 300.15
SPACING = 20e-12
SKIP = 1e-6
TOLERANCE_DB = 1.0

# Running current of M1 at tt from the start-up bench
CURRENT = 415.5e-6

# Injected density in units of the coil's own noise current. It is 20 dB above it to stay far from
# the simulator's own floor, which read near -184 dBc/Hz at 1 MHz in a run without injection.
SCALE = 100.0

CASES = (
    ("across", "pncheck_pierce.inc", "coil_d coil_g"),
    ("gate", "pncheck_pierce.inc", "0 coil_g"),
    ("drain", "pncheck_pierce.inc", "0 coil_d"),
    ("reference", "pncheck_reference.inc", "0 coil_g"),
)


class CaseError(RuntimeError):
    """A case that ran but gave no figure."""


def models():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SystemExit("pncheck: PDK_ROOT is unset")
    folder = Path(kit, "ihp-sg13g2/libs.tech/ngspice")
    if not (folder / "models/cornerMOSlv.lib").is_file():
        raise SystemExit(f"pncheck: no ngspice models under {folder}")
    return folder


def prepare(folder, kit):
    # Load the kit's compiled device models in every ngspice started in the folder
    folder.mkdir(parents=True, exist_ok=True)
    osdi = [f"osdi {kit}/osdi/{name}.osdi" for name in ("psp103", "r3_cmc")]
    (folder / ".spiceinit").write_text("\n".join(["set ng_nomodcheck", *osdi, ""]))


def header(kit, title, fragment, current):
    return [f"* {title}", f".lib {kit}/models/cornerMOSlv.lib mos_tt", f".lib {kit}/models/cornerCAP.lib cap_typ",
            f'.include "{ROOT}/circuits/sustain.spice"', f".param current={current}",
            f'.include "{ROOT}/benches/{fragment}"', ".temp 27", ".options method=gear reltol=1e-4 interp"]


def run_deck(folder, name, text, timeout=3600):
    # Run one deck and fail on an error line or a non-zero exit
    (folder / f"{name}.sp").write_text(text)
    print(f"pncheck: running {name}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CaseError(f"{name} ran past {timeout} s") from None
    except OSError as error:
        raise CaseError(f"ngspice did not start for {name}: {error}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problem = spice.ngspice_failure(log, done.returncode)
    if problem:
        raise CaseError(f"ngspice failed in {name}: {problem}")
    return log


def coil_noise(frequency):
    # 4kT G_coil with the coil's parallel conductance at the carrier
    return 4 * pnoise.BOLTZMANN * TEMP * pnoise.COIL_OHM / (2 * math.pi * frequency * pnoise.COIL_H) ** 2


def write_noise(path, density, stop, seed):
    # Draw seeded Gaussian samples that the source joins by straight lines. Their one-sided density
    # is 2 sigma^2 dt sinc^4(f dt), so sigma is sized for the density at 1 GHz.
    count = int(round(stop / SPACING)) + 2
    shape = np.sinc(1e9 * SPACING) ** 4
    sigma = math.sqrt(density / (2 * SPACING * shape))
    samples = np.random.default_rng(seed).normal(0.0, sigma, count)
    np.savetxt(path, np.column_stack([np.arange(count) * SPACING, samples]), fmt="%.6e")


def transient(folder, kit, case, fragment, nodes, current, stop):
    body = [f"ainject %id([{nodes}]) seeded",
            '.model seeded filesource (file="noise.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 '
            'timerelative=false amplstep=false)',
            ".control", "set num_threads=1", "set filetype=binary", f"tran 10p {stop} 0 5p",
            f"write {case}.raw v(coil_g) i(lcoil)", ".endc", ".end", ""]
    run_deck(folder, case, "\n".join(header(kit, f"seeded noise check, {case}", fragment, current) + body))
    time, data = phase.read_raw(folder / f"{case}.raw", ["v(coil_g)", "i(lcoil)"])
    carrier, measured = phase.phase_noise(time, data["v(coil_g)"], skip=SKIP)
    coil_amp = waveform.amplitude(time, data["i(lcoil)"], time[-1] - 1e-6, time[-1])
    return {"f0": carrier, "measured": measured, "coil_amp": coil_amp}


def estimate(density, weight, carrier, coil_amp):
    # Leeson's term of the estimate for the injected density alone
    power = coil_amp ** 2 * pnoise.COIL_OHM / 2
    q_loaded = 2 * math.pi * carrier * pnoise.COIL_H / pnoise.COIL_OHM
    excess = pnoise.excess_factor((density,), (weight,), coil_noise(carrier))
    return pnoise.leeson_dbc(excess, TEMP, power, carrier, q_loaded)


def misses(rows, tolerance=TOLERANCE_DB):
    # Name every case whose difference is missing or beyond the tolerance in either direction
    return [case for case, measured, estimated in rows
            if not (math.isfinite(measured) and math.isfinite(estimated) and abs(measured - estimated) <= tolerance)]


def compare(results, shares, small_signal, density):
    # Print each case against its estimate and give the rows for the verdict. The weight error
    # compares a node with the across case, so the Leeson form's own error drops out of it.
    rows = []
    print(f"{'case':<10} {'f0_mhz':>9} {'weight':>7} {'measured_dbc':>13} {'estimate_dbc':>13} {'difference_db':>14}"
          f" {'small_signal_dbc':>17} {'weight_error_db':>16}")
    for name, _, _ in CASES:
        result = results.get(name, "not run")
        if not isinstance(result, dict) or name not in shares:
            print(f"{name:<10} failed: {result if not isinstance(result, dict) else 'no weight'}")
            rows.append((name, math.nan, math.nan))
            continue
        estimated = estimate(density, shares[name], result["f0"], result["coil_amp"])
        simple = estimate(density, small_signal[name], result["f0"], result["coil_amp"])
        rows.append((name, result["measured"], estimated))
        across = results.get("across")
        relative = ""
        if name in ("gate", "drain") and isinstance(across, dict):
            relative = f"{result['measured'] - across['measured'] - 10 * math.log10(shares[name]):+16.2f}"
        print(f"{name:<10} {result['f0'] / 1e6:9.3f} {shares[name]:7.4f} {result['measured']:13.2f} {estimated:13.2f}"
              f" {result['measured'] - estimated:+14.2f} {simple:17.2f} {relative}".rstrip())
    return rows


def main():
    parser = argparse.ArgumentParser(description="Compare the phase-noise estimate with seeded noise in transients")
    parser.add_argument("--out", default="build/pncheck", help="run folder")
    parser.add_argument("--current", type=float, default=CURRENT, help="running current of M1 in A")
    parser.add_argument("--stop", type=float, default=40e-6, help="transient length in s, at least 10 us")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, at most 2")
    args = parser.parse_args()
    if args.stop < 10e-6:
        raise SystemExit("pncheck: the transients must last at least 10 us")
    kit = models()
    folder = Path(args.out).resolve()
    prepare(folder, kit)

    # Size the seeded noise from the coil's own noise current
    density = SCALE * coil_noise(1e9)
    write_noise(folder / "noise.txt", density, args.stop, args.seed)
    print(f"pncheck: {density:.4g} A^2/Hz ({SCALE:g} x 4kT G_coil at 1 GHz), seed {args.seed}, "
          f"{args.stop * 1e6:g} us from {SKIP * 1e6:g} us, M1 at {args.current * 1e6:g} uA", flush=True)

    # Run the injections, two at a time
    def attempt(case):
        name, fragment, nodes = case
        try:
            return transient(folder, kit, name, fragment, nodes, args.current, args.stop)
        except (CaseError, waveform.MeasureError) as error:
            return str(error)
        except Exception as error:  # noqa: BLE001
            return f"{type(error).__name__}: {error}"

    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        results = dict(zip([case[0] for case in CASES], pool.map(attempt, CASES)))

    # Take the node weights of the Pierce oscillator at its carrier
    carriers = [result["f0"] for name, result in results.items() if name != "reference" and isinstance(result, dict)]
    shares = {"across": 1.0, "reference": 1.0}
    small_signal = {"across": 1.0, "reference": 1.0}
    if carriers:
        carrier = float(np.mean(carriers))
        try:
            text = "\n".join(header(kit, "seeded noise check, weights", "pncheck_pierce.inc", args.current)
                             + pnoise.injection_lines(carrier) + [".end", ""])
            found = pnoise.responses(run_deck(folder, "weights", text))
            step = pnoise.running_step(found)
            shares["gate"], shares["drain"] = pnoise.node_weights(found, step)
            small_signal["gate"], small_signal["drain"] = pnoise.node_weights(found)
            print(f"pncheck: weights at {carrier / 1e6:.2f} MHz with gm lowered by {step * 1e3:.3f} mS: "
                  f"gate {shares['gate']:.4f}, drain {shares['drain']:.4f} "
                  f"(at the small-signal gm: gate {small_signal['gate']:.4f}, drain {small_signal['drain']:.4f})")
        except (CaseError, SystemExit) as error:
            print(f"pncheck: no weights: {error}")

    # Compare each case with the estimate
    rows = compare(results, shares, small_signal, density)

    missed = misses(rows)
    if missed:
        print(f"pncheck: {len(missed)} of {len(rows)} cases failed or missed the estimate by more than "
              f"{TOLERANCE_DB:g} dB ({', '.join(missed)})")
        sys.exit(1)
    print(f"pncheck: every case within {TOLERANCE_DB:g} dB of the estimate")


if __name__ == "__main__":
    main()
