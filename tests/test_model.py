import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import flow  # noqa: E402
import measure  # noqa: E402

PARAMETERS = {
    "t0": fit.T0, "vg0": 1.104, "vbe0": 0.678, "eta": 5.46, "nf": 1.013,
    "v1_0": 0.1916, "v1_exp": 0.432, "v1_curve": -0.1, "v2_0": 0.945, "v2_exp": 0.618, "v2_curve": -0.3,
    "ratio": 1.0, "offset_0": 6e-5, "offset_1": 2e-7, "supply_gain": 2e-3, "vdd_0": 3.3,
    "idd_0": 45e-6, "idd_1": 2e-8, "ipd": 30e-9, "t_delay": 4e-6, "tau_core": 1.2e-6, "hold_gain": 0.3,
    "a0": 4.7e5, "f_unity": 6.4e5, "r_out": 2.0e3,
}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    path = tmp_path_factory.mktemp("model") / "sisgap.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "sisgap.va"), "-o", str(path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return path


def simulate(folder, osdi, parameters, vdd, analysis, vectors, pd="0"):
    flow.OSDI = osdi
    deck = flow.model_deck("model test", parameters, vdd, analysis, vectors, pd=pd)
    environment = dict(os.environ, HOME=str(folder))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(flow.SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return fit.read_table(folder / vectors.split()[0], len(vectors.split()))


# the compiled model against the same equations in Python
@pytest.mark.parametrize("vdd", [3.0, 3.3, 3.6])
def test_vref_equations(tmp_path, osdi, vdd):
    celsius, vref = simulate(tmp_path, osdi, PARAMETERS, vdd, ["dc temp -40 85 25"], "out.dat v(vref)")
    assert len(celsius) == 6
    for temperature, value in zip(celsius, vref):
        assert value == pytest.approx(fit.vref_model(PARAMETERS, temperature, vdd), abs=20e-6)


def test_vref_follows_gain(tmp_path, osdi):
    wider = PARAMETERS | {"v2_0": PARAMETERS["v2_0"] * 1.02}
    _, base = simulate(tmp_path / "base", osdi, PARAMETERS, 3.3, ["op"], "out.dat v(vref)")
    _, moved = simulate(tmp_path / "moved", osdi, wider, 3.3, ["op"], "out.dat v(vref)")
    dvbe = PARAMETERS["nf"] * fit.thermal_voltage(300.15) * fit.LN64
    assert moved[0] - base[0] == pytest.approx(0.02 * (base[0] - 0.68), rel=0.3)
    assert moved[0] - base[0] > 0.01 * dvbe


@pytest.mark.parametrize("pd, current", [("3.3", 30e-9), ("0", None)])
def test_supply_current(tmp_path, osdi, pd, current):
    _, vref, supply = simulate(tmp_path, osdi, PARAMETERS, 3.3, ["op"], "out.dat v(vref) i(vdd)", pd=pd)
    if current is None:
        assert vref[0] > 1.1
        assert -supply[0] == pytest.approx(PARAMETERS["idd_0"] + PARAMETERS["idd_1"] * (300.15 - fit.T0), rel=1e-3)
    else:
        assert abs(vref[0]) < 1e-3
        assert -supply[0] == pytest.approx(current, rel=1e-2)


@pytest.mark.parametrize("delay", [3e-6, 6e-6])
def test_wakeup_follows_delay(tmp_path, osdi, delay):
    parameters = PARAMETERS | {"t_delay": delay}
    time, vref, pd = simulate(tmp_path, osdi, parameters, 3.3, ["tran 10n 40u"], "out.dat v(vref) v(pd)",
                              pd="pwl(0 3.3 5u 3.3 5.01u 0)")
    edge = measure.midpoint_crossing(time, pd, rising=False)
    half = measure.crossing(time, vref, 0.5 * vref[-1], rising=True) - edge
    assert half == pytest.approx(delay + PARAMETERS["tau_core"] * 0.693, rel=0.25)
    assert measure.settling_time(time, vref, edge) > half
    assert measure.overshoot_pct(time, vref) < 0.5


# with hold_gain the bias starts ahead by what the core held, which leaks away
# over a long power-down; with none the wake-up after a pulse is that from a
# long one, which hold_gain leaves alone
def test_wakeup_after_pulse(tmp_path, osdi):
    flow.OSDI = osdi
    long_wake = flow.model_wakeup(tmp_path / "long", PARAMETERS, 3.3)
    for gain in (-1.0, 0.4):
        moved = flow.model_wakeup(tmp_path / f"long_{gain:g}", PARAMETERS | {"hold_gain": gain}, 3.3)
        assert moved == pytest.approx(long_wake, rel=1e-3)
    wakes = {gain: flow.model_pdpulse(tmp_path / f"gain_{gain:g}", PARAMETERS | {"hold_gain": gain}, 3.3)
             for gain in (-0.2, 0.0, 0.2, 0.4)}
    assert wakes[0.0] == pytest.approx(long_wake, rel=0.02)
    assert wakes[-0.2] > wakes[0.0] > wakes[0.2] > wakes[0.4]
    assert wakes[0.4] < long_wake - 0.5 * PARAMETERS["t_delay"]
    leaked = flow.model_pdpulse(tmp_path / "leaked", PARAMETERS | {"hold_gain": 0.4}, 3.3, pulse=40e-6)
    assert wakes[0.4] < leaked < long_wake


# the bisection finds the hold_gain that gave a known wake-up
def test_tune_hold(tmp_path, osdi):
    flow.OSDI = osdi
    target = flow.model_pdpulse(tmp_path / "target", PARAMETERS | {"hold_gain": 0.25}, 3.3)
    parameters = PARAMETERS | {"hold_gain": 0.0}
    flow.tune_hold(tmp_path, parameters, 3.3, target)
    assert flow.model_pdpulse(tmp_path / "check", parameters, 3.3) == pytest.approx(target, rel=0.02)
    assert parameters["hold_gain"] == pytest.approx(0.25, abs=0.05)


# a wake-up after the pulse that no hold_gain reaches cannot be fitted
@pytest.mark.parametrize("scale", [0.2, 3.0], ids=["too_fast", "too_slow"])
def test_tune_hold_out_of_reach(tmp_path, osdi, scale):
    flow.OSDI = osdi
    target = scale * flow.model_wakeup(tmp_path / "long", PARAMETERS, 3.3)
    with pytest.raises(flow.BenchError):
        flow.tune_hold(tmp_path, dict(PARAMETERS), 3.3, target)


# flow pieces

def test_transfer_curves(tmp_path):
    (tmp_path / "transfer.dat").write_text(
        " temp e1 e2 vbg injected\n-40 0.80 0.70 1.20 1e-7\n85 0.57 0.44 1.18 1e-7\n"
        " temp e1 e2 vbg injected\n-40 0.80 0.72 1.16 2e-7\n85 0.57 0.46 1.14 2e-7\n")
    (tmp_path / "pairs.dat").write_text(" temp e1 e2 vbg\n-40 0.80 0.69 1.22\n-35 0.79 0.68 1.22\n85 0.57 0.43 1.19\n")
    curves = flow.transfer_curves(tmp_path)
    assert sorted(curves) == [-40.0, 85.0]
    assert [point for pair in curves[-40.0] for point in pair] == pytest.approx([0.10, 0.40, 0.08, 0.36, 0.11, 0.42])
    assert len(curves[85.0]) == 3


@pytest.mark.parametrize("at, expected", [(0.0, 1.0), (0.5, 1.5), (1.0, 2.0), (1.5, 2.5)])
def test_value_at(at, expected):
    assert flow.value_at([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], at) == pytest.approx(expected)
