"""Envelope model parameters from block benches."""

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Polynomial approximations of I_0 and I_1 (Abramowitz and Stegun 9.8.1 to 9.8.4), as in the model
I0_SMALL = (1.0, 3.5156229, 3.0899424, 1.2067492, 0.2659732, 0.0360768, 0.0045813)
I1_SMALL = (0.5, 0.87890594, 0.51498869, 0.15084934, 0.02658733, 0.00301532, 0.00032411)
I0_LARGE = (0.39894228, 0.01328592, 0.00225319, -0.00157565, 0.00916281, -0.02057706, 0.02635537,
            -0.01647633, 0.00392377)
I1_LARGE = (0.39894228, -0.03988024, -0.00362018, 0.00163801, -0.01031555, 0.02282967, -0.02895312,
            0.01787654, -0.00420059)
BREAK = 3.75


class FitError(RuntimeError):
    """A block bench whose data give no parameter, or a parameter file that cannot be read."""


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def _polynomial(coefficients, t):
    return sum(c * t ** k for k, c in enumerate(coefficients))


def bessel_parts(x):
    # Give the mantissas of I_0 and I_1 with the exponential taken out above the break, so that
    # I_0 = p0 * exp(x) / sqrt(x) there, and I_0 = p0, I_1 = x * p1 below it
    x = np.abs(np.asarray(x, dtype=float))
    small = x <= BREAK
    t_small = (np.minimum(x, BREAK) / BREAK) ** 2
    t_large = BREAK / np.maximum(x, BREAK)
    p0 = np.where(small, _polynomial(I0_SMALL, t_small), _polynomial(I0_LARGE, t_large))
    p1 = np.where(small, _polynomial(I1_SMALL, t_small), _polynomial(I1_LARGE, t_large))
    return small, p0, p1


def describing(x):
    # Large-signal over small-signal transconductance in weak inversion, 2 I_1(x) / (x I_0(x))
    x = np.abs(np.asarray(x, dtype=float))
    small, p0, p1 = bessel_parts(x)
    return np.where(small, 2 * p1 / p0, 2 * p1 / (np.maximum(x, BREAK) * p0))


def log_i0(x):
    x = np.abs(np.asarray(x, dtype=float))
    small, p0, _ = bessel_parts(x)
    large = np.maximum(x, BREAK)
    return np.where(small, np.log(p0), large - 0.5 * np.log(large) + np.log(p0))


def bias_ratio(x):
    # I_b / I_bcritmin at balance, x I_0(x) / (2 I_1(x))
    return 1 / describing(x)


def error_pct(model, transistor):
    # Distance of the model from the transistors, in percent of the transistors
    if not (math.isfinite(model) and math.isfinite(transistor)) or transistor <= 0:
        raise FitError(f"no comparison of model {model} with transistor {transistor}")
    return abs(model - transistor) / transistor * 100


def _finite(*arrays):
    for array in arrays:
        if np.asarray(array).size == 0 or not np.all(np.isfinite(array)):
            raise FitError("the bench data are empty or hold values that are not numbers")


def _golden(cost, low, high, steps=80):
    # Minimise a cost of one variable on a bracket
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    for _ in range(steps):
        if cost(c) < cost(d):
            b = d
        else:
            a = c
        c, d = b - ratio * (b - a), a + ratio * (b - a)
    return (a + b) / 2


def detector_law(amplitude, n_detector, offset, ut):
    # vdet - vrep of a PMOS follower whose source falls by n U_T ln I_0(A / (n U_T)), less the offset
    return offset - n_detector * ut * log_i0(np.asarray(amplitude) / (n_detector * ut))


def fit_detector(amplitude, difference, ut):
    # Fit n_p and the offset to vdet - vrep against the detector's gate amplitude
    amplitude, difference = np.asarray(amplitude, float), np.asarray(difference, float)
    _finite(amplitude, difference)
    if len(amplitude) < 4 or np.ptp(amplitude) <= 0:
        raise FitError("the detector law needs four amplitudes or more")

    def solve(n_detector):
        drop = n_detector * ut * log_i0(amplitude / (n_detector * ut))
        offset = float(np.mean(difference + drop))
        return offset, difference - (offset - drop)

    n_detector = _golden(lambda n: float(np.sum(solve(n)[1] ** 2)), 0.5, 4.0)
    offset, residual = solve(n_detector)
    rms = float(np.sqrt(np.mean(residual ** 2)))
    if not 0.55 < n_detector < 3.95:
        raise FitError(f"the detector law fits no slope factor in range (n_p {n_detector:.3f})")
    return {"n_detector": n_detector, "offset_detector": offset, "rms": rms}


def harmonics(gate, current, centre, amplitude, points=256):
    # DC and in-phase fundamental of a static I(V) curve under a gate sine
    theta = (np.arange(points) + 0.5) * 2 * math.pi / points
    sample = np.interp(centre + amplitude * np.cos(theta), gate, current)
    return float(sample.mean()), float(2 * np.mean(sample * np.cos(theta)))


def large_signal(gate, drains, currents, amplitudes, biases):
    # Gm1 for each gate amplitude and bias current, with the gate DC found so that the DC drain current
    # equals the bias and the drain held at the gate DC, as the coil holds it
    gate = np.asarray(gate, float)
    drains = np.asarray(drains, float)
    currents = np.asarray(currents, float)
    _finite(gate, drains, currents)
    if currents.shape != (len(drains), len(gate)) or len(drains) < 2:
        raise FitError("the M1 sweep has the wrong shape")

    def curve(level):
        j = int(np.clip(np.searchsorted(drains, level), 1, len(drains) - 1))
        share = float(np.clip((level - drains[j - 1]) / (drains[j] - drains[j - 1]), 0, 1))
        return currents[j - 1] * (1 - share) + currents[j] * share

    table = np.full((len(amplitudes), len(biases)), np.nan)
    levels = np.full_like(table, np.nan)
    for i, amplitude in enumerate(amplitudes):
        for j, bias in enumerate(biases):
            low, high = gate[0] + amplitude, gate[-1] - amplitude
            for _ in range(40):
                middle = (low + high) / 2
                if harmonics(gate, curve(middle), middle, amplitude)[0] < bias:
                    low = middle
                else:
                    high = middle
            centre = (low + high) / 2
            dc, fundamental = harmonics(gate, curve(centre), centre, amplitude)
            if abs(dc - bias) > 1e-3 * bias:
                raise FitError(f"no gate level carries {bias * 1e6:.0f} uA at {amplitude * 1e3:.0f} mV")
            table[i, j] = fundamental / amplitude
            levels[i, j] = centre
    return table, levels


def balance_biases(amplitudes, biases, table, gmcrit):
    # Bias at which Gm1 meets Gmcrit, for each amplitude
    biases, table = np.asarray(biases, float), np.asarray(table, float)
    found = []
    for row in table:
        if not (row[0] < gmcrit < row[-1]) or np.any(np.diff(row) <= 0):
            raise FitError(f"Gmcrit {gmcrit * 1e3:.2f} mA/V lies outside the M1 sweep")
        found.append(float(np.interp(gmcrit, row, biases)))
    return np.array(found)


def fit_balance(amplitudes, ratios, ut):
    # Fit n so that I_b / I_bcrit = x I_0(x) / (2 I_1(x)), x = A / (n U_T), meets the balance of M1
    amplitudes, ratios = np.asarray(amplitudes, float), np.asarray(ratios, float)
    _finite(amplitudes, ratios)
    if len(amplitudes) < 3 or np.any(ratios <= 0):
        raise FitError("the balance needs three amplitudes or more")

    def residual(n):
        return np.log(ratios * describing(amplitudes / (n * ut)))

    slope = _golden(lambda n: float(np.sum(residual(n) ** 2)), 0.8, 4.0)
    rms = float(np.sqrt(np.mean(residual(slope) ** 2)))
    if not 0.85 < slope < 3.95:
        raise FitError(f"the balance fits no slope factor in range (n {slope:.3f})")
    return {"n": slope, "rms": rms}


def fit_balance_law(groups, ut, reference):
    # Fit n at each coil, then n = n_0 + n_slope ln(I_bcrit / reference): the slope factor of the
    # describing function rises with the inversion level that the coil's loss asks of M1
    fits = [(fit_balance(amplitudes, ratios, ut)["n"], critical) for amplitudes, ratios, critical in groups]
    if len(fits) < 2:
        raise FitError("the balance law needs two coils or more")
    slopes = np.array([n for n, _ in fits])
    logs = np.log(np.array([critical for _, critical in fits]) / reference)
    n_slope, n_0 = np.polyfit(logs, slopes, 1)
    residual = []
    for amplitudes, ratios, critical in groups:
        n = n_0 + n_slope * math.log(critical / reference)
        residual += list(np.log(np.asarray(ratios) * describing(np.asarray(amplitudes) / (n * ut))))
    return {"n_0": float(n_0), "n_slope": float(n_slope), "rms": float(np.sqrt(np.mean(np.square(residual))))}


def balance_slope(critical, fit, reference):
    return fit["n_0"] + fit["n_slope"] * math.log(critical / reference)


def critical_point(bias, frequency, conductance, susceptance):
    # Bias where the gate admittance's real part crosses zero at the frequency where its imaginary
    # part does, with the carrier there and the envelope time constant from the growth rate
    bias = np.asarray(bias, float)
    rows = []
    for k in range(len(bias)):
        f, g, b = (np.asarray(a[k], float) for a in (frequency, conductance, susceptance))
        _finite(f, g, b)
        signs = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
        if len(signs) != 1:
            raise FitError(f"the gate admittance at {bias[k] * 1e6:.0f} uA has {len(signs)} resonances")
        j = signs[0]
        share = -b[j] / (b[j + 1] - b[j])
        slope = (b[j + 1] - b[j]) / (f[j + 1] - f[j]) / (2 * math.pi)
        rows.append((f[j] + share * (f[j + 1] - f[j]), g[j] + share * (g[j + 1] - g[j]), slope))
    rows = np.array(rows)
    growth = -rows[:, 1] / rows[:, 2]
    crossing = np.nonzero((rows[:-1, 1] > 0) & (rows[1:, 1] <= 0))[0]
    if len(crossing) != 1:
        raise FitError("the gate conductance does not cross zero once over the bias sweep")
    j = crossing[0]
    share = rows[j, 1] / (rows[j, 1] - rows[j + 1, 1])
    critical = bias[j] + share * (bias[j + 1] - bias[j])
    frequency0 = rows[j, 0] + share * (rows[j + 1, 0] - rows[j, 0])
    # growth = (I_b / I_bcrit - 1) / tau near the crossing
    near = slice(max(j - 1, 0), min(j + 3, len(bias)))
    rate = np.polyfit(bias[near] / critical - 1, growth[near], 1)[0]
    if not rate > 0:
        raise FitError("the growth rate does not rise with the bias")
    return {"ibcrit": float(critical), "f0": float(frequency0), "tau": float(1 / rate)}


def fit_critical(qs, criticals):
    # I_bcrit(Q) = c0 + c1 (10 / Q) + c2 (10 / Q)^2: the tank loss in 1/Q, and M1's gds, which grows with
    # the current, in the square
    qs, criticals = np.asarray(qs, float), np.asarray(criticals, float)
    _finite(qs, criticals)
    if len(qs) != 3 or len(set(qs)) != 3:
        raise FitError("the critical current needs three coils")
    square, linear, constant = np.polyfit(10 / qs, criticals, 2)
    if not np.all(np.diff(criticals[np.argsort(qs)]) < 0):
        raise FitError("the critical current does not fall with the coil Q")
    return {"ibcrit_0": float(constant), "ibcrit_1": float(linear), "ibcrit_2": float(square)}


def critical_law(q, fit):
    share = 10 / np.asarray(q, float)
    return fit["ibcrit_0"] + fit["ibcrit_1"] * share + fit["ibcrit_2"] * share ** 2


def steering(control, reference, keep, full, n_control, ratio, ut):
    # Bias current of the control stage and mirror, bounded by the full-on current
    return keep + full / (1 + ratio * np.exp(-(np.asarray(control) - reference) / (n_control * ut)))


def fit_steering(control, reference, tail, current, ut):
    # Keep-alive floor, full-on current, steering ratio and slope of the control stage and mirror
    control, tail, current = np.asarray(control, float), np.asarray(tail, float), np.asarray(current, float)
    _finite(control, tail, current)
    keep = float(current[0])
    full = float(current[-1] - keep)
    if not (full > 0 and current[-1] > current[0]):
        raise FitError("the control sweep does not turn the source on")
    share = (current - keep) / full
    middle = (share > 0.05) & (share < 0.7)
    if np.count_nonzero(middle) < 4:
        raise FitError("the control sweep has too few points in its steering range")
    slope, intercept = np.polyfit(control[middle] - reference, np.log(1 / share[middle] - 1), 1)
    if not slope < 0:
        raise FitError("the control stage steers the wrong way")
    return {"i_keep": keep, "i_full": full, "gain_mirror": full / float(tail[-1]),
            "n_control": float(-1 / (slope * ut)), "steer_ratio": float(math.exp(intercept))}


def fit_ota(difference, current_in, output, current_out, level):
    # Transconductance, tail and output resistance of the OTA, and its output level at zero input
    difference, current_in = np.asarray(difference, float), np.asarray(current_in, float)
    output, current_out = np.asarray(output, float), np.asarray(current_out, float)
    _finite(difference, current_in, output, current_out)
    near = np.abs(difference) < 0.01
    if np.count_nonzero(near) < 3:
        raise FitError("the OTA input sweep has too few points near zero")
    gm = float(np.polyfit(difference[near], current_in[near], 1)[0])
    # Take the tail from the tanh law at both ends of the sweep. An end that swings further than the
    # gm at zero input allows (an input device in triode at balance) gives its swing as the tail.
    zero = np.interp(0.0, difference, current_in)
    tails = []
    for end in (0, -1):
        swing, reach = abs(current_in[end] - zero), abs(difference[end])
        if not swing > 0:
            raise FitError("the OTA input sweep moves no current")
        if swing >= gm * reach:
            tails.append(swing)
            continue
        low, high = swing, 100 * swing
        for _ in range(100):
            middle = (low + high) / 2
            if middle * math.tanh(gm * reach / middle) < swing:
                low = middle
            else:
                high = middle
        tails.append((low + high) / 2)
    tail = float(np.mean(tails))
    signs = np.nonzero(np.diff(np.sign(current_out)) != 0)[0]
    if gm <= 0 or len(signs) != 1:
        raise FitError("the OTA has no single output level at zero input")
    j = signs[0]
    balance = float(output[j] - current_out[j] * (output[j + 1] - output[j]) / (current_out[j + 1] - current_out[j]))
    around = np.abs(output - balance) < 0.05
    conductance = -float(np.polyfit(output[around], current_out[around], 1)[0])
    if conductance <= 0:
        raise FitError("the OTA output conductance is not positive")
    return {"gm_ota": gm, "i_ota": tail, "r_ota": 1 / conductance, "v_ota": balance, "v_ota_held": float(level)}


def write_parameters(path, corner, parameters):
    lines = [f"corner = {corner}"] + [f"{name} = {value:.9g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    # Read a parameter file back; a missing file, a garbled line or a value that is no number fails
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} is missing")
    corner, values = None, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name, text = name.strip(), text.strip()
        if not equals or not name or not text:
            raise FitError(f"{path}:{number} is not 'name = value'")
        if name == "corner":
            corner = text
            continue
        try:
            value = float(text)
        except ValueError:
            raise FitError(f"{path}:{number} holds '{text}', not a number") from None
        if not math.isfinite(value):
            raise FitError(f"{path}:{number} holds {text}")
        values[name] = value
    if corner is None or not values:
        raise FitError(f"{path} names no corner or no parameter")
    return corner, values
