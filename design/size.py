#!/usr/bin/env python3
"""Sizing of the bucosc tank, sustaining device and amplitude loop."""

import argparse
import csv
import math
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# Tank of the specification
F0 = 1e9
Q_COIL = 10.0
C1 = C2 = C3 = 1e-12
N_SLOPE = 1.3
X_TARGET = 3.0

# Sizes read from the netlists in circuits/, their one source
CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"
IB_NOMINAL = 410e-6
DETECTOR_BIAS = 10e-6
RPPD_OHM_PER_SQUARE = 260.0
RATIOS_SHOWN = (1.0, 2.0, 3.0, 4.0)

# Share of the gate swing that acts on the detector at 1 GHz. Fitted: it makes the balance of the
# replica equal the 105.4 mV of the schematic start-up run at tt
# (signoff sim signoff/bucosc.toml startup --corner tt, on the AC-coupled detector with M = 1.5 and
# the 14 mV flat offset).
FITTED_DETECTOR_COUPLING = 0.80
DRAIN_TO_GATE = 1.35
OVERLAP_F_PER_UM = 0.65e-15
CMIM_SPREAD = 0.10

# Node loads besides M1 (detector, slicer, wiring, junctions)
EXTRA_GATE = 120e-15
EXTRA_DRAIN = 100e-15
EXTRA_ACROSS = 10e-15

CORNER_TEMPS = {"tt": 27.0, "slow_cold": -20.0, "fast_hot": 85.0}


def device_line(path, name):
    # Read one instance's nodes and parameters from a subcircuit file
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == name:
            params = dict(field.split("=", 1) for field in fields if "=" in field)
            return fields, params
    raise ValueError(f"{path} has no instance {name}")


def microns(value):
    if not value.endswith("u"):
        raise ValueError(f"size {value!r} is not in um")
    return float(value[:-1])


def count(text, prefix):
    return sum(1 for line in text.splitlines() if line.startswith(prefix))


def netlist_sizes(folder=CIRCUITS):
    # Take M1, the detector unit, the replica's density ratio and the flat offset from the netlists
    _, m1 = device_line(folder / "sustain.spice", "xm1")
    _, detector = device_line(folder / "pkdet.spice", "xdetector")
    _, offset = device_line(folder / "pkdet.spice", "xoffset")
    text = (folder / "pkdet.spice").read_text().lower()
    units = {prefix: count(text, prefix) for prefix in ("xdetector", "xsourcedet", "xreplica", "xsourcerep")}
    if not all(units.values()):
        raise ValueError(f"{folder / 'pkdet.spice'} lacks a detector, replica or bias unit: {units}")
    density = (units["xreplica"] / units["xsourcerep"]) / (units["xdetector"] / units["xsourcedet"])
    return {"m1_width_um": microns(m1["w"]), "m1_length_um": microns(m1["l"]),
            "detector_width_um": microns(detector["w"]), "detector_length_um": microns(detector["l"]),
            "detector_ratio": density,
            "offset_v": DETECTOR_BIAS * RPPD_OHM_PER_SQUARE * microns(offset["l"]) / microns(offset["w"])}


SIZES = netlist_sizes()
M1_WIDTH_UM = SIZES["m1_width_um"]
M1_LENGTH_UM = SIZES["m1_length_um"]
DETECTOR_WIDTH_UM = SIZES["detector_width_um"]
DETECTOR_LENGTH_UM = SIZES["detector_length_um"]
DETECTOR_RATIO = SIZES["detector_ratio"]
DETECTOR_OFFSET = SIZES["offset_v"]


def bessel_i(order, x, terms=60):
    # Sum the power series of the modified Bessel function
    total, term = 0.0, (x / 2) ** order / math.factorial(order)
    for k in range(terms):
        total += term
        term *= (x / 2) ** 2 / ((k + 1) * (k + 1 + order))
    return total


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def gm_crit_exact(f0=F0, q=Q_COIL, c1=C1, c2=C2, c3=C3):
    omega = 2 * math.pi * f0
    a1, a3 = c1 / c2, c3 / c2
    inner = 1 - (2 * a3 / (a1 * q)) ** 2 * (a1 + 1) * (1 + a1 + a1 / a3)
    if inner < 0:
        raise ValueError(f"no critical transconductance exists for Q = {q}")
    return omega * c2 * a1 * q / (2 * a3) * (1 - math.sqrt(inner))


def gm_crit_approx(f0=F0, q=Q_COIL, c1=C1, c2=C2, c3=C3):
    omega = 2 * math.pi * f0
    c12 = c1 * c2 / (c1 + c2)
    return omega / q * (c1 + c2) * (1 + c3 / c12)


def circuit_impedance(omega, gm, c1=C1, c2=C2, c3=C3):
    # Solve the two node equations for a unit current from gate to drain
    y1, y2, y3 = 1j * omega * c1, 1j * omega * c2, 1j * omega * c3
    a, b = y1 + y3, -y3
    c, d = gm - y3, y2 + y3
    det = a * d - b * c
    v_drain = (a * -1 - c * 1) / det
    v_gate = (1 * d - b * -1) / det
    return v_gate - v_drain


def coil(f0=F0, q=Q_COIL, c1=C1, c2=C2, c3=C3):
    omega = 2 * math.pi * f0
    z = circuit_impedance(omega, gm_crit_exact(f0, q, c1, c2, c3), c1, c2, c3)
    inductance = -z.imag / omega
    return inductance, omega * inductance / q


def describing_ratio(x):
    return x * bessel_i(0, x) / (2 * bessel_i(1, x))


def ib_critmin(gm_crit, n=N_SLOPE, temp_c=27.0):
    return n * thermal_voltage(temp_c) * gm_crit


def amplitude(x, n=N_SLOPE, temp_c=27.0):
    return x * n * thermal_voltage(temp_c)


def x_for_b0(ratio):
    # Invert I_B0(x) = ratio by bisection
    low, high = 0.0, 30.0
    if ratio <= 1:
        raise ValueError("the replica ratio must exceed 1")
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if bessel_i(0, middle) < ratio else (low, middle)
    return (low + high) / 2


def frequency(inductance, gate, drain, across):
    return 1 / (2 * math.pi * math.sqrt(inductance * (across + gate * drain / (gate + drain))))


class Table:
    """One device's sweep at one corner and length, from design/gmid.py."""

    def __init__(self, path, length_um):
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path} is missing; run make gmid first")
        with open(path, newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if abs(float(row["l_um"]) - length_um) < 1e-6]
        if not rows:
            raise ValueError(f"{path} has no rows at L = {length_um} um")
        self.rows = sorted(rows, key=lambda row: float(row["vgs"]))
        self.vgs = [float(row["vgs"]) for row in self.rows]
        self.density = [float(row["id_per_w"]) for row in self.rows]

    def current(self, vgs):
        # Interpolate I_D/W in log scale
        if vgs <= self.vgs[0]:
            return self.density[0]
        for index in range(1, len(self.vgs)):
            if vgs <= self.vgs[index]:
                share = (vgs - self.vgs[index - 1]) / (self.vgs[index] - self.vgs[index - 1])
                low, high = math.log(self.density[index - 1]), math.log(self.density[index])
                return math.exp(low + share * (high - low))
        return self.density[-1]

    def vgs_for(self, density):
        low, high = self.vgs[0], self.vgs[-1]
        for _ in range(80):
            middle = (low + high) / 2
            low, high = (middle, high) if self.current(middle) < density else (low, middle)
        return (low + high) / 2

    def at(self, vgs, field):
        row = min(self.rows, key=lambda row: abs(float(row["vgs"]) - vgs))
        return float(row[field])

    def mean_current(self, vgs, amplitude, points=256):
        return sum(self.current(vgs + amplitude * math.cos(2 * math.pi * k / points)) for k in range(points)) / points


def detector_amplitude(table, ratio=DETECTOR_RATIO, bias=DETECTOR_BIAS, width_um=DETECTOR_WIDTH_UM,
                       coupling=FITTED_DETECTOR_COUPLING, offset=DETECTOR_OFFSET):
    # Find the gate amplitude at which the detector carries its bias at the replica's level less the offset
    quiet = table.vgs_for(bias / ratio / width_um) - offset
    target = bias / width_um
    if table.current(quiet) >= target:
        return 0.0
    low, high = 0.0, 0.5
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if table.mean_current(quiet, coupling * middle) < target else (low, middle)
    return (low + high) / 2


def running_gate_level(table, current, amplitude, width_um):
    # Lower the gate DC until the mean current of the swinging device equals the bias
    low, high = 0.0, 1.2
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if table.mean_current(middle, amplitude) * width_um < current else (low, middle)
    return (low + high) / 2


def report(tables):
    print("size: tank of the specification", flush=True)
    gm_exact, gm_approx = gm_crit_exact(), gm_crit_approx()
    inductance, resistance = coil()
    critical = ib_critmin(gm_exact)
    ratio = describing_ratio(X_TARGET)
    print(f"gm_crit_exact_ma_v = {gm_exact * 1e3:.3f}")
    print(f"gm_crit_approx_ma_v = {gm_approx * 1e3:.3f}")
    print(f"coil_nh = {inductance * 1e9:.3f}")
    print(f"coil_ohm = {resistance:.2f}")
    print(f"ib_critmin_ua = {critical * 1e6:.1f}")
    print(f"describing_ratio = {ratio:.3f}")
    print(f"ib_target_ua = {critical * ratio * 1e6:.1f}")
    print(f"amplitude_target_mv = {amplitude(X_TARGET) * 1e3:.1f}")
    print(f"detector_ratio_ideal = {bessel_i(0, X_TARGET):.2f}")

    print("size: detector and sustaining device from the gm/ID tables", flush=True)
    for corner, temp in CORNER_TEMPS.items():
        detector, sustain = tables[corner]
        amp = detector_amplitude(detector)
        shown = ", ".join(f"M = {ratio:g}: {detector_amplitude(detector, ratio) * 1e3:.0f} mV" for ratio in RATIOS_SHOWN)
        print(f"{corner}: detector balance {shown}")
        gate = running_gate_level(sustain, IB_NOMINAL, amp, M1_WIDTH_UM)
        density = IB_NOMINAL / M1_WIDTH_UM
        static = sustain.vgs_for(density)
        valley = gate - DRAIN_TO_GATE * amp
        gm_id = sustain.at(static, "gm_id")
        cgg = sustain.at(static, "cgg_per_w") * M1_WIDTH_UM
        overlap = OVERLAP_F_PER_UM * M1_WIDTH_UM
        print(f"{corner}: detector M = {DETECTOR_RATIO:g} with {DETECTOR_OFFSET * 1e3:.1f} mV balances at amp_mv = {amp * 1e3:.1f}")
        print(f"{corner}: M1 width_um = {M1_WIDTH_UM:g}, ic = {sustain.at(static, 'ic'):.2f}, gm_id = {gm_id:.1f} /V, vgs_static = {static:.3f} V, "
              f"gate_dc_running = {gate:.3f} V, drain_valley_mv = {valley * 1e3:.0f} (floor {2 * thermal_voltage(temp) * 1e3:.0f})")
        for label, spread in (("nominal", 0.0), ("wcs", CMIM_SPREAD)):
            scale = 1 + spread
            gate_node = C1 * scale + cgg + overlap + EXTRA_GATE
            drain_node = C2 * scale + EXTRA_DRAIN
            across = C3 * scale + overlap + EXTRA_ACROSS
            f = frequency(inductance, gate_node, drain_node, across)
            print(f"{corner}: cmim {label}: c_gate_ff = {gate_node * 1e15:.0f}, c_drain_ff = {drain_node * 1e15:.0f}, "
                  f"c_across_ff = {across * 1e15:.0f}, f_ghz = {f / 1e9:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/gmid")
    args = parser.parse_args()
    folder = Path(args.tables)
    try:
        tables = {corner: (Table(folder / f"{corner}_pmos_follower.csv", DETECTOR_LENGTH_UM),
                           Table(folder / f"{corner}_nmos.csv", M1_LENGTH_UM)) for corner in CORNER_TEMPS}
    except (FileNotFoundError, ValueError) as error:
        sys.exit(f"size: {error}")
    report(tables)


if __name__ == "__main__":
    main()
