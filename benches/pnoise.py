#!/usr/bin/env python3
"""Phase-noise estimate at 1 MHz from transient and .noise runs of the oscillator."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import spice, waveform  # noqa: E402
from cpu_time import children_seconds  # noqa: E402

BOLTZMANN = 1.380649e-23
OFFSET = 1e6
STEP_V = 0.01
WINDOW = 100e-9
PROBES = "v(coil_g) v(coil_d) i(vvdd) v(xdut.vctl) v(xdut.xcore.vdet) v(xdut.xcore.vrep) i(lcoil) i(vhold)"
COLUMNS = ["coil_g", "coil_d", "supply", "vctl", "vdet", "vrep", "coil", "hold"]
INJECTIONS = (("gate", "0 coil_g"), ("drain", "0 coil_d"), ("across", "coil_d coil_g"))

FIXTURE = ROOT / "benches" / "fixture.inc"

# osc_ctrl as the clock's load, since no figure here reads ready
CLOCK_LOAD = ROOT / "build" / "logic" / "osc_ctrl_load.spice"


def si_value(text):
    # A SPICE number with its scale suffix, such as 17.26n
    try:
        return spice.value(text)
    except ValueError as error:
        raise SystemExit(f"pnoise: {error}") from None


def fixture_lines(text=None):
    # The start-up benches' fixture without its models and options, and its coil
    text = FIXTURE.read_text() if text is None else text
    kept, coil = [], {}
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word in (".lib", ".include", ".options", ".save") or word.startswith(".param") and "vdd=" in line:
            continue
        if word == "lcoil":
            coil["henry"] = si_value(line.split()[3])
        if word == ".param" and line.split()[1].lower().startswith("rcoil="):
            coil["ohm"] = si_value(line.split()[1].split("=", 1)[1])
        kept.append(line)
    needed = ("vvdd", "lcoil", "rcoil", "bsink", "xdut", "vdivider", "xdivider")
    present = {line.split()[0].lower() for line in kept if line.split()}
    missing = [name for name in needed if name not in present] + [name for name in ("henry", "ohm") if name not in coil]
    if missing:
        raise SystemExit(f"pnoise: the fixture lacks {', '.join(missing)}")
    return kept, coil["henry"], coil["ohm"]


# The start-up benches' fixture and its coil, read once
FIXTURE_LINES, COIL_H, COIL_OHM = fixture_lines()


def fixture(vdd, noisy, enable):
    # The fixture with an AC source on the supply, the coil's noise switched, and the control pins driven
    out = [f".param vdd={vdd}"]
    for line in FIXTURE_LINES:
        word = line.split()[0].lower() if line.split() else ""
        if word == "vvdd":
            line = "vvdd vdd 0 {vdd} ac 1"
        elif word == "rcoil":
            line = f"{line} noisy={noisy}"
        out.append(line)
    return "\n".join(out + [f"ven en_source 0 {enable}", "vpd pd_source 0 0", ""])


def environment():
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"pnoise: {', '.join(missing)} unset; run this bench through signoff")
    return {name: os.environ[name] for name in needed}


def deck(env, title, body, noisy=1, enable=None):
    vdd = float(env["SIGNOFF_VDD"])
    stdcell = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    bench = fixture(vdd, noisy, enable or f"pulse(0 {vdd} 20n 1n 1n 1 2)")
    # Take the drawn core from the netlist where it is there, else its schematic
    levels = ["bucosc"]
    if not re.search(r"^\.subckt\s+osc_core\b", Path(env["SIGNOFF_NETLIST"]).read_text(), re.I | re.M):
        levels.insert(0, "osc_core")
    return "\n".join([f"* {title}", f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"',
                      *(f'.include "{ROOT}/circuits/{level}.spice"' for level in levels), f'.include "{CLOCK_LOAD}"',
                      f'.include "{stdcell}"', ".options method=gear reltol=1e-4", bench, body, ".end", ""])


def simulate(env, name, text):
    folder = Path(env["SIGNOFF_DIR"])
    (folder / f"{name}.sp").write_text(text)
    print(f"pnoise: running {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problem = spice.ngspice_failure(log, done.returncode)
    if problem:
        raise SystemExit(f"pnoise: ngspice failed in {name}: {problem}")
    return log


def transient(env, name, hold=None):
    # Run to the steady state, the loop closed or the control node held
    vdd = float(env["SIGNOFF_VDD"])
    source = f"vhold xdut.vctl 0 {hold}" if hold is not None else "vhold hold_free 0 0\nrhold hold_free 0 1meg"
    body = f"{source}\n.save {PROBES}\n.control\nset num_threads=1\ntran 10p 300n\nwrdata {name}.dat {PROBES}\n.endc"
    simulate(env, name, deck(env, name, body))
    return steady(Path(env["SIGNOFF_DIR"]) / f"{name}.dat", vdd)


def steady(path, vdd):
    # Take the steady state of a transient record from its last whole periods
    time, data = waveform.read_wrdata(path, COLUMNS)
    start, stop = time[-1] - WINDOW, time[-1]
    edges = waveform.periods(time, data["coil_g"], start, stop)
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    starts, envelope = waveform.block_envelope(time, data["coil_g"], period, time[0], stop)
    steady = (time >= edges[0]) & (time <= edges[-1])
    mean = {key: waveform.mean_over(time[steady], values[steady]) for key, values in data.items()}
    return {
        "f": (len(edges) - 1) / (edges[-1] - edges[0]),
        "amp": waveform.amplitude(time, data["coil_g"], start, stop),
        "coil_amp": waveform.amplitude(time, data["coil"], start, stop),
        "idd": -mean["supply"],
        "vctl": mean["vctl"],
        "det": mean["vdet"] - mean["vrep"],
        "hold": mean["hold"],
        "vdd": vdd,
        "starts": starts,
        "envelope": envelope,
    }


def noise(env, name, hold, output, frequency):
    # Take the output noise density with the tank nodes held to ground at AC
    body = "\n".join([
        f"vhold hold_node 0 {hold}", "rsense_c xdut.vctl hold_node 1 noisy=0",
        "rsense_g coil_g sense_g 1 noisy=0", "cshort_g sense_g 0 10u",
        "rsense_d coil_d sense_d 1 noisy=0", "cshort_d sense_d 0 10u",
        ".control", "set num_threads=1", f"noise v({output}) vvdd lin 1 {frequency} {frequency}",
        "setplot noise1", "let density = onoise_spectrum", 'echo "density_v = $&density"', ".endc"])
    log = simulate(env, name, deck(env, name, body, noisy=0, enable=env["SIGNOFF_VDD"]))
    found = re.findall(r"density_v = (\S+)", log)
    if not found:
        raise SystemExit(f"pnoise: {name} printed no noise density")
    return float(found[-1])


def injection_lines(frequency, quiet=()):
    # Inject a unit current at each tank node in turn, then across the coil, and print the coil's
    # current and the gate voltage as real and imaginary parts
    lines = [f"iinject_{name} {nodes} dc 0 ac 0" for name, nodes in INJECTIONS]
    lines += [".control", "set num_threads=1"] + [f"alter {source} acmag=0" for source in quiet]
    previous = None
    for name, _ in INJECTIONS:
        if previous:
            lines.append(f"alter iinject_{previous} acmag=0")
        lines += [f"alter iinject_{name} acmag=1", f"ac lin 1 {frequency} {frequency}",
                  "let coil_re = real(i(lcoil))", "let coil_im = imag(i(lcoil))",
                  "let gate_re = real(v(coil_g))", "let gate_im = imag(v(coil_g))",
                  f'echo "response_{name} = $&coil_re $&coil_im $&gate_re $&gate_im"']
        previous = name
    return lines + [".endc"]


def responses(log):
    # Read the coil current and the gate voltage of each injection from an ngspice log
    found = {}
    for name, _ in INJECTIONS:
        printed = re.findall(rf"^response_{name} = (.*)$", log, re.M)
        if not printed:
            raise SystemExit(f"pnoise: the AC run printed no response to the {name} injection")
        try:
            values = [float(value) for value in printed[-1].split()]
        except ValueError:
            raise SystemExit(f"pnoise: the {name} response reads '{printed[-1].strip()}'") from None
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise SystemExit(f"pnoise: the {name} response reads '{printed[-1].strip()}'")
        coil, gate = complex(values[0], values[1]), complex(values[2], values[3])
        if abs(coil) == 0:
            raise SystemExit(f"pnoise: no coil current from the {name} injection")
        found[name] = (coil, gate)
    return found


def running_step(found):
    # The held circuit's gm from coil_g into coil_d is the small-signal one at its operating point.
    # While running, the tank sees the large-signal gm, which just makes up the loss, so lower gm by
    # the step that puts the held circuit's mode on the edge of oscillation at the carrier.
    return (1 / found["drain"][1]).real


def running_transfers(found, step):
    # Add step times v(coil_g) into coil_d by superposition of the drain injection
    coil_drain, loop = found["drain"]
    return {name: coil + step * coil_drain * gate / (1 - step * loop) for name, (coil, gate) in found.items()}


def node_weight(node, across):
    # Share of a node's noise power that reaches the coil's mode, against the same current across the coil
    if not (math.isfinite(abs(node)) and math.isfinite(abs(across)) and abs(across) > 0):
        raise SystemExit(f"pnoise: no weight from transfers {node} and {across}")
    return abs(node / across) ** 2


def node_weights(found, step=0.0):
    transfers = running_transfers(found, step)
    return node_weight(transfers["gate"], transfers["across"]), node_weight(transfers["drain"], transfers["across"])


def weights(env, name, hold, frequency):
    # Take the node weights from an AC run of the held circuit at the carrier
    body = "\n".join([f"vhold hold_node 0 {hold}", "rsense_c xdut.vctl hold_node 1 noisy=0",
                      *injection_lines(frequency, quiet=("vvdd",))])
    log = simulate(env, name, deck(env, name, body, noisy=0, enable=env["SIGNOFF_VDD"]))
    found = responses(log)
    step = running_step(found)
    return (*node_weights(found, step), step)


def excess_factor(currents, shares, coil_current):
    # Add the node noise currents, each weighted by its share, against the coil's own noise current
    return sum(share * current for current, share in zip(currents, shares)) / coil_current


def leeson_dbc(factor, temp, power, f0, q_loaded, offset=OFFSET):
    # Leeson's form at the offset, from the noise factor and the coil's lost power
    return 10 * math.log10(2 * factor * BOLTZMANN * temp / power * (f0 / (2 * q_loaded * offset)) ** 2)


def fm_dbc(frequency_noise, offset=OFFSET):
    # Phase noise of a frequency-noise density in Hz^2/Hz
    return 10 * math.log10(frequency_noise / (2 * offset ** 2))


def am_share(restoring, offset=OFFSET):
    # The tank noise splits equally into AM and PM, but the amplitude is restored with the time
    # constant of the held-current run, so AM at the offset is the PM density times this share.
    product = (2 * math.pi * offset * restoring) ** 2
    return product / (1 + product)


def power_sum_db(terms):
    return 10 * math.log10(sum(10 ** (term / 10) for term in terms))


def main():
    env = environment()
    temp = float(env["SIGNOFF_TEMP"]) + 273.15

    # Find the running point and its sensitivities
    running = transient(env, "running")
    low = transient(env, "held_low", running["vctl"] - STEP_V)
    high = transient(env, "held_high", running["vctl"] + STEP_V)
    # The supply current stands in for M1's, which the drawn core has no probe for
    delta_ib = high["idd"] - low["idd"]
    delta_amp = high["amp"] - low["amp"]
    if abs(delta_ib) < 1e-7 or abs(delta_amp) < 1e-5:
        raise SystemExit("pnoise: the held control step moved neither the current nor the amplitude")
    df_dib = (high["f"] - low["f"]) / delta_ib
    df_damp = (high["f"] - low["f"]) / delta_amp
    damp_dib = delta_amp / delta_ib
    detector_gain = (high["det"] - low["det"]) / delta_amp
    ota_gm = abs((high["hold"] - low["hold"]) / (high["det"] - low["det"]))

    # Take the device noise into the held tank nodes at the carrier
    f0 = running["f"]
    gate = noise(env, "noise_gate", running["vctl"], "coil_g,sense_g", f0) ** 2
    drain = noise(env, "noise_drain", running["vctl"], "coil_d,sense_d", f0) ** 2
    coil_conductance = COIL_OHM / (2 * math.pi * f0 * COIL_H) ** 2
    coil_current = 4 * BOLTZMANN * temp * coil_conductance
    weight_g, weight_d, gm_step = weights(env, "weights", running["vctl"], f0)
    factor = 1 + excess_factor((gate, drain), (weight_g, weight_d), coil_current)
    q_loaded = 2 * math.pi * f0 * COIL_H / COIL_OHM
    power = running["coil_amp"] ** 2 * COIL_OHM / 2
    leeson = leeson_dbc(factor, temp, power, f0, q_loaded)

    # Convert the loop's input noise through the bias current
    detector = noise(env, "noise_detector", running["vctl"], "xdut.xcore.vdet,xdut.xcore.vrep", OFFSET) ** 2
    ota_current = noise(env, "noise_ota", running["vctl"], "xdut.vctl,hold_node", OFFSET) ** 2
    input_noise = detector + ota_current / ota_gm ** 2
    bias_fm = input_noise * (df_dib / (detector_gain * damp_dib)) ** 2
    bias_term = fm_dbc(bias_fm)

    # Convert the tank's amplitude noise through df/dA
    restoring = waveform.restoring_time(low["starts"], low["envelope"], low["amp"])
    amplitude_noise = 2 * running["amp"] ** 2 * 10 ** (leeson / 10) * am_share(restoring)
    am_term = fm_dbc(df_damp ** 2 * amplitude_noise)

    total = power_sum_db((leeson, bias_term, am_term))
    figures = {
        "f0_ghz": f0 / 1e9, "amp_mv": running["amp"] * 1e3, "idd_ua": running["idd"] * 1e6,
        "coil_power_uw": power * 1e6, "gm_step_ms": gm_step * 1e3, "weight_g": weight_g, "weight_d": weight_d,
        "noise_factor": factor, "q_loaded": q_loaded,
        "df_didd_khz_ua": df_dib * 1e-3 * 1e-6, "df_damp_khz_mv": df_damp * 1e-3 * 1e-3,
        "damp_didd_mv_ua": damp_dib * 1e-3, "detector_gain": detector_gain, "ota_gm_us": ota_gm * 1e6,
        "input_noise_nv": math.sqrt(input_noise) * 1e9, "restoring_ns": restoring * 1e9,
        "pn_leeson_dbc": leeson, "pn_bias_dbc": bias_term, "pn_am_dbc": am_term, "pn_1m_dbc": total,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {children_seconds():.1f}")
    if not np.isfinite(total):
        raise SystemExit("pnoise: the estimate is not a number")


if __name__ == "__main__":
    main()
