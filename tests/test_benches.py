import cmath
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
BENCHES = ROOT / "benches"
CASES = TESTS / "cases"

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
TIMEOUT = 60

# what the decks put around the cell
CLOAD = 10e-12
TEMPERATURES = range(-40, 90, 5)

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|no such command|is not a valid .* line, ignored|^\s*undefined parameter|unable to open input file"
    r"|^\s*too (few|many) parameters for subcircuit|^warning from checkvalid|^warning: (upper|lower) limit"
    r"|^warning : ic on non-existent node|^\s*\.?meas(ure)?\s+\w+\s+\S+.*failed!",
    re.IGNORECASE,
)

BASE = {
    "vref_nominal": 1.22,
    "bias_current": 2e-6,
    "bias_tc": 0,
    "bias_line_up": 0,
    "bias_line_down": 0,
    "start_current": 1e-9,
    "start_doubling": 1e9,
    "tail_vsg": 1.2,
    "tail1_vsd": 0.6,
    "tail2_vsd": 0.6,
    "tail_drift": 0,
    "pair_e1": 0.65,
    "pair_e2": 0.6,
    "pair_la": 1.2,
    "pair_lb": 1.2,
    "e1_slope": 0,
    "e1_curve": 0,
    "dvbe_slope": 0,
}
LOOP = {
    "core_gm": 1e-5,
    "core_r": 1e7,
    "core_c": 16e-12,
    "core_cin": 10e-15,
    "gain_gm": 3e-5,
    "gain_r": 1e6,
    "gain_c": 40e-15,
    "buffer_gm": 1e-5,
    "buffer_r": 1e7,
    "buffer_c": 16e-12,
    "buffer_cin": 0.1e-12,
    "output_gm": 1e-3,
    "output_r": 1e4,
    "output_c": 1e-12,
}
TEMPCO = {"vref_slope": 0, "vref_curve": 0}
WAKEUP = {"wake_tau": 1e-6, "wake_step": -1, "wake_floor": 0}
STARTUP = {"start_tau": 2e-6, "ramp": 10e-6}
PSRR = {"ripple_gain": 0.01, "ripple_pole": 1e3, "bias_line_up": 1e-2, "bias_line_down": 4e-3}
SUPPLY = {"supply_on": 25e-6, "supply_off": 50e-9, "vref_off": 0}
STEADY = {"source_resistor": 10e3}
RESTART = {"restart_tau": 20e-6}
NOISE = {
    "tail_voltage": 0.1,
    "bias_resistor": 20e3,
    "bias_mirror": 1.6,
    "vref_sensitivity": 0.05,
    "leg_current_ua": 1.275,
    "source_resistor": 10e3,
}
EMITTERS = {"pair_gain": 10, "gain_slope": 0, "gain_curve": 0, "e1_slope": -2e-3, "e1_curve": -5e-6, "dvbe_slope": 0.2e-3}
RATIOS = {
    "ratio_unit": 1e-6,
    "unit_tc": 3e-3,
    "ratio_k": 2,
    "k_tc": 1e-4,
    "m_on": 1.5,
    "m_off": 1.4,
    "m_tc": -2e-4,
    "pnp_ratio": 8,
}

# res_xhigh_po card of the kit, tnom 25 C
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
SHEET_TC1 = -1.47e-3
SHEET_TC1_PER_OHM = -5e-7
SHEET_TC2 = 2.7e-6

# lines of the kit's parameters_res_high.spice, and their sheet resistance at corner_factor 1
RESISTOR_PARAMETERS = [
    "* sheet resistances",
    ".param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*45.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)",
    ".param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)",
    ".param sw_poly_head_res = {1.0+corner_factor*0.125} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)",
    ".param sw_sky130_fd_pr__res_generic_m5_rs = {0.0275+corner_factor*0.0045000000000000005}",
]
CORNER = [".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1"]
CORNER_SHEET = 2300.0

RTC = {"vref_slope": 1e-4, "sheet_weight": 0.1, "sheet_nominal": CORNER_SHEET, "bias_tc": 2e-3}


class Run:
    def __init__(self, returncode, stdout, stderr):
        self.returncode = returncode
        self.stdout = stdout
        self.log = stdout + stderr
        self.errors = [line.strip() for line in self.log.splitlines() if ERROR.search(line)]
        self.gated = any(line.startswith("gate:") for line in stdout.splitlines())
        self.figures = {}
        self.garbled = []
        self.printed = set()
        for line in stdout.splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            self.printed.add(match[1].lower())
            if NUMBER.fullmatch(match[2]):
                self.figures.setdefault(match[1].lower(), []).append(float(match[2]))
            else:
                self.garbled.append(line.strip())

    def problems(self):
        found = [f"exit code {self.returncode}"] if self.returncode else []
        return found + self.errors + [f"unparsable: {line}" for line in self.garbled]

    def check(self):
        if problems := self.problems():
            pytest.fail("ngspice run failed:\n" + "\n".join(problems[:10]))

    def __getitem__(self, name):
        self.check()
        values = self.figures.get(name)
        assert values, f"no figure {name}"
        assert len(values) == 1, f"{name} printed {len(values)} times"
        return values[0]

    # printed at all, garbled or not
    def __contains__(self, name):
        return name in self.printed

    def series(self, name):
        self.check()
        for line in self.stdout.splitlines():
            words = line.strip().strip('"').split()
            if words[:2] == [name, "="]:
                return [float(word) for word in words[2:]]
        pytest.fail(f"no series {name}")


def compose(title, body, params):
    lines = [title, *(f'.include "{CASES / name}.spice"' for name in ("devices", params.pop("bias"), "core"))]
    lines += [f'.include "{CASES / name}.spice"' for name in params.pop("blocks")]
    lines += body
    if (temperature := params.pop("temperature")) is not None:
        lines.append(f".temp {temperature}")

    # the last .param wins, so the case's values go after the deck's own defaults
    lines.append(".param vdd=3.3")
    lines += [f".param {name}={value!r}" for name, value in params.items()]

    # ngspice can lose one of the last params defined twice unless more follow
    lines.append(".param " + " ".join(f"spare{index}=0" for index in range(100)))
    return "\n".join(lines + [".end"]) + "\n"


def run_text(deck, top=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with tempfile.TemporaryDirectory(prefix="sisgap_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "cells").mkdir()
        if top:
            shutil.copy(CASES / f"{top}.spice", folder / "cells" / "sisgap.spice")
        (folder / "run.sp").write_text(deck)

        # HOME too, so that no .spiceinit of the user is read
        environment = dict(os.environ, HOME=str(folder), SPICE_USERINIT_DIR=str(folder))
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                  capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            pytest.fail(f"ngspice ran past {TIMEOUT} s")
    return Run(done.returncode, done.stdout, done.stderr)


def simulate(bench, top=None, blocks=(), bias="bias", temperature=None, **params):
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    options = {"bias": bias, "blocks": blocks, "temperature": temperature}
    return run_text(compose(lines[0], body, BASE | params | options), top)


def probe(top, analysis, names, **params):
    body = [".include cells/sisgap.spice", "vdd vdd 0 {vdd}", "vpd pd 0 0", "xdut vdd 0 pd vref sisgap", ".control"]
    body += ["save " + " ".join(names.values()), analysis]
    for name, vector in names.items():
        body += [f"let {name} = {vector}", f'echo "{name} = $&{name}"']
    body.append(".endc")
    options = {"bias": "bias", "blocks": (), "temperature": None}
    return run_text(compose(f"{top} fake, {analysis}", body, BASE | params | options), top)


def device(path, quantity):
    return f"@m.xdut.xcore.{path}.msky130_fd_pr__pfet_g5v0d10v5[{quantity}]"


def box_ppm(values):
    return (max(values) - min(values)) / (sum(values) / len(values)) / 125 * 1e6


# harness

def test_harness_rejects_error_line():
    with pytest.raises(pytest.fail.Exception):
        Run(0, "tc_ppm = 12.5\nError: RHS \"x\" invalid\n", "")["tc_ppm"]


def test_harness_rejects_exit_code():
    with pytest.raises(pytest.fail.Exception):
        Run(1, "tc_ppm = 12.5\n", "")["tc_ppm"]


@pytest.mark.parametrize("value", ["", "nan", "$&tc", "12.5.1"])
def test_harness_rejects_unparsable_figure(value):
    with pytest.raises(pytest.fail.Exception):
        Run(0, f"vref_v = 1.22\ntc_ppm = {value}\n", "")["vref_v"]


# an empty value behind an open gate is still a printed figure
def test_harness_counts_empty_figure():
    run = Run(0, "pm_deg = \n", "")
    assert "pm_deg" in run and run.problems()


def test_harness_needs_ngspice(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(pytest.fail.Exception):
        simulate("tempco", "tempco", **TEMPCO)


# tempco

def tempco_vref(slope, curve, nominal=1.22):
    return [nominal + slope * (temp - 27) + curve * (temp - 27) ** 2 for temp in TEMPERATURES]


@pytest.mark.parametrize("slope, curve", [(60e-6, 0), (-40e-6, 0), (0, -3e-6)], ids=["rising", "falling", "parabola"])
def test_tempco_box(slope, curve):
    bias_tc = 2e-3
    run = simulate("tempco", "tempco", vref_slope=slope, vref_curve=curve, bias_tc=bias_tc)
    assert run["points"] == 26
    assert run["tc_ppm"] == pytest.approx(box_ppm(tempco_vref(slope, curve)), rel=2e-3)

    # index 13 is 25 C, and the bias slope tells it from its neighbours
    assert run["vref_25c_v"] == pytest.approx(tempco_vref(slope, curve)[13], abs=1e-5)
    assert run["ibias_25c_ua"] == pytest.approx(BASE["bias_current"] * (1 + bias_tc * (25 - 27)) * 1e6, rel=1e-4)


# every case leaves all but one gated quantity in band, and that one only at one end of the sweep
TEMPCO_GATES = {
    "vref_high_hot": {"vref_slope": 1e-3},
    "vref_high_cold": {"vref_slope": -1e-3},
    "vref_low_cold": {"vref_nominal": 1.16, "vref_slope": 0.5e-3},
    "vref_low_hot": {"vref_nominal": 1.16, "vref_slope": -0.5e-3},
    "bias_low_cold": {"bias_tc": 8e-3},
    "bias_low_hot": {"bias_tc": -8e-3},
    "bias_high_hot": {"bias_current": 2.5e-6, "bias_tc": 6e-3},
    "bias_high_cold": {"bias_current": 2.5e-6, "bias_tc": -6e-3},
    "start_high_hot": {"start_doubling": 10},
    "start_high_cold": {"start_doubling": -10},
}


@pytest.mark.parametrize("case", TEMPCO_GATES)
def test_tempco_gate(case):
    run = simulate("tempco", "tempco", **(TEMPCO | TEMPCO_GATES[case]))
    run.check()
    assert "vref_min_v" in run and run.gated
    assert "tc_ppm" not in run and "tail_margin_min_v" not in run


@pytest.mark.parametrize("drift", [2e-3, -2e-3], ids=["worst_cold", "worst_hot"])
def test_tempco_tail_margin(drift):
    params = TEMPCO | {"tail2_vsd": 0.5, "tail_drift": drift}
    sweep = probe("tempco", "dc temp -40 85 5", {"vds": device("xt2a", "vds"), "vdsat": device("xt2a", "vdsat")}, **params)
    margins = [abs(vds) - abs(vdsat) for vds, vdsat in zip(sweep.series("vds"), sweep.series("vdsat"))]
    assert len(margins) == 26
    run = simulate("tempco", "tempco", **params)
    assert run["tail_margin_min_v"] == pytest.approx(min(margins), abs=1e-4)


# wakeup
# the fake answers PD low only, so a deck timing the wrong edge sees no settling

@pytest.mark.parametrize("step", [-1, 0.1], ids=["rising", "overshoot"])
def test_wakeup_time(step):
    tau = 1e-6
    run = simulate("wakeup", "wakeup", **(WAKEUP | {"wake_tau": tau, "wake_step": step}))

    # the deck rounds up to its 10 ns grid
    assert run["t_wake_us"] == pytest.approx(tau * math.log(abs(step) / 0.005) * 1e6, abs=0.02)


def test_wakeup_unsettled():
    run = simulate("wakeup", "wakeup", **(WAKEUP | {"wake_tau": 20e-6}))
    run.check()
    assert 1.15 < run["vref_v"] < 1.27 and run.gated
    assert "t_wake_us" not in run


# vref sampled just before the PD edge must be below 10 mV
@pytest.mark.parametrize("floor", [0.006, 0.019], ids=["off", "not_off"])
def test_wakeup_edge(floor):
    run = simulate("wakeup", "wakeup", **(WAKEUP | {"wake_floor": floor}))
    run.check()
    if floor < 0.01:
        expected = WAKEUP["wake_tau"] * math.log(1 / 0.005) * 1e6
        assert run["t_wake_us"] == pytest.approx(expected, abs=0.02)
    else:
        assert 1.15 < run["vref_v"] < 1.27 and run.gated
        assert "t_wake_us" not in run


def test_wakeup_already_on():
    run = simulate("wakeup", "steady", **STEADY)
    run.check()
    assert run["vref_v"] == pytest.approx(BASE["vref_nominal"], abs=1e-4) and run.gated
    assert "t_wake_us" not in run


# startup

@pytest.mark.parametrize("ramp", [10e-6, 1e-6, 1e-3])
def test_startup_settling(ramp):
    tau = STARTUP["start_tau"]

    # a first-order lag behind a linear ramp is off by tau / ramp * (1 - exp(-ramp / tau)) at the ramp end
    error = tau / ramp * (1 - math.exp(-ramp / tau))
    expected = max(0, tau * math.log(error / 0.005))
    run = simulate("startup", "startup", **(STARTUP | {"ramp": ramp}))
    assert run["t_settle_us"] == pytest.approx(expected * 1e6, abs=0.02)


def test_startup_gate():
    run = simulate("startup", "startup", **(STARTUP | {"start_current": 30e-9}))
    run.check()
    assert run["istart_na"] == pytest.approx(30, rel=0.01) and run.gated
    assert "t_settle_us" not in run


# psrr

def test_psrr():
    run = simulate("psrr", "psrr", **PSRR)
    gain = PSRR["ripple_gain"] / abs(1 + 1j * 1e3 / PSRR["ripple_pole"])
    assert run["psrr_db"] == pytest.approx(-20 * math.log10(gain), abs=0.05)


# the fake's bias current has one slope above the supply and another below, and
# the slope on the side the deck must step to always reads 0.4 %/V
# 3.25 V itself is left out because v(vdd) comes out one ulp above the source value
PSRR_LINES = {
    "down_falling": (3.3, 1e-2, 4e-3),
    "down_rising": (3.3, 1e-2, -4e-3),
    "down_above_threshold": (3.26, 1e-2, 4e-3),
    "up_below_threshold": (3.24, 4e-3, 1e-2),
    "up_falling": (3.0, -4e-3, 1e-2),
}


@pytest.mark.parametrize("case", PSRR_LINES)
def test_psrr_line(case):
    supply, up, down = PSRR_LINES[case]
    run = simulate("psrr", "psrr", **(PSRR | {"vdd": supply, "bias_line_up": up, "bias_line_down": down}))
    assert run["ibias_line_pct_per_v"] == pytest.approx(0.4, rel=1e-3)


def test_psrr_gate():
    run = simulate("psrr", "psrr", **(PSRR | {"start_current": 30e-9}))
    run.check()
    assert run.gated
    assert "psrr_db" not in run and "ibias_line_pct_per_v" not in run


# supply

def test_supply():
    run = simulate("supply", "supply", **SUPPLY)
    assert run["idd_ua"] == pytest.approx(SUPPLY["supply_on"] * 1e6, rel=1e-3)
    assert run["ipd_na"] == pytest.approx(SUPPLY["supply_off"] * 1e9, rel=1e-3)


def test_supply_gate_enabled():
    run = simulate("supply", "supply", **(SUPPLY | {"vref_nominal": 1.30}))
    run.check()
    assert run["ipd_na"] == pytest.approx(SUPPLY["supply_off"] * 1e9, rel=1e-3) and run.gated
    assert "idd_ua" not in run


def test_supply_gate_power_down():
    run = simulate("supply", "supply", **(SUPPLY | {"vref_off": 0.02}))
    run.check()
    assert run["idd_ua"] == pytest.approx(SUPPLY["supply_on"] * 1e6, rel=1e-3) and run.gated
    assert "ipd_na" not in run


# loops

def two_pole(gain, first, second):
    loop = lambda frequency: gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    low, high = 10.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 20 * math.log10(gain), low / 1e3, 180 + math.degrees(cmath.phase(loop(low)))


def pole(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


# the second pole carries the input capacitance of the block it drives
def core_expected(values):
    gain = values["core_gm"] * values["core_r"] * values["gain_gm"] * values["gain_r"]
    return two_pole(gain, pole(values["core_r"], values["core_c"]), pole(values["gain_r"], values["gain_c"] + values["core_cin"]))


def buffer_expected(values):
    gain = values["buffer_gm"] * values["buffer_r"] * values["output_gm"] * values["output_r"]
    load = values["output_c"] + CLOAD + values["buffer_cin"]
    return two_pole(gain, pole(values["buffer_r"], values["buffer_c"]), pole(values["output_r"], load))


LOOPS = {"core_loop": core_expected, "buffer_loop": buffer_expected}


@pytest.mark.parametrize("bench", LOOPS)
def test_loop(bench):
    dc_gain, ugf, margin = LOOPS[bench](LOOP)
    run = simulate(bench, blocks=("loop",), **LOOP)
    assert run["dc_gain_db"] == pytest.approx(dc_gain, abs=0.05)
    assert run["ugf_khz"] == pytest.approx(ugf, rel=0.01)
    assert run["pm_deg"] == pytest.approx(margin, abs=0.5)


# dominant pole near 1 Hz, well above the first point of the sweep
@pytest.mark.parametrize("bench", LOOPS)
def test_loop_low_pole(bench):
    values = LOOP | {"core_c": 16e-9, "buffer_c": 16e-9}
    dc_gain, ugf, margin = LOOPS[bench](values)
    run = simulate(bench, blocks=("loop",), **values)
    assert run["ugf_khz"] == pytest.approx(ugf, rel=0.01)
    assert run["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert run["dc_gain_db"] == pytest.approx(dc_gain, abs=0.05)


@pytest.mark.parametrize("bench", LOOPS)
def test_loop_gate(bench):
    run = simulate(bench, blocks=("loop",), **(LOOP | {"bias_current": 1e-6}))
    run.check()
    assert run.gated
    assert "pm_deg" not in run and "ugf_khz" not in run


@pytest.mark.parametrize("bench", LOOPS)
def test_loop_below_unity(bench):
    values = LOOP | {"gain_gm": 1e-9, "output_gm": 1e-8}
    dc_gain, _, _ = LOOPS[bench](values)
    run = simulate(bench, blocks=("loop",), **values)
    assert run.figures["dc_gain_db"] == [pytest.approx(dc_gain, abs=0.05)]
    assert any("failed" in error for error in run.errors)
    assert run.returncode or "pm_deg" not in run


# noise

def noise_expected(values, celsius):
    kelvin = celsius + KELVIN

    # 4kTR through the pole of the output resistor and the load, over the deck's band
    resistance = values["source_resistor"]
    corner = pole(resistance, CLOAD)
    power = 4 * BOLTZMANN * kelvin * resistance * corner * (math.atan(1e5 / corner) - math.atan(10 / corner))
    simulated = math.sqrt(power) * 1e6

    # bias resistor noise over the loop voltage, through vref's log sensitivity to the bias current
    density = math.sqrt(4 * BOLTZMANN * kelvin * values["bias_resistor"]) / values["tail_voltage"]
    resistor = abs(values["vref_sensitivity"]) * density * math.sqrt(100e3 - 10) * 1e6
    return simulated, resistor


@pytest.mark.parametrize("sensitivity, celsius", [(0.05, 27), (-0.05, 27), (0.05, 85)], ids=["rising", "falling", "hot"])
def test_noise(sensitivity, celsius):
    values = NOISE | {"vref_sensitivity": sensitivity}
    simulated, resistor = noise_expected(values, celsius)
    temperature = None if celsius == 27 else celsius
    run = simulate("noise", "noise", bias="bias_triode", temperature=temperature, **values)
    assert run["vn_sim_uvrms"] == pytest.approx(simulated, rel=0.01)
    assert run["vn_res_uvrms"] == pytest.approx(resistor, rel=1e-3)
    assert run["vn_uvrms"] == pytest.approx(math.hypot(simulated, resistor), rel=0.01)


NOISE_GATES = {
    "vref_high": {"vref_nominal": 1.30},
    "bias_low": {"bias_mirror": 0.8},
    "start_high": {"start_current": 30e-9},
}


@pytest.mark.parametrize("case", NOISE_GATES)
def test_noise_gate(case):
    run = simulate("noise", "noise", bias="bias_triode", **(NOISE | NOISE_GATES[case]))
    run.check()
    assert "vn_sim_uvrms" in run and "vn_res_uvrms" in run and run.gated
    assert "vn_uvrms" not in run


# no bias current, so the sensitivity is 0 / 0 and the ungated resistor term errors out
def test_noise_dead_reference():
    run = simulate("noise", "noise", bias="bias_triode",
                   **(NOISE | {"vref_nominal": 0, "bias_mirror": 0, "start_current": 0}))
    assert "vn_uvrms" not in run and run.gated


def test_noise_missing_triode():
    run = simulate("noise", "noise", **NOISE)
    assert any("xmtri" in error for error in run.errors)
    assert "vn_uvrms" not in run and run.gated


# dc margins, worse device first and second

DC_ORDERS = {
    "first_worse": {"tail1_vsd": 0.45, "tail2_vsd": 0.7, "pair_la": 1.3, "pair_lb": 1.2},
    "second_worse": {"tail1_vsd": 0.75, "tail2_vsd": 0.5, "pair_la": 1.2, "pair_lb": 1.4},
}


@pytest.mark.parametrize("order", DC_ORDERS)
def test_dc_margins(order):
    params = DC_ORDERS[order]
    names = {"t1_vds": device("xt1", "vds"), "t1_vdsat": device("xt1", "vdsat"),
             "t2_vds": device("xt2a", "vds"), "t2_vdsat": device("xt2a", "vdsat"),
             "m1a_vth": device("xm1a", "vth"), "m1b_vth": device("xm1b", "vth")}
    point = probe("dc", "op", names, **params)
    values = BASE | params
    tails = [abs(point[f"{tail}_vds"]) - abs(point[f"{tail}_vdsat"]) for tail in ("t1", "t2")]

    # pair 1 saturates while its drain stays below gate + |vth|, and xm1a has its gate on e2
    drains = [values["pair_e2"] + abs(point["m1a_vth"]) - values["pair_la"],
              values["pair_e1"] + abs(point["m1b_vth"]) - values["pair_lb"]]
    worse = 0 if order == "first_worse" else 1
    assert tails[worse] < tails[1 - worse] - 0.05 and drains[worse] < drains[1 - worse] - 0.05

    run = simulate("dc", "dc", **params)
    assert run["tail_margin_v"] == pytest.approx(tails[worse], abs=1e-4)
    assert run["pair1_drain_margin_v"] == pytest.approx(drains[worse], abs=1e-4)
    assert run["vref"] == pytest.approx(BASE["vref_nominal"], abs=1e-4)


def test_dc_gate():
    run = simulate("dc", "dc", vref_nominal=1.30)
    run.check()
    assert run.gated
    assert "vref" not in run and "tail_margin_v" not in run and "pair1_drain_margin_v" not in run


# restart from vbg at vbe1

# a core that never leaves vbe1 still gets its figure, for the spec row to fail
@pytest.mark.parametrize("tau", [20e-6, 1.0], ids=["recovers", "stuck"])
def test_restart(tau):
    expected = BASE["vref_nominal"] + (0.68 - BASE["vref_nominal"]) * math.exp(-80e-6 / tau)
    run = simulate("restart", "restart", restart_tau=tau)
    assert run["vref"] == pytest.approx(expected, abs=2e-5)


RESTART_GATES = {
    "bias_low": {"bias_current": 1e-6},
    "bias_high": {"bias_current": 3.5e-6},
    "start_high": {"start_current": 30e-9},
}


@pytest.mark.parametrize("case", RESTART_GATES)
def test_restart_gate(case):
    run = simulate("restart", "restart", **(RESTART | RESTART_GATES[case]))
    run.check()
    assert "vref_v" in run and run.gated
    assert "vref" not in run


# pnp pair and realised gain

def emitters(values, celsius):
    offset = celsius - 27
    vbe1 = values["pair_e1"] + values["e1_slope"] * offset + values["e1_curve"] * offset ** 2
    dvbe = values["pair_e1"] - values["pair_e2"] + values["dvbe_slope"] * offset
    gain = values["pair_gain"] * (1 + values["gain_slope"] * offset + values["gain_curve"] * offset ** 2)
    return vbe1, dvbe, gain


# vbe1 bows, so a one-sided slope would be off by about 1 %
def test_pnp():
    values = BASE | EMITTERS
    vbe1, dvbe, _ = emitters(values, 25)
    vbe1_slope = (emitters(values, 30)[0] - emitters(values, 20)[0]) / 10
    dvbe_slope = (emitters(values, 30)[1] - emitters(values, 20)[1]) / 10
    gain = -vbe1_slope / dvbe_slope

    run = simulate("pnp", "emitters", **EMITTERS)
    assert run["vbe1_v"] == pytest.approx(vbe1, abs=1e-5)
    assert run["vbe1_cold_v"] == pytest.approx(emitters(values, -40)[0], abs=1e-5)
    assert run["vbe1_hot_v"] == pytest.approx(emitters(values, 85)[0], abs=1e-5)
    assert run["vbe1_slope_mv_per_k"] == pytest.approx(vbe1_slope * 1e3, rel=1e-4)
    assert run["dvbe_mv"] == pytest.approx(dvbe * 1e3, rel=1e-4)
    assert run["dvbe_slope_mv_per_k"] == pytest.approx(dvbe_slope * 1e3, rel=1e-4)
    assert run["g_zero_tc"] == pytest.approx(gain, rel=1e-4)
    assert run["vref_zero_tc_v"] == pytest.approx(vbe1 + gain * dvbe, rel=1e-5)


# the gain peaks near 52 C, inside the sweep
def test_pairs():
    params = EMITTERS | {"gain_slope": 1e-4, "gain_curve": -2e-6}
    values = BASE | params
    gains = [emitters(values, celsius)[2] for celsius in TEMPERATURES]
    _, dvbe, gain = emitters(values, 25)

    run = simulate("pairs", "emitters", **params)
    assert run["g"] == pytest.approx(gain, rel=1e-5)
    assert run["g_cold"] == pytest.approx(gains[0], rel=1e-5)
    assert run["g_hot"] == pytest.approx(gains[-1], rel=1e-5)
    assert run["g_drift_pct"] == pytest.approx((max(gains) - min(gains)) / gain * 100, rel=1e-3)
    assert run["pair2_input_v"] == pytest.approx(gain * dvbe, rel=1e-5)


# current ratios

def test_ratios():
    values = RATIOS
    k = [values["ratio_k"] * (1 + values["k_tc"] * (celsius - 27)) for celsius in TEMPERATURES]
    m_on = [values["m_on"] * (1 + values["m_tc"] * (celsius - 27)) for celsius in TEMPERATURES]

    run = simulate("ratios", "ratios", **RATIOS)
    assert run["it1_ua"] == pytest.approx(values["ratio_unit"] * (1 + values["unit_tc"] * (25 - 27)) * 1e6, rel=1e-4)
    assert run["k"] == pytest.approx(k[13], rel=1e-4)
    assert run["k_spread_pct"] == pytest.approx((max(k) - min(k)) / k[13] * 100, rel=1e-3)
    assert run["m_on_side"] == pytest.approx(m_on[13], rel=1e-4)
    assert run["m_off_side"] == pytest.approx(values["m_off"], rel=1e-4)
    assert run["m_spread_pct"] == pytest.approx((max(m_on) - min(m_on)) / m_on[13] * 100, rel=1e-3)
    assert run["pnp_source_unit_ratio"] == pytest.approx(values["pnp_ratio"], rel=1e-4)


# tempco with the resistor coefficient restored

def rtc_script():
    spec = importlib.util.spec_from_file_location("tempco_rtc", BENCHES / "tempco_rtc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_rtc_scaled_parameters(tmp_path):
    source = tmp_path / "parameters_res_high.spice"
    source.write_text("\n".join(RESISTOR_PARAMETERS) + "\n")
    lines = rtc_script().scaled_parameters(source).splitlines()

    # the kit's gauss term has a zero nominal, so nothing is lost by dropping it
    expected = list(RESISTOR_PARAMETERS)
    expected[2] = f".param {SHEET} = {{(2000.0+corner_factor*300.0)*rtc_scale}}"
    assert lines[:len(expected)] == expected
    assert [line for line in lines[len(expected):] if line.strip()] == [".param rtc_scale = 1"]


def test_rtc_sheet_missing(tmp_path):
    source = tmp_path / "parameters_res_high.spice"
    source.write_text("\n".join(line for line in RESISTOR_PARAMETERS if f"{SHEET} " not in line) + "\n")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(CORNER + [f".include {source}"]) + "\n")
    environment = dict(os.environ, HOME=str(tmp_path), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(tmp_path / "netlist.spice"))
    done = subprocess.run([sys.executable, str(BENCHES / "tempco_rtc.py")], env=environment,
                          capture_output=True, text=True, timeout=TIMEOUT)
    assert done.returncode != 0 and SHEET in done.stderr
    assert not (tmp_path / "run.sp").exists()


@pytest.mark.parametrize("count", [0, 2])
def test_rtc_header_files(tmp_path, monkeypatch, count):
    includes = []
    for corner in ("nom", "high")[:count]:
        source = tmp_path / f"parameters_res_{corner}.spice"
        source.write_text("\n".join(RESISTOR_PARAMETERS) + "\n")
        includes.append(f".include {source}")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(CORNER + includes) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    assert rtc_script().main() != 0
    assert not (tmp_path / "run.sp").exists()


def run_rtc(folder, **params):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    source = folder / "parameters_res_high.spice"
    source.write_text("\n".join(RESISTOR_PARAMETERS) + "\n")
    values = BASE | params
    header = folder / "header.spice"
    header.write_text("\n".join(CORNER + [f".include {source}", ".param vdd=3.3"]
                                + [f".param {name}={value!r}" for name, value in values.items()]) + "\n")
    netlist = folder / "netlist.spice"
    netlist.write_text("".join(f'.include "{CASES / name}.spice"\n' for name in ("devices", "bias", "rtc")))

    # the script adds the project's own top, which wires the fake blocks
    environment = dict(os.environ, HOME=str(folder), SPICE_USERINIT_DIR=str(folder), SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    done = subprocess.run([sys.executable, str(BENCHES / "tempco_rtc.py")], env=environment,
                          capture_output=True, text=True, timeout=TIMEOUT)
    log = folder / "run.log"
    return Run(done.returncode, done.stdout, done.stderr + (log.read_text() if log.exists() else ""))


def rtc_vref(values):
    tc1 = SHEET_TC1 + SHEET_TC1_PER_OHM * CORNER_SHEET
    vref = []
    for celsius in TEMPERATURES:
        scale = 1 + tc1 * (celsius - 25) + SHEET_TC2 * (celsius - 25) ** 2
        vref.append(values["vref_nominal"] + values["vref_slope"] * (celsius - 27) + values["sheet_weight"] * (scale - 1))
    return vref


def test_rtc_box(tmp_path):
    values = BASE | RTC
    vref = rtc_vref(values)
    run = run_rtc(tmp_path, **RTC)
    assert run["tc_ppm"] == pytest.approx(box_ppm(vref), rel=1e-4)
    assert run["vref_25c_v"] == pytest.approx(vref[13], abs=1e-5)
    assert run["vref_min_v"] == pytest.approx(min(vref), abs=1e-5)
    assert run["vref_max_v"] == pytest.approx(max(vref), abs=1e-5)
    bias = [values["bias_current"] * (1 + values["bias_tc"] * (celsius - 27)) * 1e6 for celsius in TEMPERATURES]
    assert run["ibias_cold_ua"] == pytest.approx(bias[0], rel=1e-4)
    assert run["ibias_hot_ua"] == pytest.approx(bias[-1], rel=1e-4)


def test_rtc_gate(tmp_path):
    run = run_rtc(tmp_path, **(RTC | {"start_current": 30e-9}))
    run.check()
    assert "vref_min_v" in run and run.gated
    assert "tc_ppm" not in run


# a missing start-up device must void the gated figure, and the
# checkvalid warning it raises must void the run as well

MISSING_START = {
    "tempco": ("tc_ppm", dict(top="tempco", **TEMPCO)),
    "wakeup": ("t_wake_us", dict(top="wakeup", **WAKEUP)),
    "startup": ("t_settle_us", dict(top="startup", **STARTUP)),
    "psrr": ("psrr_db", dict(top="psrr", **PSRR)),
    "supply": ("idd_ua", dict(top="supply", **SUPPLY)),
    "dc": ("vref", dict(top="dc")),
    "restart": ("vref", dict(top="restart", **RESTART)),
    "core_loop": ("pm_deg", dict(blocks=("loop",), **LOOP)),
    "buffer_loop": ("pm_deg", dict(blocks=("loop",), **LOOP)),
}


@pytest.mark.parametrize("bench", MISSING_START)
def test_missing_start_device(bench):
    figure, params = MISSING_START[bench]
    run = simulate(bench, bias="bias_no_start", **params)
    assert figure not in run and run.gated
    assert any("xmstart" in error for error in run.errors)
    with pytest.raises(pytest.fail.Exception):
        run.check()
