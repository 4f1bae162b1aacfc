#!/usr/bin/env python3
"""gm/ID tables of the SG13G2 low-voltage devices."""

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

CORNERS = {
    "tt": ("mos_tt", 27.0),
    "slow_cold": ("mos_ss", -20.0),
    "fast_hot": ("mos_ff", 85.0),
}
DEVICES = {
    "nmos": ("sg13_lv_nmos", "n", 0.4),
    "pmos": ("sg13_lv_pmos", "p", 0.4),
    "pmos_follower": ("sg13_lv_pmos", "p", 0.8),
}
LENGTHS_UM = (0.13, 0.15, 0.2, 0.3, 0.5, 1.0)
WIDTH_UM = 10.0
ISPEC_PER_SQUARE = {"n": 708e-9, "p": 245e-9}
FIELDS = ("ids", "gm", "gds", "cgg", "vth")
COLUMNS = ("l_um", "vgs", "id_per_w", "gm_id", "ic", "ft_ghz", "gm_gds", "cgg_per_w", "vth")


def deck(device, polarity, vds, section, temp, length):
    # Write one sweep of V_GS at fixed V_DS, source and bulk at ground
    model = f"@n.xm1.n{device}"
    sign = 1 if polarity == "n" else -1
    saves = " ".join(f"{model}[{field}]" for field in FIELDS)
    prints = " ".join(f"{model}[{field}]" for field in FIELDS)
    return f"""* gm/ID sweep {device} L={length}u
.lib cornerMOSlv.lib {section}
.temp {temp}
vg g 0 0
vd d 0 {sign * vds}
xm1 d g 0 0 {device} w={WIDTH_UM}u l={length}u
.save {saves}
.control
set num_threads=1
set width=400
dc vg 0 {sign * 1.2} {sign * 0.005}
print {prints}
.endc
.end
"""


def parse(text):
    # Read the rows that ngspice prints, in pages
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 2 + len(FIELDS) and parts[0].isdigit():
            rows.append([float(value) for value in parts[1:]])
    if not rows:
        raise RuntimeError("ngspice printed no sweep rows")
    return rows


def table(rows, polarity, length):
    # Turn device figures into per-width and per-current ratios
    out = []
    ispec = ISPEC_PER_SQUARE[polarity] * WIDTH_UM / length
    for vgs, ids, gm, gds, cgg, vth in rows:
        current = abs(ids)
        if current <= 0 or cgg <= 0:
            continue
        out.append({
            "l_um": length,
            "vgs": abs(vgs),
            "id_per_w": current / WIDTH_UM,
            "gm_id": gm / current,
            "ic": current / ispec,
            "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
            "gm_gds": gm / gds if gds > 0 else float("inf"),
            "cgg_per_w": cgg / WIDTH_UM,
            "vth": abs(vth),
        })
    return out


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"}, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or any(line.lstrip().lower().startswith(("error", "fatal")) for line in done.stdout.splitlines()):
        raise RuntimeError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args()
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        sys.exit("gmid: PDK_ROOT must point at a folder holding ihp-sg13g2")
    out = Path(args.out)
    work = out / "run"
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(root, "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), work / ".spiceinit")

    # Sweep every device, length and corner
    for corner in args.corners:
        if corner not in CORNERS:
            sys.exit(f"gmid: unknown corner {corner}")
        section, temp = CORNERS[corner]
        for kind, (device, polarity, vds) in DEVICES.items():
            rows = []
            for length in LENGTHS_UM:
                name = f"{corner}_{kind}_{length}"
                rows += table(parse(run(work, name, deck(device, polarity, vds, section, temp, length))), polarity, length)
            path = out / f"{corner}_{kind}.csv"
            with path.open("w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=COLUMNS)
                writer.writeheader()
                writer.writerows(rows)
            print(f"gmid: wrote {path} ({len(rows)} points)", flush=True)


if __name__ == "__main__":
    main()
