"""Fits of the sisgap model's parameters to the block benches of one corner."""

import math
from pathlib import Path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T0 = 300.15
LN64 = math.log(64.0)


class FitError(ValueError):
    pass


def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / CHARGE


# vector files written by ngspice's wrdata with wr_singlescale and wr_vecnames;
# appended sweeps repeat the header line, which is skipped
def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        values = []
        for word in words:
            try:
                values.append(float(word))
            except ValueError:
                pass
        if not values:
            continue
        if len(values) != len(words) or len(values) != columns or not all(map(math.isfinite, values)):
            raise FitError(f"{path}:{number}: expected {columns} numbers, read {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise FitError(f"{path}: no data")
    return [list(column) for column in zip(*rows)]


def solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise FitError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def least_squares(basis, values):
    """Coefficients c that minimise sum (sum_j c_j basis_j - values)^2, and the residuals."""
    normal = [[sum(a * b for a, b in zip(left, right)) for right in basis] for left in basis]
    target = [sum(a * b for a, b in zip(left, values)) for left in basis]
    coefficients = solve(normal, target)
    model = [sum(c * column[index] for c, column in zip(coefficients, basis)) for index in range(len(values))]
    return coefficients, [m - v for m, v in zip(model, values)]


def check_sweep(celsius, minimum_points):
    if len(celsius) < minimum_points:
        raise FitError(f"{len(celsius)} temperatures, at least {minimum_points} needed")
    if any(b <= a for a, b in zip(celsius, celsius[1:])):
        raise FitError("temperatures not increasing")


# vbe1(T) = vg0 - (vg0 - vbe0) T/t0 - eta VT ln(T/t0), linear in vg0, vbe0 and eta
def fit_vbe(celsius, vbe):
    check_sweep(celsius, 5)
    kelvin = [c + KELVIN for c in celsius]
    basis = [[1.0 - k / T0 for k in kelvin], [k / T0 for k in kelvin],
             [-thermal_voltage(k) * math.log(k / T0) for k in kelvin]]
    (vg0, vbe0, eta), residual = least_squares(basis, vbe)
    return {"vg0": vg0, "vbe0": vbe0, "eta": eta}, max(abs(r) for r in residual)


def vbe_model(parameters, kelvin):
    return (parameters["vg0"] - (parameters["vg0"] - parameters["vbe0"]) * kelvin / T0
            - parameters["eta"] * thermal_voltage(kelvin) * math.log(kelvin / T0))


# delta vbe = nf VT ln(64): one area ratio of 8 and one current ratio of 8
def fit_nf(celsius, dvbe):
    check_sweep(celsius, 5)
    ideal = [thermal_voltage(c + KELVIN) * LN64 for c in celsius]
    (nf,), residual = least_squares([ideal], dvbe)
    return nf, max(abs(r) for r in residual)


# square-law pair: F(x) = (x/2) sqrt(4 - x^2), fully switched at x = sqrt(2)
def square_law_inverse(fraction):
    if not -1.0 < fraction < 1.0:
        raise FitError(f"pair 2 asked for {fraction:.4f} of its tail")
    return math.copysign(math.sqrt(2.0 - 2.0 * math.sqrt(1.0 - fraction * fraction)), fraction)


# pair 1 in moderate inversion gives tanh(dvbe/v1) of its tail, which pair 2
# returns at x = X/v2 with ratio = m/k
def pair_output(dvbe, v1, v2, ratio):
    return v2 * square_law_inverse(ratio * math.tanh(dvbe / v1))


def fit_pairs_at(dvbe, output, ratio, start=(0.2, 0.9)):
    """v1 and v2 of one temperature's transfer curve by Gauss-Newton."""
    if len(dvbe) < 4:
        raise FitError(f"{len(dvbe)} points on a transfer curve, at least 4 needed")
    v1, v2 = start
    for _ in range(100):
        residual = [pair_output(d, v1, v2, ratio) - x for d, x in zip(dvbe, output)]
        step1, step2 = v1 * 1e-6, v2 * 1e-6
        column1 = [(pair_output(d, v1 + step1, v2, ratio) - pair_output(d, v1, v2, ratio)) / step1 for d in dvbe]
        column2 = [(pair_output(d, v1, v2 + step2, ratio) - pair_output(d, v1, v2, ratio)) / step2 for d in dvbe]
        delta, _ = least_squares([column1, column2], [-r for r in residual])
        v1, v2 = v1 + delta[0], v2 + delta[1]
        if v1 <= 0 or v2 <= 0:
            raise FitError("pair fit left its range")
        if abs(delta[0]) < 1e-9 * v1 and abs(delta[1]) < 1e-9 * v2:
            break
    else:
        raise FitError("pair fit did not converge")
    residual = [pair_output(d, v1, v2, ratio) - x for d, x in zip(dvbe, output)]
    return v1, v2, max(abs(r) for r in residual)


# v = v_0 (T/t0)^(exponent + curve ln(T/t0)), a power law whose exponent runs
# with temperature, linear in log space
def fit_power_law(celsius, values):
    if any(v <= 0 for v in values):
        raise FitError("power law of a value that is not positive")
    logs = [math.log((c + KELVIN) / T0) for c in celsius]
    basis = [[1.0] * len(logs), logs, [x * x for x in logs]]
    (log_scale, exponent, curve), _ = least_squares(basis, [math.log(v) for v in values])
    return math.exp(log_scale), exponent, curve


def power_law(scale, exponent, curve, kelvin):
    ratio = math.log(kelvin / T0)
    return scale * math.exp((exponent + curve * ratio) * ratio)


def fit_line(celsius, values):
    kelvin = [c + KELVIN - T0 for c in celsius]
    (intercept, slope), residual = least_squares([[1.0] * len(kelvin), kelvin], values)
    return intercept, slope, max(abs(r) for r in residual)


# a railed or dead loop under the test current gives points that no pair
# describes, so each point must lie in the working range and the fits must hold
# them within RESIDUAL_LIMIT (worst seen on the extracted core: 0.50 mV at hot)
DVBE_RANGE = (0.005, 0.25)
OUTPUT_RANGE = (0.01, 1.2)
RESIDUAL_LIMIT = 2e-3


def fit_transfer(curves, ratio):
    """Pair fits at each temperature of the transfer sweeps, then power laws in T.

    curves: {celsius: [(dvbe, vbg - vbe1), ...]}
    """
    if len(curves) < 4:
        raise FitError(f"transfer curves at {len(curves)} temperatures, at least 4 needed")
    for temperature, points in curves.items():
        for dvbe, output in points:
            if not (DVBE_RANGE[0] <= dvbe <= DVBE_RANGE[1] and OUTPUT_RANGE[0] <= output <= OUTPUT_RANGE[1]):
                raise FitError(f"transfer point at {temperature:g} C out of range: delta vbe {dvbe:.4f} V, vbg - vbe1 {output:.4f} V")
    celsius = sorted(curves)
    fitted, worst = [], 0.0
    for temperature in celsius:
        points = sorted(curves[temperature])
        v1, v2, residual = fit_pairs_at([p[0] for p in points], [p[1] for p in points], ratio)
        fitted.append((v1, v2))
        worst = max(worst, residual)
    if worst > RESIDUAL_LIMIT:
        raise FitError(f"pair fits leave {worst * 1e3:.2f} mV, more than {RESIDUAL_LIMIT * 1e3:g} mV")
    parameters = {}
    for index, name in enumerate(("v1", "v2")):
        scale, exponent, curve = fit_power_law(celsius, [f[index] for f in fitted])
        parameters |= {f"{name}_0": scale, f"{name}_exp": exponent, f"{name}_curve": curve}
    return parameters, worst


def gain_model(parameters, kelvin, dvbe):
    v1 = power_law(parameters["v1_0"], parameters["v1_exp"], parameters["v1_curve"], kelvin)
    v2 = power_law(parameters["v2_0"], parameters["v2_exp"], parameters["v2_curve"], kelvin)
    return pair_output(dvbe, v1, v2, parameters["ratio"]) / dvbe


def vref_model(parameters, celsius, vdd=None):
    kelvin = celsius + KELVIN
    dvbe = parameters["nf"] * thermal_voltage(kelvin) * LN64
    vref = vbe_model(parameters, kelvin) + gain_model(parameters, kelvin, dvbe) * dvbe
    vref += parameters["offset_0"] + parameters["offset_1"] * (kelvin - T0)
    if vdd is not None:
        vref += parameters["supply_gain"] * (vdd - parameters["vdd_0"])
    return vref


# wake-up: the bias crosses one half after t_delay, then the core settles with
# tau_core, so 50 % comes at t_delay + tau ln 2 and the 0.5 % band at t_delay + tau ln 200
def fit_wake(t_half, t_settle):
    if not 0 < t_half < t_settle:
        raise FitError(f"wake-up times out of order: 50 % at {t_half:g} s, settled at {t_settle:g} s")
    tau = (t_settle - t_half) / math.log(100.0)
    return {"t_delay": max(t_half - tau * math.log(2.0), 0.1 * t_half), "tau_core": tau}


# buffer: dc gain and unity-gain frequency from its loop, open-loop output
# resistance from the phase margin, the second pole being r_out with the load
def fit_buffer(dc_gain_db, ugf_hz, pm_deg, load):
    if not 0 < pm_deg < 90:
        raise FitError(f"buffer phase margin {pm_deg:g} deg outside the one-pole range")
    second_pole = ugf_hz / math.tan(math.radians(90.0 - pm_deg))
    return {"a0": 10 ** (dc_gain_db / 20.0), "f_unity": ugf_hz, "r_out": 1.0 / (2 * math.pi * second_pole * load)}


def write_parameters(path, parameters):
    lines = [f"{name} = {value:.10g}" for name, value in sorted(parameters.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def model_card(name, parameters, names):
    return f".model {name} sisgap " + " ".join(f"{key}={parameters[key]:.10g}" for key in names)
