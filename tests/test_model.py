import json
import math
from pathlib import Path

import numpy as np
import pytest

from tick import model

CASES = Path(__file__).parent / "cases"


def flat(**changes):
    """Parameters with no temperature terms beyond U_T: n = 1, 4.3 Mohm, 0.75 pC at code 13."""
    parameters = {
        "vdd": 1.2,
        "n": [1.0, 0.0],
        "r_ppd": [3.9e6, 0.0, 0.0],
        "r_high": [0.4e6, 0.0, 0.0],
        "charge": [0.75e-12, 0.0, 0.0],
        "pedestal": [0.0, 0.0, 0.0],
        "leakage": [0.0, 0.0, 0.0],
        "readout_slope": 1.4,
        "c0_over_cu": 37.6,
        "line_per_volt": 0.0,
        "pedestal_per_volt": 0.0,
    }
    parameters.update(changes)
    return model.check_parameters(parameters)


def test_k_is_six():
    assert model.K_RATIO == pytest.approx(6.0, rel=1e-12)


def test_thermal_voltage_at_27c():
    assert model.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)


def test_beta_multiplier_current():
    # 25.865 mV x ln 6 / 4.3 Mohm
    assert model.bias_current(flat(), 27.0) == pytest.approx(10.778e-9, rel=1e-3)
    assert model.bias_current(flat(n=[2.0, 0.0]), 27.0) == pytest.approx(21.556e-9, rel=1e-3)


def test_ring_current_is_a_32nd():
    parameters = flat()
    assert model.ring_current(parameters, 27.0, 1.2) == pytest.approx(model.bias_current(parameters, 27.0) / 32)


def test_period_from_charge_and_current():
    parameters = flat()
    expected = 4 * 0.75e-12 / (10.778e-9 / 32)
    assert model.tick_period(parameters, 13, 27.0, 1.2) == pytest.approx(expected, rel=1e-3)


def test_one_code_step_lengthens_by_one_unit():
    parameters = flat()
    step = model.tick_period(parameters, 14, 27.0, 1.2) / model.tick_period(parameters, 13, 27.0, 1.2)
    assert step == pytest.approx((37.6 + 14) / (37.6 + 13), rel=1e-12)
    assert model.tick_period(parameters, 0, 27.0, 1.2) < model.tick_period(parameters, 31, 27.0, 1.2)


def test_temperature_step():
    # a 10 K rise lifts the charge by 1 % and the current by the ratio of absolute temperatures
    parameters = flat(charge=[0.75e-12, 0.75e-15, 0.0])
    ratio = model.tick_period(parameters, 13, 37.0, 1.2) / model.tick_period(parameters, 13, 27.0, 1.2)
    assert ratio == pytest.approx(1.01 * 300.15 / 310.15, rel=1e-6)


def test_resistor_temperature_coefficient_lowers_current():
    parameters = flat(r_high=[0.4e6, 400.0, 0.0])
    hot = model.bias_current(parameters, 37.0) / model.bias_current(flat(), 37.0)
    assert hot == pytest.approx(4.3e6 / 4.304e6, rel=1e-9)


def test_droop_from_discharging_leakage_lengthens_the_period():
    # 10 fA for 250 ms on 10 pF is 0.25 mV, 0.69 % of current at gm/I = 1 / (1.4 U_T)
    parameters = flat(leakage=[10e-15, 0.0, 0.0])
    late = model.tick_period(parameters, 13, 27.0, 1.2, 0.25)
    early = model.tick_period(parameters, 13, 27.0, 1.2, 0.0)
    assert late / early == pytest.approx(math.exp(0.25e-3 / (1.4 * 25.865e-3)), rel=1e-4)
    charging = flat(leakage=[-10e-15, 0.0, 0.0])
    assert model.tick_period(charging, 13, 27.0, 1.2, 0.25) < early


def test_negative_pedestal_lengthens_the_period():
    low = flat(pedestal=[-0.2e-3, 0.0, 0.0])
    ratio = model.tick_period(low, 13, 27.0, 1.2) / model.tick_period(flat(), 13, 27.0, 1.2)
    assert ratio == pytest.approx(math.exp(0.2e-3 / (1.4 * 25.865e-3)), rel=1e-6)


def test_line_factor_sign():
    parameters = flat(line_per_volt=0.01)
    assert model.tick_period(parameters, 13, 27.0, 1.32) / model.tick_period(parameters, 13, 27.0, 1.2) == (
        pytest.approx(math.exp(0.0012), rel=1e-9))


def test_pedestal_falls_with_supply():
    # -0.4 mV/V over 0.12 V is -48 uV on the hold, so the higher supply gives the longer period
    parameters = flat(pedestal_per_volt=-0.4e-3)
    ratio = model.tick_period(parameters, 13, 27.0, 1.32) / model.tick_period(parameters, 13, 27.0, 1.2)
    assert ratio == pytest.approx(math.exp(48e-6 / (1.4 * 25.865e-3)), rel=1e-6)


def test_fit_slope():
    assert model.fit_slope("pedestal", {1.08: -0.1e-3, 1.32: -0.2e-3}) == pytest.approx(-0.1e-3 / 0.24)
    assert model.fit_slope("pedestal", {1.32: -0.1e-3, 1.08: -0.2e-3}) == pytest.approx(0.1e-3 / 0.24)
    with pytest.raises(model.ModelError):
        model.fit_slope("pedestal", {1.08: -0.1e-3})


def scaled_to(period):
    """flat() with the charge scaled so that code 13 gives `period` at 27 C and 1.2 V."""
    base = flat()
    scale = period / model.tick_period(base, 13, 27.0, 1.2)
    return flat(charge=[0.75e-12 * scale, 0.0, 0.0])


def test_production_code_of_10_ms_is_13():
    code, exact = model.production_code(scaled_to(10e-3))
    assert code == 13
    assert exact == pytest.approx(13.0, abs=1e-9)


def test_production_code_rounds_either_way():
    # a long centre period needs fewer units, a short one more
    ratio = 37.6
    long_code, long_exact = model.production_code(scaled_to(10e-3 * (ratio + 13) / (ratio + 12.4)))
    short_code, short_exact = model.production_code(scaled_to(10e-3 * (ratio + 13) / (ratio + 12.6)))
    assert (long_code, short_code) == (12, 13)
    assert long_exact == pytest.approx(12.4, abs=1e-9)
    assert short_exact == pytest.approx(12.6, abs=1e-9)


def test_production_code_clamps_at_both_ends():
    assert model.production_code(scaled_to(20e-3))[0] == 0
    assert model.production_code(scaled_to(5e-3))[0] == 31


@pytest.mark.parametrize("code", [-1, 32, 13.0, True, "13"])
def test_bad_code(code):
    with pytest.raises(model.ModelError):
        model.tick_period(flat(), code, 27.0, 1.2)


# fits

def test_fit_quadratic_recovers_coefficients():
    points = {temp: 2.0 + 0.01 * (temp - 27) - 1e-4 * (temp - 27) ** 2 for temp in (0.0, 27.0, 70.0)}
    assert model.fit_quadratic("x", points) == pytest.approx([2.0, 0.01, -1e-4], rel=1e-9)


def test_fit_quadratic_needs_three_temperatures():
    with pytest.raises(model.ModelError):
        model.fit_quadratic("x", {0.0: 1.0, 70.0: 2.0})


def test_fit_slope_factor_recovers_n():
    resistance = lambda temp: 4.3e6 * (1 + 300e-6 * (temp - 27))
    currents = {temp: (0.9 + 2e-4 * (temp - 27)) * model.thermal_voltage(temp) * math.log(6) / resistance(temp)
                for temp in (0.0, 27.0, 70.0)}
    n, residual = model.fit_slope_factor(currents, resistance)
    assert n == pytest.approx([0.9, 2e-4], rel=1e-6)
    assert residual == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bent", [0.0, 70.0])
def test_fit_slope_factor_residual_at_either_end(bent):
    resistance = lambda temp: 4.3e6
    currents = {temp: model.thermal_voltage(temp) * math.log(6) / 4.3e6 for temp in (0.0, 27.0, 70.0)}
    currents[bent] *= 1.003
    _, residual = model.fit_slope_factor(currents, resistance)
    assert 0.05 < residual < 0.3


def test_fit_trim_ratio():
    periods = {code: 1e-4 * (37.6 + code) for code in (0, 13, 31)}
    ratio, residual = model.fit_trim_ratio(periods)
    assert ratio == pytest.approx(37.6, rel=1e-9)
    assert residual == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("odd", [0, 31])
def test_fit_trim_ratio_residual_at_either_end(odd):
    periods = {code: 1e-4 * (37.6 + code) for code in (0, 13, 31)}
    periods[odd] *= 1.002
    assert model.fit_trim_ratio(periods)[1] > 0.05


def test_fit_trim_ratio_refuses_a_falling_period():
    with pytest.raises(model.ModelError):
        model.fit_trim_ratio({0: 3e-3, 31: 2e-3})


def test_fit_readout_slope():
    points = {temp: 1 / (1.35 * model.thermal_voltage(temp)) for temp in (0.0, 27.0, 70.0)}
    slope, spread = model.fit_readout_slope(points)
    assert slope == pytest.approx(1.35, rel=1e-9)
    assert spread == pytest.approx(0.0, abs=1e-9)


def test_fit_line_takes_the_bias_off_the_ring():
    ring = {1.08: 2.5e-3, 1.32: 2.5e-3 * math.exp(0.24 * 0.010)}
    bias = {1.08: 10e-9, 1.32: 10e-9 * math.exp(0.24 * 0.004)}
    assert model.fit_line(ring, bias) == pytest.approx(0.006, rel=1e-6)
    assert model.fit_line(bias, ring) == pytest.approx(-0.006, rel=1e-6)


# parameters

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model_parameters.json"
    model.write_parameters(flat(), path)
    assert model.read_parameters(path) == flat()


@pytest.mark.parametrize("change", [
    {"n": None},
    {"r_ppd": [-3.9e6, 0.0, 0.0]},
    {"charge": [0.0, 0.0, 0.0]},
    {"c0_over_cu": -1.0},
    {"readout_slope": float("nan")},
    {"pedestal": [0.0, 0.0]},
    {"line_per_volt": "0.01"},
    {"vdd": True},
    {"leakage": [0.0, float("inf"), 0.0]},
    {"extra": 1.0},
])
def test_garbled_parameters(change):
    parameters = dict(flat())
    for key, value in change.items():
        if value is None:
            del parameters[key]
        else:
            parameters[key] = value
    with pytest.raises(model.ModelError):
        model.check_parameters(parameters)


def test_garbled_parameters_file(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(flat())[:-5])
    with pytest.raises(model.ModelError):
        model.read_parameters(path)
    with pytest.raises(model.ModelError):
        model.read_parameters(tmp_path / "absent.json")


def test_negative_resistance_at_a_temperature():
    parameters = flat(r_high=[0.4e6, -0.1e6, 0.0])
    with pytest.raises(model.ModelError):
        model.tick_period(parameters, 13, 70.0, 1.2)


# ngspice output

def test_read_figures():
    text = (CASES / "model_figures.log").read_text()
    figures = model.read_figures(text, ["r_ppd_t0", "r_high_t0", "noise_high", "leakage_t70"])
    assert figures == {"r_ppd_t0": 3.81957e6, "r_high_t0": 459632.0, "noise_high": 8.46407e-08,
                       "leakage_t70": -8.06338e-16}


def test_read_figures_empty_value_fails():
    text = (CASES / "model_figures.log").read_text()
    with pytest.raises(model.ModelError):
        model.read_figures(text, ["noise_ppd"])


def test_read_figures_missing_twice_and_garbled():
    with pytest.raises(model.ModelError):
        model.read_figures("a = 1\n", ["a", "b"])
    with pytest.raises(model.ModelError):
        model.read_figures("a = 1\na = 2\n", ["a"])
    with pytest.raises(model.ModelError):
        model.read_figures("a = 1.2.3\n", ["a"])
    with pytest.raises(model.ModelError):
        model.read_figures("a = nan\n", ["a"])


def test_read_spectrum():
    frequency, density = model.read_spectrum(CASES / "model_spectrum.txt")
    assert frequency == pytest.approx([1e0, 1e1, 1e2, 1e3, 1e4, 1e5, 1e6])
    assert density == pytest.approx([2e-6] * 7)


@pytest.mark.parametrize("name", ["model_spectrum_nan.txt", "model_spectrum_ragged.txt", "absent.txt",
                                  "model_figures.log"])
def test_garbled_spectrum(name):
    with pytest.raises(model.ModelError):
        model.read_spectrum(CASES / name)


# jitter integrals

def test_white_noise_over_a_window():
    # the mean of white noise over T has a variance of S / (2 T), less about S for the band under 1 Hz
    frequency, density = model.read_spectrum(CASES / "model_spectrum.txt")
    for window in (10e-3, 20e-3):
        power = model.window_power(frequency, density, window, 1.0)
        assert power == pytest.approx(4e-12 * (1 / (2 * window) - 1), rel=0.005)


def test_flicker_noise_grows_as_the_lower_frequency_falls():
    frequency = np.logspace(-1, 6, 71)
    density = 1e-6 / np.sqrt(frequency)
    long_hold = model.window_power(frequency, density, 10e-3, 0.4)
    short_hold = model.window_power(frequency, density, 10e-3, 4.0)
    assert long_hold > short_hold
    # 1/f from 0.4 to 4 Hz adds ln 10 of the unit density squared
    assert long_hold - short_hold == pytest.approx(1e-12 * math.log(10), rel=0.01)


def test_total_power_of_white_noise():
    frequency, density = model.read_spectrum(CASES / "model_spectrum.txt")
    assert model.total_power(frequency, density) == pytest.approx(4e-12 * (1e6 - 1), rel=1e-3)


def test_period_jitter_weights_and_sums_in_power():
    frequency, density = model.read_spectrum(CASES / "model_spectrum.txt")
    one = model.window_power(frequency, density, 10e-3, 4.0)
    total, parts = model.period_jitter({"rising": (frequency, density, 0.5), "falling": (frequency, 2 * density, 0.5)},
                                       10e-3)
    assert parts["rising"] == pytest.approx(100 * math.sqrt(0.5 * one))
    assert parts["falling"] == pytest.approx(100 * math.sqrt(2.0 * one))
    assert total == pytest.approx(100 * math.sqrt(2.5 * one))
    with pytest.raises(model.ModelError):
        model.period_jitter({"rising": (frequency, density, 1.5)}, 10e-3)
    with pytest.raises(model.ModelError):
        model.period_jitter({}, 10e-3)


def test_bad_spectra():
    with pytest.raises(model.ModelError):
        model.window_power([1.0, 10.0], [1e-6, -1e-6], 1e-2, 1.0)
    with pytest.raises(model.ModelError):
        model.window_power([10.0, 1.0], [1e-6, 1e-6], 1e-2, 1.0)
    with pytest.raises(model.ModelError):
        model.window_power([1.0, 10.0], [1e-6, 1e-6], 0.0, 1.0)
    with pytest.raises(model.ModelError):
        model.window_power([1.0, 10.0], [1e-6, 1e-6], 1e-2, 0.1)


# curves

def test_curves(tmp_path):
    parameters = scaled_to(10e-3)
    code = model.write_curves(parameters, tmp_path)
    assert code == 13
    rows = (tmp_path / "model_temperature.csv").read_text().splitlines()
    assert rows[0] == "temperature_c,period_ms,error_pct"
    assert len(rows) == 16
    codes = (tmp_path / "model_code.csv").read_text().splitlines()
    assert len(codes) == 33
    assert codes[14].startswith("13,10,")
    hold = (tmp_path / "model_hold.csv").read_text().splitlines()
    assert hold[-1].startswith("250,")
