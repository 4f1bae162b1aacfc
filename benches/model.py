#!/usr/bin/env python3
"""Envelope model against the transistors."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from measure import envelope, spice, waveform  # noqa: E402
import pnoise  # noqa: E402
from cpu_time import children_seconds  # noqa: E402

SOURCE = ROOT / "model" / "bucosc_env.va"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Coil series resistance of the start-up benches at each Q, with the coil's inductance from the fixture.
# Q 8 is not fitted: it checks the critical current's law between the others.
COILS = {6: 17.26, 10: 10.8, 15: 7.2}
CHECK_COILS = {8: 13.5}
SWEEP_QS = (6, 7, 8, 9, 10, 11, 12, 13, 14, 15)
SWEEP_IREFS = (8e-6, 10e-6, 12e-6)

DETECTOR_AMPLITUDES = (0.0, 0.03, 0.06, 0.08, 0.10, 0.12, 0.14, 0.18)
BALANCE_AMPLITUDES = np.linspace(0.05, 0.15, 6)
M1_BIASES = np.arange(100, 1500, 50) * 1e-6
CRITICAL_SOURCE = np.arange(60, 960, 40) * 1e-6
N_REFERENCE = 250e-6
R_PRESET = 20e3
WINDOW = 100e-9
SETTLE_SHARE = 1e-3
ENABLE = 20e-9


class BenchError(RuntimeError):
    """A simulation or fit of this bench that failed."""


def say(text):
    print(f"model: {text}", flush=True)


# Decks

def netlist_has(netlist, name):
    return re.search(rf"^\.subckt\s+{name}\b", Path(netlist).read_text(), re.I | re.M) is not None


def includes(setup, children=()):
    # Kit header, the bench's netlist, and the schematic of any block the netlist lacks
    lines = [f'.include "{setup["header"]}"', f'.include "{setup["netlist"]}"']
    for name in ("osc_core", *children):
        if not netlist_has(setup["netlist"], name):
            lines.append(f'.include "{ROOT}/circuits/{name}.spice"')
    return lines


def bias_lines(setup):
    # Supply, reference sink, pins in run, and the bias block
    return [f".param vdd={setup['vdd']}", "vvdd vdd 0 {vdd}", f"iiref iref 0 {setup['iref']}", "rsink iref 0 1meg",
            "csink iref 0 1p", "ven en 0 {vdd}", "vpd pd 0 0",
            "xbias vdd 0 iref en pd vbp vbn vbnota vcascbias vcascon vref vctlbias run bias"]


def core_nodes(setup):
    # Inner nets of the detector, named as the drawn core or the schematic names them
    text = Path(setup["netlist"]).read_text()
    gate = "xcore.xpkdet_gate" if re.search(r"\bxpkdet_gate\b", text) else "xcore.xpkdet.gate"
    return {"gate": gate, "vdet": "xcore.vdet", "vrep": "xcore.vrep"}


def dc_deck(setup):
    # The operating point's levels go into later sweeps as variables, because its vectors leave with its plot
    vdd = setup["vdd"]
    body = [
        "* M1 in the core, its control node low so that only the keep-alive unit feeds the drain",
        "xcore vdd 0 gate drain vctl vref vbn vbnota vbp vcascbias vcascon osc_core",
        "vhold vctl 0 0", "vgate gate 0 0.4", "vdrain drainsource 0 0.4", "vmeter drainsource drain 0",
        "* OTA schematic, inputs and output held",
        "xota vdd 0 otap otam otaout vbnota ota",
        "votap otap 0 0.6", "votam otam 0 0.6", "votaout otasource 0 0.6", "vmeterota otasource otaout 0",
        "* csrc schematic into a schematic M1 through the coil's DC resistance",
        "xcs vdd tail csout csctl vref vbn vbp vcascbias vcascon csrc",
        "vtail tail 0 0", "vmetercs csout csd 0", "xm1 csg csd 0 sustain", "rcoildc csg csd 10.8",
        "vcsctl csctl 0 0.6",
        ".control", "set num_threads=1", "op",
        "let vref0 = v(vref)", f"let vrep0 = v({core_nodes(setup)['vrep']})",
        f"let vdet0 = v({core_nodes(setup)['vdet']})",
        'echo "dc_op = $&vref0 $&vrep0 $&vdet0"',
        'set vrep0 = "$&vrep0"', 'set vref0 = "$&vref0"',
        "alter votap = $vrep0", "alter votam = $vrep0", "alter votaout = $vref0",
        "let low = $vrep0 - 0.3", "let high = $vrep0 + 0.3",
        "dc votap $&low $&high 2m", "wrdata ota_in.dat i(vmeterota)",
        "alter votap = $vrep0",
        f"dc votaout 0.1 {vdd - 0.1:.4f} 5m", "wrdata ota_out.dat i(vmeterota)",
        "let low = $vref0 - 0.3",
        f"dc vcsctl $&low {vdd:.4f} 5m", "wrdata csrc.dat i(vtail) i(vmetercs)",
        "dc vgate 0 0.9 4m vdrain 0.15 0.8 0.05", "wrdata m1.dat i(vmeter)",
        "alter ven = 0", "op", "let preset = v(vctlbias)", 'echo "dc_preset = $&preset"',
        ".endc",
    ]
    return includes(setup, ("ota", "csrc", "sustain")) + bias_lines(setup) + body


def ac_deck(setup, henry, v_ref):
    lines = [
        f'.include "{Path(os.environ["PDK_ROOT"], STDCELL)}"',
        "* Whole oscillator in run, the csrc output off at its cascodes and M1 fed from a current source",
        "* The control node is held at vref, where the loop runs, for its capacitance",
        "xcore vdd 0 gate drain vctl vref vbn 0 vbp vdd vcascon osc_core",
        f"vhold vctl 0 dc {v_ref:.4f} ac 0",
        "xslicer vdd 0 gate run clk slicer",
        *tank_lines(),
        f"lcoil gate mid {henry:.6g}", f"rcoil mid drain {COILS[10]}",
        "iib vdd drain dc 300u", "iac 0 gate dc 0 ac 1",
        "vdivider vdd_divider 0 {vdd}", "xdivider divq divqn clk divqn vdd_divider vdd_divider 0 sg13g2_dfrbp_1",
        ".control", "set num_threads=1",
    ]
    for q, ohm in {**COILS, **CHECK_COILS}.items():
        lines.append(f"alter rcoil = {ohm}")
        for index, current in enumerate(CRITICAL_SOURCE):
            lines += [f"alter iib = {current:.6g}", "ac lin 181 0.75g 1.2g",
                      "let yr = real(1 / v(gate))", "let yi = imag(1 / v(gate))", f"wrdata ac_q{q}_{index}.dat yr yi"]

    # Take the loop capacitance from the held control node's current at 1 MHz
    lines += ["alter iac acmag=0", "alter vhold acmag=1", "ac lin 1 1meg 1meg",
              "let loop = -imag(i(vhold)) / (2 * pi * 1e6)", 'echo "ac_loop = $&loop"']
    return includes(setup, ()) + bias_lines(setup) + lines + [".endc"]


def tank_lines(path=ROOT / "circuits" / "bucosc.spice"):
    # The tank capacitors that the top level adds to the core's C1 and C2: C3 and its share to ground
    nodes = {"coil_g": "gate", "coil_d": "drain", "vss": "0"}
    found = []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("x") or words[3].lower() != "cap_cmim":
            continue
        if words[1] not in nodes or words[2] not in nodes:
            raise BenchError(f"{path}: capacitor {words[0]} is not on the tank's nodes")
        found.append(" ".join([words[0], nodes[words[1]], nodes[words[2]], *words[3:]]))
    count = sum(line.split()[0].lower() == "xc3" for line in found)
    if count == 0:
        raise BenchError(f"{path} has no xc3 line")
    if count > 1:
        raise BenchError(f"{path} has {count} xc3 lines")
    return found


def detector_deck(setup, level, frequency):
    nodes = core_nodes(setup)
    lines = [
        "* Detector in the core, coil_g driven by a sine through 10 ohm, coil_d held at its DC",
        "xcore vdd 0 gate drain vctl vref vbn vbnota vbp vcascbias vcascon osc_core",
        "vhold vctl 0 0", f"vdrain drain 0 {level:.4f}",
        f"vsig sig 0 dc {level:.4f} sin({level:.4f} 0 {frequency:.6g})", "rsig sig gate 10",
        ".control", "set num_threads=1",
    ]
    for index, amplitude in enumerate(DETECTOR_AMPLITUDES):
        lines += [f"alter @vsig[sin] = [ {level:.4f} {amplitude} {frequency:.6g} ]", "tran 10p 45n",
                  f"wrdata detector_{index}.dat v(gate) v({nodes['gate']}) v({nodes['vdet']}) v({nodes['vrep']})"]
    return includes(setup, ()) + bias_lines(setup) + lines + [".endc"]


def transistor_deck(setup):
    vdd = setup["vdd"]
    return [f'.include "{setup["header"]}"', f'.include "{setup["netlist"]}"',
            *(line for line in includes(setup, ())[2:]),
            f'.include "{ROOT}/circuits/bucosc.spice"', f'.include "{pnoise.CLOCK_LOAD}"',
            f'.include "{Path(os.environ["PDK_ROOT"], STDCELL)}"',
            f".param vdd={vdd}", *pnoise.FIXTURE_LINES,
            f"ven en_source 0 pulse(0 {vdd} 20n 1n 1n 1 2)", "vpd pd_source 0 0",
            ".control", "set num_threads=1", "tran 10p 300n", "wrdata transistor.dat v(coil_g)", ".endc"]


def model_deck(setup, osdi, runs):
    # One model instance for each (name, Q, parameters)
    vdd = setup["vdd"]
    lines = [f".temp {setup['temp']}", f"ven en 0 pulse(0 {vdd} {ENABLE * 1e9:g}n 1n 1n 1 2)"]
    saves = []
    for name, q, parameters in runs:
        values = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
        lines += [f".model env_{name} bucosc_env q={q} v_enable={vdd / 2:.4f} {values}",
                  f"nenv_{name} en amp_{name} ctl_{name} ib_{name} env_{name}"]
        saves += [f"v(amp_{name})", f"v(ib_{name})", f"v(ctl_{name})"]
    return lines + [".control", f"pre_osdi {osdi}", "set num_threads=1", "tran 0.1n 1u",
                    f"wrdata model.dat {' '.join(saves)}", ".endc"]


# Runs

def write_deck(folder, name, title, lines):
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join([f"* {title}", *lines, ".end", ""]))
    return path


def start(setup, name, title, lines):
    path = write_deck(setup["folder"], name, title, lines)
    say(f"running {name}")
    log = open(Path(setup["folder"]) / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=setup["folder"], stdout=log, stderr=subprocess.STDOUT,
                               env=setup["environment"])
    return name, process, log


def finish(setup, started, timeout=3600):
    name, process, log = started
    try:
        returncode = process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise BenchError(f"ngspice ran out of time in {name}") from None
    log.close()
    text = (Path(setup["folder"]) / f"{name}.log").read_text()
    problem = spice.ngspice_failure(text, returncode, also=("no such vector",))
    if problem:
        raise BenchError(f"ngspice failed in {name}: {problem}")
    return text


def simulate(setup, name, title, lines):
    return finish(setup, start(setup, name, title, lines))


def load(folder, name, columns):
    path = Path(folder) / name
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} has {data.shape[1]} columns or values that are not numbers")
    return data


def printed(log, key, count):
    found = re.findall(rf"^{key} = (.*)$", log, re.M)
    if not found:
        raise BenchError(f"the log prints no {key}")
    try:
        values = [float(word) for word in found[-1].split()]
    except ValueError:
        raise BenchError(f"{key} reads '{found[-1]}'") from None
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise BenchError(f"{key} reads '{found[-1]}'")
    return values


def aitken(first, second, third):
    # Extrapolate three equally spaced means of a settling exponential
    step, curve = third - second, (third - second) - (second - first)
    if abs(curve) < 1e-9 or abs(step) >= abs(second - first):
        return third
    return third - step * step / curve


# Block benches and fits

def block_parameters(setup, henry):
    folder = setup["folder"]
    ut = envelope.thermal_voltage(setup["temp"])
    parameters, extras = {}, {}

    # Sweep M1, the OTA and the source at DC
    log = simulate(setup, "blocks_dc", "bucosc model: M1, OTA and source at DC", dc_deck(setup))
    v_ref, v_rep, v_det = printed(log, "dc_op", 3)
    (v_preset,) = printed(log, "dc_preset", 1)

    m1 = load(folder, "m1.dat", 1)
    drains = np.round(np.arange(0.15, 0.8001, 0.05), 4)
    if m1.shape[0] % len(drains):
        raise BenchError("the M1 sweep has a partial row")
    gate = m1[:, 0].reshape(len(drains), -1)[0]
    meter = m1[:, 1].reshape(len(drains), -1)
    currents = meter - meter[:, :1]
    table, _ = envelope.large_signal(gate, drains, currents, BALANCE_AMPLITUDES, M1_BIASES)

    ota_in = load(folder, "ota_in.dat", 1)
    ota_out = load(folder, "ota_out.dat", 1)
    ota = envelope.fit_ota(ota_in[:, 0] - v_rep, -ota_in[:, 1], ota_out[:, 0], -ota_out[:, 1], v_ref)

    source = load(folder, "csrc.dat", 2)
    steer = envelope.fit_steering(source[:, 0], v_ref, source[:, 1], source[:, 3], ut)

    # Find the critical current at each coil
    log = simulate(setup, "blocks_ac", "bucosc model: gate admittance against M1's bias", ac_deck(setup, henry, v_ref))
    (c_loop,) = printed(log, "ac_loop", 1)
    if not 0.2e-12 < c_loop < 5e-12:
        raise BenchError(f"the control node reads {c_loop * 1e12:.3g} pF")
    critical = {}
    for q in {**COILS, **CHECK_COILS}:
        runs = [load(folder, f"ac_q{q}_{index}.dat", 2) for index in range(len(CRITICAL_SOURCE))]
        point = envelope.critical_point(CRITICAL_SOURCE + steer["i_keep"], [run[:, 0] for run in runs],
                                        [run[:, 1] for run in runs], [run[:, 3] for run in runs])
        critical[q] = point
        extras[f"ibcrit_q{q}_ua"] = point["ibcrit"] * 1e6
    law = envelope.fit_critical(list(COILS), [critical[q]["ibcrit"] for q in COILS])
    for q in CHECK_COILS:
        miss = envelope.critical_law(q, law) / critical[q]["ibcrit"] - 1
        extras[f"ibcrit_q{q}_miss_pct"] = miss * 100
        if abs(miss) > 0.05:
            raise BenchError(f"the critical current's law misses Q {q} by {miss * 100:.1f} %")

    # Fit n to the balance of M1 at each coil's critical current
    groups = {}
    for q, point in critical.items():
        small, _ = envelope.large_signal(gate, drains, currents, [1e-3], [point["ibcrit"]])
        balance = envelope.balance_biases(BALANCE_AMPLITUDES, M1_BIASES, table, small[0, 0])
        groups[q] = (BALANCE_AMPLITUDES, balance / point["ibcrit"], point["ibcrit"])
        if q == 10:
            extras["gmcrit_ms"] = small[0, 0] * 1e3
    slope = envelope.fit_balance_law([groups[q] for q in COILS], ut, N_REFERENCE)
    if slope["rms"] > 0.03:
        raise BenchError(f"the describing function misses M1's balance by {slope['rms'] * 100:.1f} % rms")
    for q in CHECK_COILS:
        amplitudes, ratios, ibcrit = groups[q]
        n = envelope.balance_slope(ibcrit, slope, N_REFERENCE)
        miss = float(np.sqrt(np.mean(np.log(ratios * envelope.describing(amplitudes / (n * ut))) ** 2)))
        extras[f"balance_q{q}_miss_pct"] = miss * 100
        if miss > 0.05:
            raise BenchError(f"the balance law misses Q {q} by {miss * 100:.1f} % rms")

    # Take the detector law at the carrier
    _, levels = envelope.large_signal(gate, drains, currents, [0.1], [1.7 * critical[10]["ibcrit"]])
    simulate(setup, "blocks_detector", "bucosc model: detector law against the gate amplitude",
             detector_deck(setup, float(levels[0, 0]), critical[10]["f0"]))
    coil, detector_gate, difference = [], [], []
    for index in range(len(DETECTOR_AMPLITUDES)):
        data = load(folder, f"detector_{index}.dat", 4)
        time = data[:, 0]
        last = time >= 35e-9
        coil.append((data[last, 1].max() - data[last, 1].min()) / 2)
        detector_gate.append((data[last, 3].max() - data[last, 3].min()) / 2)
        step = data[:, 5] - data[:, 7]
        # The gate bias node still drifts at 45 ns, so the last three 10 ns means are extrapolated
        means = [waveform.mean_over(*waveform.window(time, step, start, start + 10e-9))
                 for start in (15e-9, 25e-9, 35e-9)]
        difference.append(aitken(*means))
    coil, detector_gate, difference = map(np.array, (coil, detector_gate, difference))
    driven = coil > 0.01
    coupling = float(np.sum(detector_gate[driven] * coil[driven]) / np.sum(coil[driven] ** 2))
    law_detector = envelope.fit_detector(detector_gate, difference, ut)
    if law_detector["rms"] > 1.5e-3:
        raise BenchError(f"the detector law misses by {law_detector['rms'] * 1e3:.2f} mV rms")

    parameters.update({
        "n_0": slope["n_0"], "n_slope": slope["n_slope"], "n_reference": N_REFERENCE, **law,
        "tau_env": float(np.mean([critical[q]["tau"] for q in COILS])), "coupling": coupling,
        "n_detector": law_detector["n_detector"], "offset_detector": law_detector["offset_detector"], "gm_ota": ota["gm_ota"], "i_ota": ota["i_ota"],
        "r_ota": ota["r_ota"], "v_ota": ota["v_ota"], "c_loop": c_loop, "v_ref": v_ref, "i_keep": steer["i_keep"],
        "i_full": steer["i_full"], "n_control": steer["n_control"], "steer_ratio": steer["steer_ratio"],
        "v_preset": v_preset, "r_preset": R_PRESET,
    })
    extras.update({
        "f0_ghz": critical[10]["f0"] / 1e9, **{f"tau_q{q}_ns": critical[q]["tau"] * 1e9 for q in COILS},
        "gain_mirror": steer["gain_mirror"], "i_full_ua": steer["i_full"] * 1e6,
        "offset_det_mv": law_detector["offset_detector"] * 1e3, "offset_op_mv": (v_det - v_rep) * 1e3,
        "detector_rms_mv": law_detector["rms"] * 1e3, "balance_rms_pct": slope["rms"] * 100,
    })
    return parameters, extras


def model_amplitudes(setup, runs):
    # Run the model from en rising and take each steady amplitude
    folder = Path(setup["folder"])
    osdi = folder / "bucosc_env.osdi"
    if not SOURCE.is_file():
        raise BenchError(f"{SOURCE} is missing")
    if shutil.which("openvaf") is None:
        raise BenchError("openvaf is not installed")
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed: {(done.stdout + done.stderr).strip()[-300:]}")
    simulate(setup, "model", "bucosc envelope model from enable", model_deck(setup, osdi, runs))
    data = load(folder, "model.dat", 3 * len(runs))
    time = data[:, 0]
    late = np.searchsorted(time, time[-1] - 100e-9)
    found = {}
    for index, (name, _, _) in enumerate(runs):
        amplitude = data[:, 6 * index + 1]
        final, before = amplitude[-1], amplitude[late]
        if not final > 0 or abs(final - before) > SETTLE_SHARE * final:
            raise BenchError(f"the model at {name} does not settle ({before * 1e3:.3f} then {final * 1e3:.3f} mV)")
        settle, _ = waveform.settle_or_end(time, amplitude, final, 0.1 * final, ENABLE)
        found[name] = {"amp": float(final), "settle": settle, "ib": float(data[-1, 6 * index + 3]),
                       "ctl": float(data[-1, 6 * index + 5])}
    return found


def transistor_amplitude(setup):
    time, data = waveform.read_wrdata(Path(setup["folder"]) / "transistor.dat", ["coil_g"])
    return waveform.amplitude(time, data["coil_g"], time[-1] - WINDOW, time[-1])


# Modes

def signoff_setup():
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} unset; run this bench through signoff, or give --qsweep")
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": os.environ["SIGNOFF_DIR"], "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]), "corner": os.environ["SIGNOFF_CORNER"],
            "iref": fixture_iref(), "environment": dict(os.environ)}


def fixture_iref():
    for line in pnoise.FIXTURE_LINES:
        match = re.match(r"\.param\s+iref\s*=\s*(\S+)", line, re.I)
        if match:
            return spice.value(match.group(1))
    raise BenchError("the fixture sets no iref")


def check_files(setup):
    for key in ("header", "netlist"):
        if not Path(setup[key]).is_file():
            raise BenchError(f"{setup[key]} is missing")
    Path(setup["folder"]).mkdir(parents=True, exist_ok=True)


def run_signoff(compare=True):
    setup = signoff_setup()
    check_files(setup)
    henry = pnoise.COIL_H
    say(f"corner {setup['corner']}, {setup['vdd']} V, {setup['temp']} C; M1, OTA and csrc as schematics at DC, "
        "the drawn core for the gate admittance and the detector")

    # Start the transistor oscillator beside the block benches
    transistor = None
    if compare:
        transistor = start(setup, "transistor", "bucosc start-up for the model comparison", transistor_deck(setup))
    try:
        parameters, extras = block_parameters(setup, henry)
        envelope.write_parameters(Path(setup["folder"]) / "parameters.txt", setup["corner"], parameters)
        _, parameters = envelope.read_parameters(Path(setup["folder"]) / "parameters.txt")
        found = model_amplitudes(setup, [(f"q{q}", q, parameters) for q in COILS])
        if transistor:
            finish(setup, transistor)
    finally:
        if transistor and transistor[1].poll() is None:
            transistor[1].kill()
            transistor[1].wait()
    figures = {
        "amp_q6_mv": found["q6"]["amp"] * 1e3, "amp_q10_mv": found["q10"]["amp"] * 1e3,
        "amp_q15_mv": found["q15"]["amp"] * 1e3,
        "ib_q10_ua": found["q10"]["ib"] * 1e6, "vctl_q10_mv": found["q10"]["ctl"] * 1e3,
        **extras,
        **{f"param_{name}": value for name, value in parameters.items()},
    }
    if compare:
        reference = transistor_amplitude(setup)
        figures = {"amp_err_pct": envelope.error_pct(found["q10"]["amp"], reference),
                   "amp_transistor_mv": reference * 1e3, **figures}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {children_seconds():.1f}")


def run_qsweep(run_folder, out):
    # Block benches at each iref and the model over Q, from a signoff run folder of this bench
    run_folder, out = Path(run_folder).resolve(), Path(out).resolve()
    header = run_folder / "header.spice"
    if not header.is_file():
        raise BenchError(f"{header} is missing")
    text = header.read_text()
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    if not (vdd and temp):
        raise BenchError(f"{header} gives no supply or temperature")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run_folder.parents[2] / "spice"))
    henry = pnoise.COIL_H
    rows = []
    for iref in SWEEP_IREFS:
        folder = out / f"iref_{iref * 1e6:g}u"
        setup = {"header": str(header), "netlist": str(run_folder / "cells.spice"), "folder": str(folder),
                 "vdd": float(vdd.group(1)), "temp": float(temp.group(1)), "corner": run_folder.name,
                 "iref": iref, "environment": environment}
        check_files(setup)
        say(f"corner {setup['corner']}, iref {iref * 1e6:g} uA")
        parameters, _ = block_parameters(setup, henry)
        envelope.write_parameters(folder / "parameters.txt", setup["corner"], parameters)
        found = model_amplitudes(setup, [(f"q{q}", q, parameters) for q in SWEEP_QS])
        for q in SWEEP_QS:
            point = found[f"q{q}"]
            rows.append((setup["corner"], iref, q, point["amp"], point["settle"], point["ib"]))
            print(f"qsweep {setup['corner']} iref={iref * 1e6:g}u q={q} amp_mv = {point['amp'] * 1e3:.2f} "
                  f"settle_ns = {point['settle'] * 1e9:.1f} ib_ua = {point['ib'] * 1e6:.1f}", flush=True)
    lines = ["corner,iref_ua,q,amp_mv,settle_ns,ib_ua"]
    lines += [f"{corner},{iref * 1e6:g},{q},{amp * 1e3:.3f},{settle * 1e9:.2f},{ib * 1e6:.2f}"
              for corner, iref, q, amp, settle, ib in rows]
    (out / "qsweep.csv").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--qsweep", metavar="RUN", help="signoff run folder of this bench (header.spice, cells.spice)")
    parser.add_argument("--out", help="folder of the sweep")
    parser.add_argument("--no-transistors", dest="compare", action="store_false",
                        help="fit and run the model alone, without the transistor oscillator to compare with")
    args = parser.parse_args()
    try:
        if args.qsweep:
            if not args.out:
                parser.error("--qsweep needs --out")
            run_qsweep(args.qsweep, args.out)
        else:
            run_signoff(args.compare)
    except (BenchError, envelope.FitError, waveform.MeasureError) as error:
        print(f"model: {error}", flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
