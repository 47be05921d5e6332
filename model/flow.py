#!/usr/bin/env python3
"""sisgap model bench: block benches at the corner, the fit, then the model against the transistors."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import measure  # noqa: E402

OSDI = ROOT / "build" / "model" / "sisgap.osdi"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
LEAVES = ["sisgap_bias", "sisgap_core", "sisgap_gain", "sisgap_buffer"]
LOAD = 10e-12
SUPPLY_STEP = 0.3
WORKERS = 3
TIMEOUT = 1200
PULSE = 1e-6
VREF_BAND = (1.15, 1.27)
HOLD_RANGE = (-1.5, 0.45)

PARAMETERS = ["t0", "vg0", "vbe0", "eta", "nf", "v1_0", "v1_exp", "v1_curve", "v2_0", "v2_exp", "v2_curve", "ratio",
              "offset_0", "offset_1", "supply_gain", "vdd_0", "idd_0", "idd_1", "ipd",
              "t_delay", "tau_core", "hold_gain", "a0", "f_unity", "r_out"]


class BenchError(RuntimeError):
    pass


def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, HOME=str(folder), SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {TIMEOUT} s in {folder}") from None
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"^\s*error", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {folder}: " + "; ".join(errors[:3]))
    figures, gates = {}, []
    for line in done.stdout.splitlines():
        line = line.strip()
        if line.startswith("gate:"):
            gates.append(line)
        found = re.match(r"^(\w+) = (\S+)$", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    if gates:
        raise BenchError(f"{folder.name}: {gates[0]}")
    return figures


class Corner:
    """Decks of the project at one corner, on the netlists that signoff hands over."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd

    def deck(self, bench, vdd=None, schematic=False):
        lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
        body = [line for line in lines[1:] if not line.strip().lower().startswith(".include cells/")]
        text = [lines[0], self.header]
        if vdd is not None:
            text.append(f".param vdd={vdd}")
        if schematic:
            text += [f".include {ROOT / 'cells' / f'{leaf}.spice'}" for leaf in LEAVES]
        else:
            text.append(f".include {self.netlist}")
        text.append(f".include {ROOT / 'cells' / 'sisgap.spice'}")
        return "\n".join(text + body) + "\n"

    def run(self, bench, name=None, **options):
        folder = self.folder / (name or bench)
        figures = ngspice(folder, self.deck(bench, **options))

        # figures that the configuration takes from the measurement module after the deck
        if bench in measure.BENCHES:
            figures.update(measure.measure(bench, folder))
        return figures, folder


# transfer sweeps, one block of rows for each injected current, and the
# closed loop's own point at the same temperatures
def transfer_curves(folder):
    celsius, vbe1, vbe2, vbg, _ = fit.read_table(folder / "transfer.dat", 5)
    curves = {}
    for temperature, e1, e2, gate in zip(celsius, vbe1, vbe2, vbg):
        curves.setdefault(round(temperature, 6), []).append((e1 - e2, gate - e1))
    for temperature, e1, e2, gate in zip(*fit.read_table(folder / "pairs.dat", 4)):
        if round(temperature, 6) in curves:
            curves[round(temperature, 6)].append((e1 - e2, gate - e1))
    return curves


# ngspice runs of one corner, three at a time, each single-threaded in its own folder
def run_benches(corner):
    other = corner.vdd + SUPPLY_STEP if corner.vdd < 3.3 else corner.vdd - SUPPLY_STEP
    jobs = {
        "pairs": ("pairs", {}),
        "pnp": ("pnp", {}),
        "pnp_supply": ("pnp", {"vdd": other}),
        "ratios": ("ratios", {"schematic": True}),
        "tempco": ("tempco", {}),
        "supply": ("supply", {}),
        "wakeup": ("wakeup", {}),
        "pdpulse": ("pdpulse", {}),
        "buffer_loop": ("buffer_loop", {}),
    }
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(corner.run, bench, name=name, **options) for name, (bench, options) in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}
    return results, other


def fit_corner(corner, results, other):
    parameters = {"t0": fit.T0, "vdd_0": corner.vdd, "hold_gain": 0.0}
    report = {}
    figures = {name: result[0] for name, result in results.items()}
    folders = {name: result[1] for name, result in results.items()}

    # pnp pair: vbe1(T), delta vbe, buffer offset and supply current against temperature
    celsius, vbe1, vbe2, vbg, vref, idd = fit.read_table(folders["pnp"] / "pnp.dat", 6)
    vbe, report["vbe_residual_mv"] = fit.fit_vbe(celsius, vbe1)
    parameters.update(vbe)
    dvbe = [a - b for a, b in zip(vbe1, vbe2)]
    parameters["nf"], report["dvbe_residual_mv"] = fit.fit_nf(celsius, dvbe)
    parameters["offset_0"], parameters["offset_1"], _ = fit.fit_line(celsius, [r - g for r, g in zip(vref, vbg)])
    parameters["idd_0"], parameters["idd_1"], _ = fit.fit_line(celsius, idd)

    # the same sweep one supply step away gives the supply term
    moved = fit.read_table(folders["pnp_supply"] / "pnp.dat", 6)[4]
    if len(moved) != len(vref):
        raise BenchError("supply sweep has other temperatures")
    parameters["supply_gain"] = sum(b - a for a, b in zip(vref, moved)) / len(vref) / (other - corner.vdd)

    # mirror against tail ratio, from the schematic: device currents lose their names on extraction
    parameters["ratio"] = figures["ratios"]["m_on_side"] / figures["ratios"]["k"]

    # pair transfer curves, each temperature alone, then power laws
    pairs, worst = fit.fit_transfer(transfer_curves(folders["pairs"]), parameters["ratio"])
    parameters.update(pairs)
    report["pair_residual_mv"] = worst

    # buffer loop, power-down current and wake-up
    loop = figures["buffer_loop"]
    parameters.update(fit.fit_buffer(loop["dc_gain_db"], loop["ugf_khz"] * 1e3, loop["pm_deg"], LOAD))
    parameters["ipd"] = figures["supply"]["ipd_na"] * 1e-9
    time, vref_wake, pd = fit.read_table(folders["wakeup"] / "wakeup.dat", 3)
    edge = measure.midpoint_crossing(time, pd, rising=False)
    half = measure.crossing(time, vref_wake, 0.5 * vref_wake[-1], rising=True) - edge
    parameters.update(fit.fit_wake(half, figures["wakeup"]["t_wake_us"] * 1e-6))
    report["t_wake_us"] = figures["wakeup"]["t_wake_us"]
    report["t_wake_pulse_us"] = figures["pdpulse"]["t_wake_us"]

    for name in ("vbe_residual_mv", "dvbe_residual_mv", "pair_residual_mv"):
        report[name] *= 1e3
    return parameters, report


def model_deck(title, parameters, vdd, analysis, vectors, pd="0"):
    return "\n".join([
        title,
        fit.model_card("sisgap_fit", parameters, PARAMETERS),
        "nref vdd 0 pd vref sisgap_fit",
        f"vdd vdd 0 {vdd}",
        f"vpd pdin 0 {pd}",
        "rpd pdin pd 1k",
        f"cload vref 0 {LOAD}",
        ".control",
        f"pre_osdi {OSDI}",
        *analysis,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {vectors}",
        ".endc",
        ".end",
    ]) + "\n"


def model_temperature(folder, parameters, vdd):
    ngspice(folder / "model_temperature",
            model_deck("sisgap model against temperature", parameters, vdd,
                       ["dc temp -40 85 5"], "model.dat v(vref)"))
    return fit.read_table(folder / "model_temperature" / "model.dat", 2)


def model_wakeup(folder, parameters, vdd):
    ngspice(folder / "model_wakeup",
            model_deck("sisgap model wake-up", parameters, vdd,
                       ["tran 10n 65u"], "wakeup.dat v(vref) v(pd)",
                       pd=f"pwl(0 {vdd} 5u {vdd} 5.01u 0)"))
    time, vref, pd = fit.read_table(folder / "model_wakeup" / "wakeup.dat", 3)
    return measure.settling_time(time, vref, measure.midpoint_crossing(time, pd, rising=False))


# the pdpulse deck's PD waveform at its default pulse of 1 us
def model_pdpulse(folder, parameters, vdd, pulse=PULSE):
    edges = f"0 {vdd} 2u {vdd} 2.01u 0 40u 0 40.01u {vdd} {40e-6 + pulse:g} {vdd} {40.01e-6 + pulse:g} 0"
    ngspice(folder / "model_pdpulse",
            model_deck("sisgap model after a PD pulse", parameters, vdd,
                       [f"tran 10n {80e-6 + pulse:g}"], "pdpulse.dat v(vref) v(pd)", pd=f"pwl({edges})"))
    return measure.measure("pdpulse", folder / "model_pdpulse")["t_wake_us"] * 1e-6


# the bias node and the buffer round the corners of the fitted delay, so the
# delay is moved by secant steps until the model's own wake-up is within 2 %
def tune_wake(folder, parameters, vdd, target):
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} missing: make model")
    delay = parameters["t_delay"]
    miss = model_wakeup(folder, parameters, vdd) - target
    previous = None
    for _ in range(6):
        if abs(miss) <= 0.02 * target:
            return
        if previous is None or miss == previous[1]:
            step = -miss
        else:
            step = -miss * (delay - previous[0]) / (miss - previous[1])
        previous = (delay, miss)
        delay = max(delay + step, 0.2 * delay)
        parameters["t_delay"] = delay
        miss = model_wakeup(folder, parameters, vdd) - target
    raise BenchError(f"model wake-up still {miss * 1e6:.2f} us from the transistors' after six steps")


# a larger hold_gain wakes sooner after a short power-down and leaves the
# wake-up from a long one alone, so it is bisected until the model's wake-up
# after the pulse is within 2 % of the transistors'
def tune_hold(folder, parameters, vdd, target):
    low, high = HOLD_RANGE
    for _ in range(16):
        parameters["hold_gain"] = (low + high) / 2
        wake = model_pdpulse(folder, parameters, vdd)
        if abs(wake - target) <= 0.02 * target:
            return
        if wake > target:
            low = parameters["hold_gain"]
        else:
            high = parameters["hold_gain"]
    raise BenchError(f"model wake-up after the pulse still {(wake - target) * 1e6:.2f} us from the transistors' "
                     f"at hold_gain {parameters['hold_gain']:.3f}")


# records: supply steps over 10 ms, too long for the transistors, and a PD
# toggle train on the model and the transistors
SUPPLY_LEVELS = [3.3, 3.6, 3.0, 3.3, 3.0, 3.6, 3.3]
PD_OFF_WIDTHS = [0.1e-6, 0.2e-6, 1e-6, 5e-6, 10e-6, 0.1e-6, 0.2e-6, 1e-6, 5e-6, 10e-6]
PD_ON_TIME = 40e-6


def value_at(time, values, at):
    index = next(index for index, t in enumerate(time) if t >= at)
    if index == 0:
        return values[0]
    share = (at - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def record_steps(folder, parameters):
    period, edge = 1.5e-3, 1e-6
    points = ["0 3.3"]
    for index, (low, high) in enumerate(zip(SUPPLY_LEVELS, SUPPLY_LEVELS[1:]), 1):
        points += [f"{index * period:g} {low}", f"{index * period + edge:g} {high}"]
    stop = len(SUPPLY_LEVELS) * period
    ngspice(folder / "record_steps",
            model_deck("sisgap model, supply steps", parameters, f"pwl({' '.join(points)})",
                       [f"tran 1u {stop:g}"], "steps.dat v(vref) v(vdd)"))
    time, vref, vdd = fit.read_table(folder / "record_steps" / "steps.dat", 3)

    # settled value at the end of each level
    settled = []
    for index, level in enumerate(SUPPLY_LEVELS, 1):
        end = index * period - 1e-6
        settled.append((level, value_at(time, vref, end)))
    low = [v for level, v in settled if level == 3.0]
    high = [v for level, v in settled if level == 3.6]
    line = (sum(high) / len(high) - sum(low) / len(low)) / 0.6
    spread = max(v for _, v in settled) - min(v for _, v in settled)
    return {"line_mv_per_v": line * 1e3, "vref_spread_mv": spread * 1e3, "vref_min_v": min(vref[len(vref) // 10:])}


def pdtrain_waveform(vdd):
    edge, time_now = 10e-9, 5e-6
    points = [f"0 {vdd}", f"{time_now:g} {vdd}", f"{time_now + edge:g} 0"]
    falls = [time_now + edge / 2]
    for width in PD_OFF_WIDTHS:
        time_now += PD_ON_TIME
        points += [f"{time_now:g} 0", f"{time_now + edge:g} {vdd}"]
        time_now += width
        points += [f"{time_now:g} {vdd}", f"{time_now + edge:g} 0"]
        falls.append(time_now + edge / 2)
    return f"pwl({' '.join(points)})", falls, time_now + PD_ON_TIME


# each wake-up judged within its own on-time, against the value at its end
def train_wakes(path, falls):
    time, vref, _ = fit.read_table(path, 3)
    if not VREF_BAND[0] <= vref[-1] <= VREF_BAND[1]:
        raise BenchError(f"{path}: VREF ends at {vref[-1]:.4f} V, outside {VREF_BAND[0]} to {VREF_BAND[1]} V")
    wakes, overshoots = [], []
    for fall in falls:
        window = [(t, v) for t, v in zip(time, vref) if fall - 0.1e-6 <= t <= fall + PD_ON_TIME - 0.1e-6]
        times, values = [t for t, _ in window], [v for _, v in window]
        wakes.append(measure.settling_time(times, values, fall))
        overshoots.append(measure.overshoot_pct(times, values))
    return wakes, overshoots


# the same train on the model and on the transistors
def record_pdtrain(corner, folder, parameters):
    pd, falls, stop = pdtrain_waveform(corner.vdd)
    ngspice(folder / "record_pdtrain",
            model_deck("sisgap model, PD toggle train", parameters, corner.vdd,
                       [f"tran 10n {stop:g}"], "pdtrain.dat v(vref) v(pd)", pd=pd))
    model_wakes, model_overshoots = train_wakes(folder / "record_pdtrain" / "pdtrain.dat", falls)

    ngspice(folder / "record_pdtrain_transistors", "\n".join([
        "sisgap PD toggle train",
        corner.header,
        f".include {corner.netlist}",
        f".include {ROOT / 'cells' / 'sisgap.spice'}",
        f"vdd vdd 0 {corner.vdd}",
        f"vpd pdin 0 {pd}",
        "rpd pdin pd 1k",
        "xdut vdd 0 pd vref sisgap",
        f"cload vref 0 {LOAD}",
        ".control",
        "save v(vref) v(pd)",
        f"tran 10n {stop:g}",
        "linearize",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata pdtrain.dat v(vref) v(pd)",
        ".endc",
        ".end",
    ]) + "\n")
    wakes, overshoots = train_wakes(folder / "record_pdtrain_transistors" / "pdtrain.dat", falls)

    (folder / "pdtrain.dat").write_text(
        "off_time_us wake_model_us wake_transistors_us\n"
        + "".join(f"{off * 1e6:g} {m * 1e6:.3f} {t * 1e6:.3f}\n"
                  for off, m, t in zip([math.inf] + PD_OFF_WIDTHS, model_wakes, wakes)))
    return {"model_wake_worst_us": max(model_wakes) * 1e6, "model_wake_best_us": min(model_wakes) * 1e6,
            "model_overshoot_worst_pct": max(model_overshoots),
            "wake_worst_us": max(wakes) * 1e6, "wake_best_us": min(wakes) * 1e6,
            "overshoot_worst_pct": max(overshoots),
            "wake_difference_worst_us": max(abs(m - t) for m, t in zip(model_wakes, wakes)) * 1e6,
            "wakeups": len(wakes)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", choices=["steps", "pdtrain"], help="a long record on the fitted model instead of the comparison")
    options = parser.parse_args()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"error: {missing} not set; the model bench runs under signoff", file=sys.stderr)
        return 1

    try:
        corner = Corner(folder, header, netlist, vdd)
        results, other = run_benches(corner)
        parameters, report = fit_corner(corner, results, other)
        tune_wake(folder, parameters, vdd, report["t_wake_us"] * 1e-6)
        tune_hold(folder, parameters, vdd, report["t_wake_pulse_us"] * 1e-6)
        fit.write_parameters(folder / "model.params", parameters)
        if options.record == "steps":
            figures = record_steps(folder, parameters)
        elif options.record == "pdtrain":
            figures = record_pdtrain(corner, folder, parameters)
        else:
            figures = compare(folder, parameters, report, vdd)
    except (BenchError, fit.FitError, ValueError, KeyError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def compare(folder, parameters, report, vdd):
    """The model against the transistors of the tempco bench, at the same temperatures."""
    celsius, transistors = fit.read_table(folder / "tempco" / "tempco.dat", 2)
    model_celsius, model = model_temperature(folder, parameters, vdd)
    if [round(c, 6) for c in model_celsius] != [round(c, 6) for c in celsius]:
        raise BenchError("model and transistors ran at other temperatures")
    (folder / "model.dat").write_text(
        "temperature vref_model vref_transistors\n"
        + "".join(f"{c:g} {m:.9g} {t:.9g}\n" for c, m, t in zip(celsius, model, transistors)))

    error = max(abs(m - t) for m, t in zip(model, transistors))
    return {
        "model_vref_25c_v": model[celsius.index(25.0)],
        "model_tc_ppm": measure.box_tempco_ppm(celsius, model),
        "model_t_wake_us": model_wakeup(folder, parameters, vdd) * 1e6,
        "t_wake_us": report["t_wake_us"],
        "model_t_wake_pulse_us": model_pdpulse(folder, parameters, vdd) * 1e6,
        "t_wake_pulse_us": report["t_wake_pulse_us"],
        "vbe_fit_residual_mv": report["vbe_residual_mv"],
        "dvbe_fit_residual_mv": report["dvbe_residual_mv"],
        "pair_fit_residual_mv": report["pair_residual_mv"],
        "vref_error_mv": error * 1e3,
    }


if __name__ == "__main__":
    sys.exit(main())
