import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import fit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "fit"
CELSIUS = [-40.0 + 5 * index for index in range(26)]
VBE = {"vg0": 1.12, "vbe0": 0.68, "eta": 3.8}
PAIRS = {"v1_0": 0.19, "v1_exp": 0.43, "v1_curve": -0.2, "v2_0": 0.94, "v2_exp": 0.62, "v2_curve": -0.4}


def kelvin(celsius):
    return celsius + fit.KELVIN


# vbe and delta vbe

def test_vbe_known():
    vbe = [fit.vbe_model(VBE, kelvin(c)) for c in CELSIUS]
    parameters, residual = fit.fit_vbe(CELSIUS, vbe)
    for name, value in VBE.items():
        assert parameters[name] == pytest.approx(value, rel=1e-6)
    assert residual < 1e-9


def test_vbe_slope_sign():
    # vbe falls about 1.9 mV/K near 300 K
    vbe = [fit.vbe_model(VBE, kelvin(c)) for c in CELSIUS]
    slope = (vbe[14] - vbe[12]) / 10
    assert -2.2e-3 < slope < -1.6e-3


def test_vbe_needs_points():
    with pytest.raises(fit.FitError):
        fit.fit_vbe([-40.0, 0.0, 40.0], [0.8, 0.73, 0.66])


def test_vbe_needs_rising_temperatures():
    vbe = [fit.vbe_model(VBE, kelvin(c)) for c in CELSIUS]
    with pytest.raises(fit.FitError):
        fit.fit_vbe(list(reversed(CELSIUS)), vbe)


@pytest.mark.parametrize("nf", [1.013, 0.5, 2.0])
def test_nf_known(nf):
    dvbe = [nf * fit.thermal_voltage(kelvin(c)) * math.log(64) for c in CELSIUS]
    found, residual = fit.fit_nf(CELSIUS, dvbe)
    assert found == pytest.approx(nf, rel=1e-9)
    assert residual < 1e-12


def test_dvbe_of_64_at_300k():
    # 26.9 mV of VT at 27 C times ln 64 is about 107.5 mV for nf = 1
    assert fit.thermal_voltage(300.15) * fit.LN64 == pytest.approx(0.10752, rel=1e-3)


# pairs

def test_square_law_inverse():
    for x in (0.1, 0.5, 0.9, 1.2):
        fraction = x / 2 * math.sqrt(4 - x * x)
        assert fit.square_law_inverse(fraction) == pytest.approx(x, rel=1e-9)
        assert fit.square_law_inverse(-fraction) == pytest.approx(-x, rel=1e-9)


@pytest.mark.parametrize("fraction", [1.0, 1.2, -1.0])
def test_square_law_inverse_beyond_switching(fraction):
    with pytest.raises(fit.FitError):
        fit.square_law_inverse(fraction)


def test_pairs_at_known():
    dvbe = [0.02 * index for index in range(1, 8)]
    output = [fit.pair_output(d, 0.19, 0.9, 1.0) for d in dvbe]
    v1, v2, residual = fit.fit_pairs_at(dvbe, output, 1.0)
    assert v1 == pytest.approx(0.19, rel=1e-6)
    assert v2 == pytest.approx(0.9, rel=1e-6)
    assert residual < 1e-9


def test_pairs_gain_near_v2_over_v1():
    # small inputs: tanh and F are both linear, so G = v2 / v1
    assert fit.pair_output(1e-4, 0.2, 1.0, 1.0) / 1e-4 == pytest.approx(5.0, rel=1e-4)


def test_pairs_ratio_raises_output():
    assert fit.pair_output(0.1, 0.2, 1.0, 1.05) > fit.pair_output(0.1, 0.2, 1.0, 1.0)


def test_pairs_need_points():
    with pytest.raises(fit.FitError):
        fit.fit_pairs_at([0.05, 0.1, 0.15], [0.25, 0.5, 0.72], 1.0)


def transfer(parameters, temperatures):
    curves = {}
    for celsius in temperatures:
        v1 = fit.power_law(parameters["v1_0"], parameters["v1_exp"], parameters["v1_curve"], kelvin(celsius))
        v2 = fit.power_law(parameters["v2_0"], parameters["v2_exp"], parameters["v2_curve"], kelvin(celsius))
        curves[celsius] = [(d, fit.pair_output(d, v1, v2, 1.0)) for d in (0.02, 0.04, 0.06, 0.08, 0.1, 0.12)]
    return curves


def test_transfer_known():
    parameters, worst = fit.fit_transfer(transfer(PAIRS, [-40, -15, 10, 35, 60, 85]), 1.0)
    for name, value in PAIRS.items():
        assert parameters[name] == pytest.approx(value, rel=1e-5, abs=1e-6)
    assert worst < 1e-9


@pytest.mark.parametrize("bad", [-40, 85])
def test_transfer_worst_residual_either_end(bad):
    curves = transfer(PAIRS, [-40, -15, 10, 35, 60, 85])
    curves[bad] = [(d, x * (1 + 0.01 * index)) for index, (d, x) in enumerate(curves[bad])]
    _, worst = fit.fit_transfer(curves, 1.0)
    assert worst > 1e-4


@pytest.mark.parametrize("bad", [-40, 85])
def test_transfer_rejects_bent_curve(bad):
    curves = transfer(PAIRS, [-40, -15, 10, 35, 60, 85])
    curves[bad] = [(d, x * (1 + 0.05 * index)) for index, (d, x) in enumerate(curves[bad])]
    with pytest.raises(fit.FitError):
        fit.fit_transfer(curves, 1.0)


@pytest.mark.parametrize("point", [(0.1, 1.4), (0.1, -0.2), (0.3, 0.5), (0.0, 0.0)])
def test_transfer_rejects_railed_point(point):
    curves = transfer(PAIRS, [-40, -15, 10, 35, 60, 85])
    curves[10].append(point)
    with pytest.raises(fit.FitError):
        fit.fit_transfer(curves, 1.0)


def test_transfer_needs_temperatures():
    with pytest.raises(fit.FitError):
        fit.fit_transfer(transfer(PAIRS, [-40, 27, 85]), 1.0)


def test_power_law_known():
    values = [fit.power_law(2.0, 0.5, 0.1, kelvin(c)) for c in CELSIUS]
    assert fit.fit_power_law(CELSIUS, values) == pytest.approx((2.0, 0.5, 0.1), rel=1e-9)


def test_power_law_negative():
    with pytest.raises(fit.FitError):
        fit.fit_power_law(CELSIUS[:3], [1.0, -1.0, 1.0])


# whole reference

def test_vref_model_sums():
    parameters = VBE | PAIRS | {"nf": 1.0, "ratio": 1.0, "offset_0": 1e-3, "offset_1": 0.0,
                                "supply_gain": 2e-3, "vdd_0": 3.3}
    vref = fit.vref_model(parameters, 27.0)
    dvbe = fit.thermal_voltage(kelvin(27.0)) * fit.LN64
    expected = fit.vbe_model(VBE, kelvin(27.0)) + fit.gain_model(parameters, kelvin(27.0), dvbe) * dvbe + 1e-3
    assert vref == pytest.approx(expected, rel=1e-12)
    assert fit.vref_model(parameters, 27.0, vdd=3.6) - vref == pytest.approx(0.6e-3, rel=1e-9)
    assert fit.vref_model(parameters, 27.0, vdd=3.0) - vref == pytest.approx(-0.6e-3, rel=1e-9)


def test_line_known():
    values = [1.2 + 2e-5 * (kelvin(c) - fit.T0) for c in CELSIUS]
    intercept, slope, residual = fit.fit_line(CELSIUS, values)
    assert (intercept, slope) == pytest.approx((1.2, 2e-5), rel=1e-9)
    assert residual < 1e-12


# wake-up and buffer

def test_wake_known():
    # t_delay 3 us and tau 1.5 us: 50 % at 4.04 us, 0.5 % band at 10.95 us
    half = 3e-6 + 1.5e-6 * math.log(2)
    settle = 3e-6 + 1.5e-6 * math.log(200)
    found = fit.fit_wake(half, settle)
    assert found["t_delay"] == pytest.approx(3e-6, rel=1e-9)
    assert found["tau_core"] == pytest.approx(1.5e-6, rel=1e-9)


@pytest.mark.parametrize("half, settle", [(5e-6, 4e-6), (-1e-6, 4e-6), (4e-6, 4e-6)])
def test_wake_out_of_order(half, settle):
    with pytest.raises(fit.FitError):
        fit.fit_wake(half, settle)


def test_buffer_known():
    # 60 degrees at 1 MHz puts the second pole at 1.73 MHz, 9.19 kohm with 10 pF
    found = fit.fit_buffer(80.0, 1e6, 60.0, 10e-12)
    assert found["a0"] == pytest.approx(1e4, rel=1e-9)
    assert found["f_unity"] == pytest.approx(1e6)
    assert found["r_out"] == pytest.approx(1 / (2 * math.pi * 1e6 * math.sqrt(3) * 10e-12), rel=1e-9)


@pytest.mark.parametrize("margin", [0.0, 95.0, -10.0])
def test_buffer_margin_out_of_range(margin):
    with pytest.raises(fit.FitError):
        fit.fit_buffer(80.0, 1e6, margin, 10e-12)


# vector files

def test_table_with_repeated_header():
    columns = fit.read_table(CASES / "appended.dat", 3)
    assert columns[0] == [-40.0, 85.0, -40.0, 85.0]
    assert columns[2] == [1.0, 2.0, 3.0, 4.0]


@pytest.mark.parametrize("name", ["garbled.dat", "short.dat", "nan.dat", "empty.dat", "absent.dat"])
def test_table_bad(name):
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / name, 3)


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model.params"
    fit.write_parameters(path, {"nf": 1.0131442, "vg0": 1.1039758})
    assert path.read_text() == "nf = 1.0131442\nvg0 = 1.1039758\n"
    card = fit.model_card("m", {"nf": 1.0131442, "vg0": 1.1039758}, ["vg0", "nf"])
    assert card == ".model m sisgap vg0=1.1039758 nf=1.0131442"
