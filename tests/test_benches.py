import cmath
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
BENCHES = ROOT / "benches"
CASES = TESTS / "cases"
CONFIG = ROOT / "signoff" / "sisgap.toml"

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
    "tail_vsg": 1.15,
    "tail1_vsd": 0.6,
    "tail2_vsd": 0.6,
    "tail_drift": 0,
    "pair_e1": 0.65,
    "pair_e2": 0.6,
    "pair_s1": 1.8,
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
SMOOTH = {"jump": 0, "jump_temp": 0, "second_jump": 0, "second_jump_temp": 0,
          "gap": 0, "gap_temp": 0, "second_gap": 0, "second_gap_temp": 0}
TEMPCO = {"vref_slope": 0, "vref_curve": 0} | SMOOTH
WAKEUP = {"wake_tau": 1e-6, "wake_step": -1, "wake_floor": 0, "vbg_fraction": 0.98,
          "disturb": 0, "disturb_from": 0, "disturb_to": 0, "creep": 0, "creep_from": 0}
STARTUP = {"start_tau": 2e-6, "ramp": 10e-6, "start_step": -1, "glitch_level": 0, "glitch_from": 0, "glitch_to": 0}
PSRR = {"ripple_gain": 0.01, "ripple_pole": 1e3, "bias_line_up": 1e-2, "bias_line_down": 4e-3}
SUPPLY = {"supply_on": 25e-6, "supply_off": 50e-9, "supply_vih": 80e-9, "vref_off": 0, "vref_vih": 4e-3, "pd_threshold": 0.5}
STEADY = {"source_resistor": 10e3}
RESTART = {"restart_tau": 20e-6}
PDPULSE = WAKEUP | {"wake_step": 0.1, "pulse": 1e-6}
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

RTC = {"vref_slope": 1e-4, "sheet_weight": 0.1, "sheet_nominal": CORNER_SHEET, "bias_tc": 2e-3} | SMOOTH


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


# the step that signoff runs after a deck, by the deck's name
def posts():
    benches = tomllib.loads(CONFIG.read_text())["bench"]
    return {Path(bench["deck"]).stem: bench["post"] for bench in benches if "deck" in bench and "post" in bench}


POSTS = posts()


def run_text(deck, top=None, cell="sisgap", post=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with tempfile.TemporaryDirectory(prefix="sisgap_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "cells").mkdir()
        if top:
            shutil.copy(CASES / f"{top}.spice", folder / "cells" / f"{cell}.spice")
        (folder / "run.sp").write_text(deck)

        # HOME too, so that no .spiceinit of the user is read
        environment = dict(os.environ, HOME=str(folder), SPICE_USERINIT_DIR=str(folder))
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                  capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            pytest.fail(f"ngspice ran past {TIMEOUT} s")
        if post is None:
            return Run(done.returncode, done.stdout, done.stderr)

        # as signoff runs it: from the project's root, on the deck's run.log and vector files
        (folder / "run.log").write_text(done.stdout + done.stderr)
        after = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], cwd=ROOT,
                               env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True, timeout=TIMEOUT)
    return Run(done.returncode or after.returncode, done.stdout + after.stdout, done.stderr + after.stderr)


def simulate(bench, top=None, blocks=(), bias="bias", temperature=None, cell="sisgap", **params):
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    options = {"bias": bias, "blocks": blocks, "temperature": temperature}
    return run_text(compose(lines[0], body, BASE | params | options), top, cell, POSTS.get(bench))


# one kit device alone at set terminal voltages, on the fake models, source and bulk tied
def lone_pfet(width, gate, source, drain, analysis="op"):
    names = {quantity: f"@m.xlone.msky130_fd_pr__pfet_g5v0d10v5[{quantity}]" for quantity in ("vds", "vdsat", "vth")}
    area, perimeter = 0.29 * width, 2 * width + 0.58
    lines = [f"lone pfet W={width} L=16", f'.include "{CASES / "devices.spice"}"',
             f"vsource s 0 {source}", f"vgate g 0 {gate}", f"bdrain d 0 v = {drain}",
             f"xlone d g s s sky130_fd_pr__pfet_g5v0d10v5 w={width} l=16 ad={area} as={area} pd={perimeter} ps={perimeter}",
             ".control", "save " + " ".join(names.values()), analysis]
    for name, vector in names.items():
        lines += [f"let {name} = {vector}", f'echo "{name} = $&{name}"']
    return run_text("\n".join(lines + [".endc", ".end"]) + "\n")


# saturation margin of a tail unit, its source on the 3.3 V supply
# tail_vsg is kept off the fake vbp's 1.2 V, so that a probe gate on vbp reads wrong
def tail_margins(values, vsd, analysis="op"):
    unit = lone_pfet(160, 3.3 - values["tail_vsg"], 3.3, f"3.3 - ({vsd})", analysis)
    return [abs(vds) - abs(vdsat) for vds, vdsat in zip(unit.series("vds"), unit.series("vdsat"))]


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


# a post step that fails voids the run, as it does in signoff
def test_harness_post_failure():
    deck = 'no vector file\nr1 a 0 1k\n.control\necho "vref_v = 1.2"\n.endc\n.end\n'
    run = run_text(deck, post=POSTS["tempco"])
    assert run.returncode and any("tempco.dat" in error for error in run.errors)
    with pytest.raises(pytest.fail.Exception):
        run["vref_v"]


def test_harness_needs_ngspice(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(pytest.fail.Exception):
        simulate("tempco", "tempco", **TEMPCO)


# tempco

# a jump lifts every point above its temperature, a gap shows at its own point only
def jumps(values, celsius):
    return sum(values[name] for name in ("jump", "second_jump") if celsius > values[f"{name}_temp"])


def gaps(values, celsius):
    return sum(values[name] for name in ("gap", "second_gap") if abs(celsius - values[f"{name}_temp"]) < 2.5)


def step_mv(vref):
    return max(abs(vref[index - 1] - 2 * vref[index] + vref[index + 1]) for index in range(1, len(vref) - 1)) * 1e3


def gap_mv(values):
    return max(abs(gaps(values, celsius)) for celsius in TEMPERATURES) * 1e3


def tempco_vref(values):
    vref = []
    for celsius in TEMPERATURES:
        offset = celsius - 27
        vref.append(values["vref_nominal"] + values["vref_slope"] * offset + values["vref_curve"] * offset ** 2
                    + jumps(values, celsius))
    return vref


@pytest.mark.parametrize("slope, curve", [(60e-6, 0), (-40e-6, 0), (0, -3e-6)], ids=["rising", "falling", "parabola"])
def test_tempco_box(slope, curve):
    params = TEMPCO | {"vref_slope": slope, "vref_curve": curve, "bias_tc": 2e-3}
    vref = tempco_vref(BASE | params)
    run = simulate("tempco", "tempco", **params)
    assert run["points"] == 26
    assert run["tc_ppm"] == pytest.approx(box_ppm(vref), rel=2e-3)
    assert run["step_mv"] == pytest.approx(step_mv(vref), abs=1e-4)
    assert run["vbg_gap_mv"] == pytest.approx(0, abs=1e-4)

    # index 13 is 25 C, and the bias slope tells it from its neighbours
    assert run["vref_25c_v"] == pytest.approx(vref[13], abs=1e-5)
    assert run["ibias_25c_ua"] == pytest.approx(BASE["bias_current"] * (1 + params["bias_tc"] * (25 - 27)) * 1e6, rel=1e-4)


# two jumps or two gaps of unequal size, the larger first and then second
TEMPCO_WORST = {
    "step_larger_cold": {"jump": 0.3e-3, "jump_temp": -12.5, "second_jump": -0.2e-3, "second_jump_temp": 52.5},
    "step_larger_hot": {"jump": 0.2e-3, "jump_temp": -12.5, "second_jump": -0.3e-3, "second_jump_temp": 52.5},
    "gap_larger_cold": {"gap": -4e-3, "gap_temp": -40, "second_gap": 3e-3, "second_gap_temp": 85},
    "gap_larger_hot": {"gap": 3e-3, "gap_temp": -40, "second_gap": -4e-3, "second_gap_temp": 85},
}


@pytest.mark.parametrize("case", TEMPCO_WORST)
def test_tempco_smoothness(case):
    params = TEMPCO | {"vref_curve": -3e-6} | TEMPCO_WORST[case]
    values = BASE | params
    vref = tempco_vref(values)
    run = simulate("tempco", "tempco", **params)
    assert run["step_mv"] == pytest.approx(step_mv(vref), abs=1e-4)
    assert run["vbg_gap_mv"] == pytest.approx(gap_mv(values), abs=1e-4)
    assert run["tc_ppm"] == pytest.approx(box_ppm(vref), rel=2e-3)


# one jump or one gap at a time, at either end of the sweep or in its middle,
# set to the limit and then scaled just under and just over it
STEP_LIMIT_MV = 0.5
GAP_LIMIT_MV = 5
SMOOTH_LIMITS = {
    "step_cold": {"jump": -0.5e-3, "jump_temp": -37.5},
    "step_middle": {"jump": 0.5e-3, "jump_temp": 22.5},
    "step_hot": {"jump": 0.5e-3, "jump_temp": 82.5},
    "gap_cold": {"gap": 5e-3, "gap_temp": -40},
    "gap_middle": {"gap": -5e-3, "gap_temp": 25},
    "gap_hot": {"gap": 5e-3, "gap_temp": 85},
}


def smooth_limit(case, scale):
    return {name: value * scale if name in ("jump", "gap") else value for name, value in SMOOTH_LIMITS[case].items()}


# the fakes' own bow adds to the step, so whether a case passes comes from its expected figures
def smooth_verdict(run, vref, values, scale, tolerance=1e-4):
    step, gap = step_mv(vref), gap_mv(values)
    passes = step <= STEP_LIMIT_MV and gap <= GAP_LIMIT_MV
    assert passes == (scale < 1)
    assert run["step_mv"] == pytest.approx(step, abs=tolerance)
    assert run["vbg_gap_mv"] == pytest.approx(gap, abs=1e-4)
    return passes


@pytest.mark.parametrize("scale", [0.96, 1.04], ids=["under", "over"])
@pytest.mark.parametrize("case", SMOOTH_LIMITS)
def test_tempco_smoothness_limit(case, scale):
    params = TEMPCO | {"vref_slope": 40e-6} | smooth_limit(case, scale)
    values = BASE | params
    vref = tempco_vref(values)
    run = simulate("tempco", "tempco", **params)
    if smooth_verdict(run, vref, values, scale):
        assert run["tc_ppm"] == pytest.approx(box_ppm(vref), rel=2e-3)
        assert "tail_margin_min_v" in run and not run.gated
    else:
        assert run.gated
        assert "tc_ppm" not in run and "tail_margin_min_v" not in run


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


# pair 1's tail has 0.1 V more drain-source voltage, so a probe on t1u reads a larger margin
@pytest.mark.parametrize("drift", [2e-3, -2e-3], ids=["worst_cold", "worst_hot"])
def test_tempco_tail_margin(drift):
    params = TEMPCO | {"tail2_vsd": 0.5, "tail_drift": drift}
    values = BASE | params
    margins = tail_margins(values, f"{values['tail2_vsd']} + {drift} * (temper - 27)", "dc temp -40 85 5")
    assert len(margins) == 26
    assert margins.index(min(margins)) == (0 if drift > 0 else 25)
    run = simulate("tempco", "tempco", **params)
    assert run["tail_margin_min_v"] == pytest.approx(min(margins), abs=1e-4)


# wakeup
# the fake answers PD low only, so a deck timing the wrong edge sees no settling

# the enable switches 5 ns before a point of the deck's 10 ns grid, so the
# peak is sampled that far into the decay
def sampled_overshoot_pct(fraction, tau):
    return max(fraction, 0) * math.exp(-5e-9 / tau) * 100


def test_wakeup_unsettled():
    run = simulate("wakeup", "wakeup", **(WAKEUP | {"wake_tau": 20e-6}))
    run.check()
    assert 1.15 < run["vref_v"] < 1.27 and run.gated
    assert "vref_peak_v" in run
    assert "t_wake_us" not in run and "overshoot_pct" not in run


# vref sampled just before the PD edge must be below 10 mV
@pytest.mark.parametrize("floor", [0.006, 0.019], ids=["off", "not_off"])
def test_wakeup_edge(floor):
    run = simulate("wakeup", "wakeup", **(WAKEUP | {"wake_floor": floor}))
    run.check()
    if floor < 0.01:
        expected = WAKEUP["wake_tau"] * math.log(1 / 0.005) * 1e6
        assert run["t_wake_us"] == pytest.approx(expected, abs=0.02)
        assert run["overshoot_pct"] == pytest.approx(0, abs=1e-3)
    else:
        assert 1.15 < run["vref_v"] < 1.27 and run.gated
        assert "t_wake_us" not in run and "overshoot_pct" not in run


def test_wakeup_already_on():
    run = simulate("wakeup", "steady", **STEADY)
    run.check()
    assert run["vref_v"] == pytest.approx(BASE["vref_nominal"], abs=1e-4) and run.gated
    assert "t_wake_us" not in run and "overshoot_pct" not in run


# pd pulse
# the wake-up fake again: its lag falls by exp(-pulse / tau) while PD is high,
# and coming back vref overshoots by the step fraction of that loss

@pytest.mark.parametrize("step, pulse", [(0.1, 1e-6), (0.1, 0.2e-6), (0.04, 5e-6), (-1, 1e-6)],
                         ids=["overshoot", "short", "long", "rising"])
def test_pdpulse(step, pulse):
    tau = WAKEUP["wake_tau"]
    run = simulate("pdpulse", "wakeup", **(PDPULSE | {"wake_step": step, "pulse": pulse}))
    overshoot = sampled_overshoot_pct(step * (1 - math.exp(-pulse / tau)), tau)
    assert run["vref_before_v"] == pytest.approx(BASE["vref_nominal"], abs=1e-5)
    assert run["vref_v"] == pytest.approx(BASE["vref_nominal"], abs=1e-5)
    assert run["overshoot_pct"] == pytest.approx(overshoot, rel=2e-3, abs=1e-3)
    assert run["vref_peak_v"] == pytest.approx(BASE["vref_nominal"] * (1 + overshoot / 100), abs=2e-4)
    assert run["vbg_peak_v"] == pytest.approx(WAKEUP["vbg_fraction"] * run["vref_peak_v"], abs=2e-4)

    # vref is |step| of the pulse's loss away from final when PD falls, and decays with tau
    loss = abs(step) * (1 - math.exp(-pulse / tau))
    assert run["t_wake_us"] == pytest.approx(tau * math.log(loss / 0.005) * 1e6, abs=0.02)


PDPULSE_GATES = {
    "vref_high": {"vref_nominal": 1.30},
    "bias_low": {"bias_current": 1e-6},
    "bias_high": {"bias_current": 3.5e-6},
    "start_high": {"start_current": 30e-9},
}


@pytest.mark.parametrize("case", PDPULSE_GATES)
def test_pdpulse_gate(case):
    run = simulate("pdpulse", "wakeup", **(PDPULSE | PDPULSE_GATES[case]))
    run.check()
    assert "vref_before_v" in run and "vref_peak_v" in run and run.gated
    assert "overshoot_pct" not in run and "t_wake_us" not in run


# vref moved off its final value before the pulse, or still creeping over the
# last 5 us, each set to its limit and scaled just under and just over it
PDPULSE_SETTLING = {
    "before_high": {"disturb": 0.005 * BASE["vref_nominal"], "disturb_from": 20e-6, "disturb_to": 40e-6},
    "before_low": {"disturb": -0.005 * BASE["vref_nominal"], "disturb_from": 20e-6, "disturb_to": 40e-6},
    "after": {"creep": 0.0005 * BASE["vref_nominal"] / 5e-6, "creep_from": 60e-6},
}


@pytest.mark.parametrize("scale", [0.96, 1.04], ids=["under", "over"])
@pytest.mark.parametrize("case", PDPULSE_SETTLING)
def test_pdpulse_settling(case, scale):
    params = PDPULSE | {"wake_step": -1} | PDPULSE_SETTLING[case]
    for name in ("disturb", "creep"):
        params[name] *= scale
    nominal = BASE["vref_nominal"]
    end = 80e-6 + params["pulse"]
    before = nominal + params["disturb"]
    final = nominal + params["creep"] * (end - params["creep_from"])
    drift = params["creep"] * 5e-6 / final
    passes = abs(before / final - 1) <= 0.005 and drift <= 0.0005
    assert passes == (scale < 1)

    run = simulate("pdpulse", "wakeup", **params)
    assert run["vref_before_v"] == pytest.approx(before, abs=1e-5)
    assert run["vref_v"] == pytest.approx(final, abs=1e-5)
    if passes:
        assert run["overshoot_pct"] == pytest.approx(0, abs=1e-3) and not run.gated
    else:
        assert run.gated and "overshoot_pct" not in run and "t_wake_us" not in run


# startup

# a first-order lag behind a linear ramp is off by this fraction at the ramp end
def lag_error(ramp):
    tau = STARTUP["start_tau"]
    return tau / ramp * (1 - math.exp(-ramp / tau))


# the fake peaks at the ramp end, above its final value by the step fraction of the lag's error
@pytest.mark.parametrize("ramp", [10e-6, 1e-6, 1e-3])
def test_startup_overshoot(ramp):
    step = 0.25
    overshoot = step * lag_error(ramp) * 100
    run = simulate("startup", "startup", **(STARTUP | {"ramp": ramp, "start_step": step}))
    assert run["overshoot_pct"] == pytest.approx(overshoot, rel=2e-3, abs=1e-3)
    assert run["vref_peak_v"] == pytest.approx(BASE["vref_nominal"] * (1 + overshoot / 100), abs=1e-4)


# vref jumps to 1.5 V while vdd is between two levels, and only a jump above 3.0 V counts
STARTUP_GLITCHES = {"below_3v": (1.5, 2.95), "above_3v": (3.05, 3.25)}


@pytest.mark.parametrize("ramp, supply", [(1e-6, 3.3), (1e-3, 3.3), (1e-6, 3.6)], ids=["fast", "slow", "high_supply"])
@pytest.mark.parametrize("case", STARTUP_GLITCHES)
def test_startup_peak_window(case, ramp, supply):
    low, high = STARTUP_GLITCHES[case]
    params = STARTUP | {"ramp": ramp, "vdd": supply, "glitch_level": 1.5, "glitch_from": low, "glitch_to": high}
    peak = 1.5 if low > 3.0 else BASE["vref_nominal"]
    run = simulate("startup", "startup", **params)
    assert run["vref_peak_v"] == pytest.approx(peak, abs=1e-5)
    assert run["overshoot_pct"] == pytest.approx((peak / BASE["vref_nominal"] - 1) * 100, abs=1e-3)


# held at 2.7 V the fake settles to its share of the supply, and a dead bias
# leaves only the bias figure
def test_startup_hold():
    run = simulate("startup_hold", "startup", **STARTUP)
    assert run["ibias_ua"] == pytest.approx(BASE["bias_current"] * 1e6, rel=1e-3)
    assert run["vref_end_v"] == pytest.approx(BASE["vref_nominal"] * 2.7 / 3.3, abs=1e-4)
    assert run["vref_peak_v"] == pytest.approx(run["vref_end_v"], abs=1e-4)
    assert not run.gated


def test_startup_hold_gate():
    run = simulate("startup_hold", "startup", **(STARTUP | {"bias_current": 0.5e-6}))
    assert run["ibias_ua"] == pytest.approx(0.5, rel=1e-3) and run.gated
    assert "vref_end_v" not in run and "vref_peak_v" not in run


def test_startup_gate():
    run = simulate("startup", "startup", **(STARTUP | {"start_current": 30e-9, "start_step": 0.25}))
    run.check()
    assert run["istart_na"] == pytest.approx(30, rel=0.01) and run.gated
    assert "vref_peak_v" in run
    assert "t_settle_us" not in run and "overshoot_pct" not in run


# psrr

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

# the fake draws and shows its own values with PD at vdd and at 0.7 vdd
def test_supply():
    run = simulate("supply", "supply", **SUPPLY)
    assert run["idd_ua"] == pytest.approx(SUPPLY["supply_on"] * 1e6, rel=1e-3)
    assert run["ipd_na"] == pytest.approx(SUPPLY["supply_off"] * 1e9, rel=1e-3)
    assert run["ipd_vih_na"] == pytest.approx(SUPPLY["supply_vih"] * 1e9, rel=1e-3)
    assert run["vref_pd_v"] == pytest.approx(SUPPLY["vref_off"], abs=1e-6)
    assert run["vref_pd_vih_v"] == pytest.approx(SUPPLY["vref_vih"], abs=1e-6)


def test_supply_gate_enabled():
    run = simulate("supply", "supply", **(SUPPLY | {"vref_nominal": 1.30}))
    run.check()
    assert run["ipd_na"] == pytest.approx(SUPPLY["supply_off"] * 1e9, rel=1e-3) and run.gated
    assert run["ipd_vih_na"] == pytest.approx(SUPPLY["supply_vih"] * 1e9, rel=1e-3)
    assert "idd_ua" not in run


def test_supply_gate_power_down():
    run = simulate("supply", "supply", **(SUPPLY | {"vref_off": 0.02}))
    run.check()
    assert run["idd_ua"] == pytest.approx(SUPPLY["supply_on"] * 1e6, rel=1e-3) and run.gated
    assert run["ipd_vih_na"] == pytest.approx(SUPPLY["supply_vih"] * 1e9, rel=1e-3)
    assert "ipd_na" not in run


# an input threshold above 0.7 vdd leaves the reference on at VIH
def test_supply_gate_vih():
    run = simulate("supply", "supply", **(SUPPLY | {"pd_threshold": 0.75}))
    run.check()
    assert run["vref_pd_vih_v"] == pytest.approx(BASE["vref_nominal"], abs=1e-5) and run.gated
    assert run["ipd_na"] == pytest.approx(SUPPLY["supply_off"] * 1e9, rel=1e-3)
    assert "ipd_vih_na" not in run


# vref at VIH just under and just over 10 mV, either sign
@pytest.mark.parametrize("level", [0.0096, -0.0096, 0.0104, -0.0104])
def test_supply_vih_level(level):
    run = simulate("supply", "supply", **(SUPPLY | {"vref_vih": level}))
    run.check()
    assert run["vref_pd_vih_v"] == pytest.approx(level, abs=1e-6)
    assert run["ipd_na"] == pytest.approx(SUPPLY["supply_off"] * 1e9, rel=1e-3)
    if abs(level) < 0.01:
        assert run["ipd_vih_na"] == pytest.approx(SUPPLY["supply_vih"] * 1e9, rel=1e-3) and not run.gated
    else:
        assert run.gated and "ipd_vih_na" not in run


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

def noise_expected(values, celsius, share):
    kelvin = celsius + KELVIN

    # 4kTR through the pole of the output resistor and the load, over the deck's band
    resistance = values["source_resistor"]
    corner = pole(resistance, CLOAD)
    power = 4 * BOLTZMANN * kelvin * resistance * corner * (math.atan(1e5 / corner) - math.atan(10 / corner))
    simulated = math.sqrt(power) * 1e6

    # bias resistor noise, divided by the triode unit beside it, over the loop voltage,
    # through vref's log sensitivity to the bias current
    density = math.sqrt(4 * BOLTZMANN * kelvin * values["bias_resistor"]) * share / values["tail_voltage"]
    resistor = abs(values["vref_sensitivity"]) * density * math.sqrt(100e3 - 10) * 1e6
    return simulated, resistor


def triode_share(celsius):
    # the resistor's share of the leg current, from an operating point of the fake bias alone
    names = {"loop": "@m.xdut.xbias.xmtri1.msky130_fd_pr__nfet_g5v0d10v5[id]",
             "lower": "@m.xdut.xbias.xmtri3.msky130_fd_pr__nfet_g5v0d10v5[id]",
             "tri2": "v(xdut.xbias.tri2)"}
    point = probe_at("noise", celsius, names, **NOISE)
    resistor = point["tri2"] / NOISE["bias_resistor"]
    assert resistor == pytest.approx(abs(point["loop"]) - abs(point["lower"]), rel=1e-5)
    return resistor / abs(point["loop"])


def probe_at(top, celsius, names, **params):
    body = [".include cells/sisgap.spice", "vdd vdd 0 {vdd}", "vpd pd 0 0", "xdut vdd 0 pd vref sisgap", f".temp {celsius}", ".control"]
    body += ["save " + " ".join(names.values()), "op"]
    for name, vector in names.items():
        body += [f"let {name} = {vector}", f'echo "{name} = $&{name}"']
    body.append(".endc")
    options = {"bias": "bias_triode", "blocks": (), "temperature": None}
    return run_text(compose(f"{top} fake at {celsius} C", body, BASE | params | options), top)


@pytest.mark.parametrize("sensitivity, celsius", [(0.05, 27), (-0.05, 27), (0.05, 85)], ids=["rising", "falling", "hot"])
def test_noise(sensitivity, celsius):
    values = NOISE | {"vref_sensitivity": sensitivity}
    share = triode_share(celsius)
    assert 0.05 < share < 0.95
    simulated, resistor = noise_expected(values, celsius, share)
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
    assert any("xmtri1" in error for error in run.errors)
    assert "vn_uvrms" not in run and run.gated


# dc margins, worse device first and second, and second below zero

DC_ORDERS = {
    "first_worse": {"tail1_vsd": 0.45, "tail2_vsd": 0.7, "pair_la": 1.3, "pair_lb": 1.2},
    "second_worse": {"tail1_vsd": 0.75, "tail2_vsd": 0.5, "pair_la": 1.2, "pair_lb": 1.4},
    "second_negative": {"tail1_vsd": 0.6, "tail2_vsd": 0.05, "pair_la": 1.2, "pair_lb": 1.75},
}


@pytest.mark.parametrize("order", DC_ORDERS)
def test_dc_margins(order):
    params = DC_ORDERS[order]
    values = BASE | params
    tails = [tail_margins(values, values[f"tail{side}_vsd"])[0] for side in (1, 2)]

    # pair 1 saturates while its drain stays below gate + |vth|, and xm1a has its gate on e2
    pair = [(values["pair_e2"], values["pair_la"]), (values["pair_e1"], values["pair_lb"])]
    drains = [gate + abs(lone_pfet(58, gate, values["pair_s1"], drain)["vth"]) - drain for gate, drain in pair]
    worse = 0 if order.startswith("first") else 1
    assert tails[worse] < tails[1 - worse] - 0.05 and drains[worse] < drains[1 - worse] - 0.05

    run = simulate("dc", "dc", **params)
    assert run["tail_margin_v"] == pytest.approx(tails[worse], abs=1e-4)
    assert run["pair1_drain_margin_v"] == pytest.approx(drains[worse], abs=1e-4)
    assert run["vref"] == pytest.approx(BASE["vref_nominal"], abs=1e-4)


DC_GATES = {
    "vref_high": {"vref_nominal": 1.30},
    "vref_low": {"vref_nominal": 1.14},
    "bias_low": {"bias_current": 1e-6},
    "bias_high": {"bias_current": 3.5e-6},
    "start_high": {"start_current": 30e-9},
    "dead": {"vref_nominal": 0, "bias_current": 0},
}


@pytest.mark.parametrize("case", DC_GATES)
def test_dc_gate(case):
    run = simulate("dc", "dc", **DC_GATES[case])
    run.check()
    assert "vref_v" in run and run.gated
    assert "vref" not in run and "tail_margin_v" not in run and "pair1_drain_margin_v" not in run


# restart from vbg at vbe1

# the switches let go in the middle of the hold's falling edge at 22 us, and vbg
# relaxes from vbe1 until the deck samples vref at 80 us
# a core that never leaves vbe1 still gets its figure, for the spec row to fail
@pytest.mark.parametrize("tau", [20e-6, 1.0], ids=["recovers", "stuck"])
def test_restart(tau):
    vbe1, nominal = BASE["pair_e1"], BASE["vref_nominal"]
    expected = nominal + (vbe1 - nominal) * math.exp(-(80e-6 - 22.005e-6) / tau)
    run = simulate("restart", "restart", **(RESTART | {"restart_tau": tau}))
    assert run["held_gap_v"] == pytest.approx(0, abs=1e-5)
    assert run["vref"] == pytest.approx(expected, abs=2e-5)


# vbg pinned a set offset from vbe1 for the whole run: up to 50 mV the hold counts,
# and vref is the pinned level
@pytest.mark.parametrize("offset", [0.049, -0.049, 0.051, -0.051])
def test_restart_held_gap(offset):
    vbe1 = 0.7
    run = simulate("restart", "restart_pinned", pair_e1=vbe1, pin_offset=offset)
    run.check()
    assert run["held_gap_v"] == pytest.approx(abs(offset), abs=1e-6)
    if abs(offset) <= 0.05:
        assert run["vref"] == pytest.approx(vbe1 + offset, abs=1e-5) and not run.gated
    else:
        assert run.gated and "vref" not in run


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


# a dead core leaves both emitters at vss, a railed one lifts them, and a
# collapsed delta vbe or a runaway vbg is no pair to read
DEAD_EMITTERS = {
    "emitters_at_vss": {"pair_e1": 0.0, "pair_e2": 0.0, "e1_slope": 0, "e1_curve": 0, "dvbe_slope": 0},
    "emitters_railed": {"pair_e1": 3.2, "pair_e2": 3.15, "e1_slope": 0, "e1_curve": 0, "dvbe_slope": 0},
    "no_delta_vbe": {"pair_e2": 0.65},
}


@pytest.mark.parametrize("case", DEAD_EMITTERS)
def test_pnp_gate(case):
    run = simulate("pnp", "emitters", **(EMITTERS | DEAD_EMITTERS[case]))
    run.check()
    assert run.gated and "g_zero_tc" not in run and "vbe1_v" not in run


@pytest.mark.parametrize("case", [*DEAD_EMITTERS, "vbg_runaway"])
def test_pairs_gate(case):
    params = EMITTERS | DEAD_EMITTERS.get(case, {"pair_gain": 30})
    run = simulate("pairs", "emitters", **params)
    run.check()
    assert run.gated and "g" not in run and "g_drift_pct" not in run


# core alone: delta vbe against vt ln 64 at 27 C
def test_core_dvbe():
    ideal = BOLTZMANN / 1.602176634e-19 * (27 + KELVIN) * math.log(64)
    run = simulate("core_dvbe", "emitter_core", cell="sisgap_core", temperature=27,
                   pair_e1=0.65, pair_e2=0.65 - 1.02 * ideal)
    assert run["dvbe_mv"] == pytest.approx(1.02 * ideal * 1e3, rel=1e-5)
    assert run["dvbe_ideal_mv"] == pytest.approx(ideal * 1e3, rel=1e-4)
    assert run["dvbe_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert not run.gated


@pytest.mark.parametrize("e1, e2", [(0.0, 0.0), (0.65, 1.2), (3.3, 3.2)], ids=["dead", "e2_high", "railed"])
def test_core_dvbe_gate(e1, e2):
    run = simulate("core_dvbe", "emitter_core", cell="sisgap_core", temperature=27, pair_e1=e1, pair_e2=e2)
    run.check()
    assert "ve1_v" in run and run.gated
    assert "dvbe_error_pct" not in run and "dvbe_mv" not in run


# bias law: the fake's current is linear in temperature, fitted here as the deck
# fits it, a power of absolute temperature through 27 C
def power_fit(currents):
    lx = [math.log((celsius + KELVIN) / 300.15) for celsius in TEMPERATURES]
    ly = [math.log(current) for current in currents]
    mx, my = sum(lx) / len(lx), sum(ly) / len(ly)
    alpha = sum((x - mx) * (y - my) for x, y in zip(lx, ly)) / sum((x - mx) ** 2 for x in lx)
    return alpha, math.exp(my - alpha * mx)


@pytest.mark.parametrize("tc", [2e-3, -1e-3])
def test_bias_law(tc):
    currents = [BASE["bias_current"] * (1 + tc * (celsius - 27)) for celsius in TEMPERATURES]
    alpha, i27 = power_fit(currents)
    run = simulate("bias", "emitters", **(EMITTERS | {"bias_tc": tc}))
    assert run["alpha"] == pytest.approx(alpha, rel=1e-3)
    assert run["i27_ua"] == pytest.approx(i27 * 1e6, rel=1e-4)
    assert run["ibias_min_ua"] == pytest.approx(min(currents) * 1e6, rel=1e-4)
    assert not run.gated


BIAS_GATES = {"low": {"bias_current": 1e-6}, "high": {"bias_current": 3.5e-6}, "start_on": {"start_current": 30e-9}}


@pytest.mark.parametrize("case", BIAS_GATES)
def test_bias_gate(case):
    run = simulate("bias", "emitters", **(EMITTERS | BIAS_GATES[case]))
    run.check()
    assert "ibias_min_ua" in run and run.gated
    assert "alpha" not in run and "i27_ua" not in run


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


# no unit current, or one far above the bias
@pytest.mark.parametrize("unit", [0, 10e-6], ids=["dead", "runaway"])
def test_ratios_gate(unit):
    run = simulate("ratios", "ratios", **(RATIOS | {"ratio_unit": unit}))
    run.check()
    assert run.gated and "k" not in run and "it1_ua" not in run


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


# the deck hands rtc_scale over with six digits, which moves the fake's vref by up to 0.5 uV a point
RTC_STEP_MV = 2e-3


def rtc_vref(values):
    tc1 = SHEET_TC1 + SHEET_TC1_PER_OHM * CORNER_SHEET
    vref = []
    for celsius in TEMPERATURES:
        scale = 1 + tc1 * (celsius - 25) + SHEET_TC2 * (celsius - 25) ** 2
        vref.append(values["vref_nominal"] + values["vref_slope"] * (celsius - 27) + values["sheet_weight"] * (scale - 1)
                    + jumps(values, celsius))
    return vref


def test_rtc_box(tmp_path):
    values = BASE | RTC
    vref = rtc_vref(values)
    run = run_rtc(tmp_path, **RTC)
    assert run["tc_ppm"] == pytest.approx(box_ppm(vref), rel=1e-4)
    assert run["vref_25c_v"] == pytest.approx(vref[13], abs=1e-5)
    assert run["vref_min_v"] == pytest.approx(min(vref), abs=1e-5)
    assert run["vref_max_v"] == pytest.approx(max(vref), abs=1e-5)
    assert run["step_mv"] == pytest.approx(step_mv(vref), abs=RTC_STEP_MV)
    assert run["vbg_gap_mv"] == pytest.approx(0, abs=1e-4)
    bias = [values["bias_current"] * (1 + values["bias_tc"] * (celsius - 27)) * 1e6 for celsius in TEMPERATURES]
    assert run["ibias_cold_ua"] == pytest.approx(bias[0], rel=1e-4)
    assert run["ibias_hot_ua"] == pytest.approx(bias[-1], rel=1e-4)


def test_rtc_gate(tmp_path):
    run = run_rtc(tmp_path, **(RTC | {"start_current": 30e-9}))
    run.check()
    assert "vref_min_v" in run and run.gated
    assert "tc_ppm" not in run


@pytest.mark.parametrize("case", TEMPCO_WORST)
def test_rtc_smoothness(tmp_path, case):
    params = RTC | TEMPCO_WORST[case]
    values = BASE | params
    vref = rtc_vref(values)
    run = run_rtc(tmp_path, **params)
    assert run["step_mv"] == pytest.approx(step_mv(vref), abs=RTC_STEP_MV)
    assert run["vbg_gap_mv"] == pytest.approx(gap_mv(values), abs=1e-4)
    assert run["tc_ppm"] == pytest.approx(box_ppm(vref), rel=1e-4)


@pytest.mark.parametrize("scale", [0.96, 1.04], ids=["under", "over"])
@pytest.mark.parametrize("case", SMOOTH_LIMITS)
def test_rtc_smoothness_limit(tmp_path, case, scale):
    params = RTC | smooth_limit(case, scale)
    values = BASE | params
    vref = rtc_vref(values)
    run = run_rtc(tmp_path, **params)
    if smooth_verdict(run, vref, values, scale, RTC_STEP_MV):
        assert run["tc_ppm"] == pytest.approx(box_ppm(vref), rel=1e-4)
        assert not run.gated
    else:
        assert run.gated and "tc_ppm" not in run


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
    "pdpulse": ("overshoot_pct", dict(top="wakeup", **PDPULSE)),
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

    # the analysis must still complete, so that the missing device and not the fake voids the figure
    assert not any(re.search("aborted|timestep too small", error, re.IGNORECASE) for error in run.errors)


# figures of the post step, one pass case a bench: a wrong column, scale or
# edge lands far from the fake's answer, which the measurement tests pin down
TEMPCO_POST = TEMPCO | {"vref_slope": 60e-6}
PULSE_LOSS = PDPULSE["wake_step"] * (1 - math.exp(-PDPULSE["pulse"] / WAKEUP["wake_tau"]))
PSRR_GAIN = PSRR["ripple_gain"] / abs(1 + 1j * 1e3 / PSRR["ripple_pole"])
POST_CASES = {
    "tempco": (dict(top="tempco", **TEMPCO_POST), {"tc_ppm": box_ppm(tempco_vref(BASE | TEMPCO_POST))}),
    "wakeup": (dict(top="wakeup", **WAKEUP),
               {"t_wake_us": WAKEUP["wake_tau"] * math.log(1 / 0.005) * 1e6, "overshoot_pct": 0}),
    "pdpulse": (dict(top="wakeup", **PDPULSE), {"overshoot_pct": sampled_overshoot_pct(PULSE_LOSS, WAKEUP["wake_tau"]),
                                                 "t_wake_us": WAKEUP["wake_tau"] * math.log(PULSE_LOSS / 0.005) * 1e6}),
    "startup": (dict(top="startup", **STARTUP),
                {"t_settle_us": STARTUP["start_tau"] * math.log(lag_error(STARTUP["ramp"]) / 0.005) * 1e6,
                 "overshoot_pct": 0}),
    "psrr": (dict(top="psrr", **PSRR), {"psrr_db": -20 * math.log10(PSRR_GAIN)}),
}


def test_post_cases_cover_posts():
    assert set(POST_CASES) == set(POSTS)


@pytest.mark.parametrize("bench", POST_CASES)
def test_post_figures(bench):
    params, expected = POST_CASES[bench]
    run = simulate(bench, **params)
    assert not run.gated
    for figure, value in expected.items():
        assert run[figure] == pytest.approx(value, rel=0.01, abs=1e-3)


# PD input trip point
@pytest.mark.parametrize("threshold", [0.44, 0.6])
def test_pd_trip(threshold):
    run = simulate("pd_trip", "pd_input", pd_threshold=threshold, pd_stuck=0)
    assert run["trip_up_frac"] == pytest.approx(threshold, abs=0.003)
    assert run["trip_down_frac"] == pytest.approx(threshold, abs=0.003)


def test_pd_trip_gate():
    run = simulate("pd_trip", "pd_input", pd_threshold=0.44, pd_stuck=1)
    run.check()
    assert "trip_up_frac" not in run and "trip_down_frac" not in run
    assert run.gated
