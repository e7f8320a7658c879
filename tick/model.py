"""Tick period of the timer from the parameters of its blocks at one process corner."""

import argparse
import csv
import json
import math
import numbers
import re
import sys
from pathlib import Path

import numpy as np

from tick import measure

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
KELVIN = 273.15

# drawn values of tick_core, not fitted: m2 is 491.52u/8u against the diode's 256u/25u, and the
# readout is one 8u/25u unit against the diode's 32
K_RATIO = (491.52 / 8) / (256 / 25)
READOUT_RATIO = 1 / 32
HOLD_CAPACITANCE = 10e-12

RING_PERIODS = 4
REFERENCE_TEMP = 27.0
MEASURE_CODE = 13
LAST_CODE = 31
TARGET_PERIOD = 10e-3
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
HOLD_INTERVAL = 250e-3

QUADRATICS = ("r_ppd", "r_high", "charge", "pedestal", "leakage")
POSITIVE_AT_REFERENCE = ("r_ppd", "r_high", "charge")


class ModelError(ValueError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / ELECTRON


def quadratic(coefficients, temp):
    offset = temp - REFERENCE_TEMP
    return coefficients[0] + coefficients[1] * offset + coefficients[2] * offset ** 2


# parameters

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"parameter {name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ModelError(f"parameter {name} is not finite")
    return float(value)


def _numbers(name, value, count):
    if not isinstance(value, (list, tuple)) or len(value) != count:
        raise ModelError(f"parameter {name} must be a list of {count} numbers, got {value!r}")
    return [_number(f"{name}[{index}]", item) for index, item in enumerate(value)]


def check_parameters(parameters):
    """A clean copy of a parameter set; anything missing, garbled or unphysical raises ModelError."""
    if not isinstance(parameters, dict):
        raise ModelError("parameters must be a mapping")
    required = {"vdd", "n", "readout_slope", "c0_over_cu", "line_per_volt", "pedestal_per_volt", *QUADRATICS}
    missing = sorted(required - set(parameters))
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    clean = {name: _numbers(name, parameters[name], 3) for name in QUADRATICS}
    clean["n"] = _numbers("n", parameters["n"], 2)
    for name in ("vdd", "readout_slope", "c0_over_cu", "line_per_volt", "pedestal_per_volt"):
        clean[name] = _number(name, parameters[name])
    for name in POSITIVE_AT_REFERENCE:
        if clean[name][0] <= 0:
            raise ModelError(f"parameter {name} is {clean[name][0]:g} at {REFERENCE_TEMP:g} C, not positive")
    for name in ("vdd", "readout_slope", "c0_over_cu"):
        if clean[name] <= 0:
            raise ModelError(f"parameter {name} is {clean[name]:g}, not positive")
    if clean["n"][0] <= 0:
        raise ModelError(f"parameter n is {clean['n'][0]:g} at {REFERENCE_TEMP:g} C, not positive")
    unknown = sorted(set(parameters) - required)
    if unknown:
        raise ModelError(f"unknown parameters: {', '.join(unknown)}")
    return clean


def read_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from error
    return check_parameters(parameters)


def write_parameters(parameters, path):
    Path(path).write_text(json.dumps(check_parameters(parameters), indent=2) + "\n")


# equations

def _positive(name, value, temp):
    if not value > 0:
        raise ModelError(f"{name} is {value:g} at {temp:g} C")
    return value


def resistance(parameters, temp):
    ppd = _positive("R_ppd", quadratic(parameters["r_ppd"], temp), temp)
    high = _positive("R_high", quadratic(parameters["r_high"], temp), temp)
    return ppd + high


def slope_factor(parameters, temp):
    n_reference, n_per_kelvin = parameters["n"]
    return _positive("n", n_reference + n_per_kelvin * (temp - REFERENCE_TEMP), temp)


def bias_current(parameters, temp):
    """Branch current of the beta multiplier."""
    return slope_factor(parameters, temp) * thermal_voltage(temp) * math.log(K_RATIO) / resistance(parameters, temp)


def gm_over_i(parameters, temp):
    """Transconductance over current of the hold readout."""
    return 1.0 / (parameters["readout_slope"] * thermal_voltage(temp))


def held_shift(parameters, temp, vdd, hold_time):
    """Held voltage against the sampled bias: the pedestal at this supply, then the droop from
    leakage, which is positive when it discharges the hold."""
    pedestal = quadratic(parameters["pedestal"], temp) + parameters["pedestal_per_volt"] * (vdd - parameters["vdd"])
    return pedestal - quadratic(parameters["leakage"], temp) * hold_time / HOLD_CAPACITANCE


def ring_current(parameters, temp, vdd, hold_time=0.0):
    copy = bias_current(parameters, temp) * READOUT_RATIO
    return copy * math.exp(gm_over_i(parameters, temp) * held_shift(parameters, temp, vdd, hold_time))


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code <= LAST_CODE:
        raise ModelError(f"trim code {code!r} is not 0 to {LAST_CODE}")
    return int(code)


def ring_charge(parameters, temp, code):
    """Charge per ring period, 3 C(code) vhi(T)."""
    ratio = parameters["c0_over_cu"]
    at_centre = _positive("Q", quadratic(parameters["charge"], temp), temp)
    return at_centre * (ratio + check_code(code)) / (ratio + MEASURE_CODE)


def line_factor(parameters, vdd):
    return math.exp(parameters["line_per_volt"] * (vdd - parameters["vdd"]))


def tick_period(parameters, code, temp, vdd, hold_time=0.0):
    ring = ring_charge(parameters, temp, code) / ring_current(parameters, temp, vdd, hold_time)
    return RING_PERIODS * ring * line_factor(parameters, vdd)


def production_code(parameters, hold_time=0.0):
    """Trim code nearest to 10 ms at 27 C and 1.2 V, clamped to the range, and the unclamped value."""
    centre = tick_period(parameters, MEASURE_CODE, TRIM_TEMP, TRIM_VDD, hold_time)
    ratio = parameters["c0_over_cu"]
    exact = (ratio + MEASURE_CODE) * TARGET_PERIOD / centre - ratio
    return min(max(math.floor(exact + 0.5), 0), LAST_CODE), exact


# fits from block simulations

def _points(name, points, least):
    if not isinstance(points, dict) or len(points) < least:
        raise ModelError(f"{name}: needs at least {least} points, got {points!r}")
    keys = sorted(points)
    values = [_number(f"{name} at {key}", points[key]) for key in keys]
    return np.array([_number(f"{name} key", key) for key in keys]), np.array(values)


def fit_quadratic(name, points):
    """Coefficients about 27 C through three or more temperatures (least squares beyond three)."""
    temps, values = _points(name, points, 3)
    if len(set(temps)) < 3:
        raise ModelError(f"{name}: needs three distinct temperatures")
    offsets = temps - REFERENCE_TEMP
    matrix = np.stack([np.ones_like(offsets), offsets, offsets ** 2], axis=1)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return [float(value) for value in coefficients]


def fit_slope_factor(currents, resistances):
    """n at 27 C and its slope per kelvin from the bias current over temperature, and the largest
    residual of that line in percent."""
    temps, values = _points("bias current", currents, 2)
    factors = []
    for temp, current in zip(temps, values):
        if current <= 0:
            raise ModelError(f"bias current {current:g} A at {temp:g} C")
        factors.append(current * resistances(temp) / (thermal_voltage(temp) * math.log(K_RATIO)))
    slope, intercept = np.polyfit(temps - REFERENCE_TEMP, factors, 1)
    fitted = intercept + slope * (temps - REFERENCE_TEMP)
    residual = float(np.max(np.abs(np.array(factors) / fitted - 1))) * 100
    return [float(intercept), float(slope)], residual


def fit_trim_ratio(periods):
    """C0/Cu from ring periods at two or more codes and one current, and the largest residual in
    percent of the straight line through them."""
    codes, values = _points("trim periods", periods, 2)
    slope, intercept = np.polyfit(codes, values, 1)
    if not slope > 0 or not intercept > 0:
        raise ModelError(f"ring period against code has slope {slope:g} and intercept {intercept:g}")
    residual = float(np.max(np.abs(values / (intercept + slope * codes) - 1))) * 100
    return float(intercept / slope), residual


def fit_readout_slope(gm_points):
    """Slope factor of the readout, n = 1 / (U_T gm/I), averaged over temperature."""
    temps, values = _points("readout gm/I", gm_points, 1)
    if np.any(values <= 0):
        raise ModelError("readout gm/I must be positive")
    slopes = [1.0 / (value * thermal_voltage(temp)) for temp, value in zip(temps, values)]
    return float(np.mean(slopes)), float(np.max(np.abs(np.array(slopes) / np.mean(slopes) - 1))) * 100


def fit_line(ring_periods, bias_currents):
    """Line sensitivity of the period, d ln T / d vdd, from the ring at a fixed injected current and
    the bias current, each at two supplies. The pedestal's own slope is a separate term."""
    ring_supplies, ring_values = _points("line ring periods", ring_periods, 2)
    bias_supplies, bias_values = _points("line bias currents", bias_currents, 2)
    if np.any(ring_values <= 0) or np.any(bias_values <= 0):
        raise ModelError("line periods and currents must be positive")
    ring_slope = np.polyfit(ring_supplies, np.log(ring_values), 1)[0]
    bias_slope = np.polyfit(bias_supplies, np.log(bias_values), 1)[0]
    return float(ring_slope - bias_slope)


def fit_slope(name, points):
    """Slope of a straight line through two or more points."""
    keys, values = _points(name, points, 2)
    if len(set(keys)) < 2:
        raise ModelError(f"{name}: needs two distinct points")
    return float(np.polyfit(keys, values, 1)[0])


# period jitter from .noise spectra

def _check_spectrum(frequency, density, low):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or frequency.size < 2:
        raise ModelError("spectrum needs matching frequency and density of at least two points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("spectrum frequencies must be positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("spectrum density must be finite and not negative")
    if not frequency[0] <= low < frequency[-1]:
        raise ModelError(f"lower frequency {low!r} lies outside the spectrum")
    return frequency, density


def _integrate(frequency, density, low, weight, points_per_decade=400):
    # log-log interpolation between the simulated points, so that the sinc nulls are resolved
    decades = math.log10(frequency[-1] / low)
    grid = np.logspace(math.log10(low), math.log10(frequency[-1]), max(int(decades * points_per_decade), 2))
    floor = np.finfo(float).tiny
    level = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, floor))))
    return float(np.trapezoid(level ** 2 * weight(grid), grid))


def window_power(frequency, density, window, low):
    """Variance of the mean of a noise over one window of that length: the density squared through
    |sinc(pi f window)|^2, from low to the last frequency."""
    frequency, density = _check_spectrum(frequency, density, low)
    if isinstance(window, bool) or not isinstance(window, numbers.Real) or not window > 0:
        raise ModelError(f"window {window!r} is not a positive time")
    return _integrate(frequency, density, low, lambda grid: np.sinc(grid * window) ** 2)


def total_power(frequency, density):
    """Variance of a noise over the whole spectrum."""
    frequency, density = _check_spectrum(frequency, density, float(np.asarray(frequency, dtype=float)[0]))
    return _integrate(frequency, density, frequency[0], np.ones_like)


def period_jitter(parts, period, low=1 / HOLD_INTERVAL):
    """Rms period jitter in percent, and each part's share, from relative noise densities.

    parts maps a name to (frequency, relative density, weight), the weight being the share of the
    period during which that noise acts. Parts add in power, as if they were uncorrelated.
    """
    if not parts:
        raise ModelError("no noise parts")
    powers = {}
    for name, (frequency, density, weight) in parts.items():
        if isinstance(weight, bool) or not isinstance(weight, numbers.Real) or not 0 < weight <= 1:
            raise ModelError(f"weight of {name} is {weight!r}, not in (0, 1]")
        powers[name] = weight * window_power(frequency, density, period, low)
    return 100 * math.sqrt(sum(powers.values())), {name: 100 * math.sqrt(power) for name, power in powers.items()}


# ngspice output

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Values of `name = number` lines in an ngspice log, for each of names.

    A name that is missing, given twice or not followed by a finite number raises ModelError.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise ModelError(f"{name} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"{name} = {match.group(2)} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{name} is {match.group(2)}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"not printed: {', '.join(missing)}")
    return found


def read_spectrum(path):
    """Frequency and density columns of an ngspice wrdata file of one noise spectrum, written with
    wr_singlescale and wr_vecnames."""
    try:
        columns = measure.read_wrdata(path, ["onoise_spectrum"], scale="frequency")
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    frequency, density = columns["frequency"], columns["onoise_spectrum"]
    if frequency.size < 2:
        raise ModelError(f"{path}: needs at least two rows")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{path}: frequencies are not positive and rising")
    if np.any(density < 0):
        raise ModelError(f"{path}: negative density")
    return frequency, density


# curves

SWEEPS = {
    "temperature": ("temperature_c", [float(temp) for temp in range(0, 71, 5)]),
    "supply": ("vdd_v", [round(1.08 + 0.02 * step, 2) for step in range(13)]),
    "hold": ("hold_ms", [float(step) * 10 for step in range(26)]),
    "code": ("code", list(range(LAST_CODE + 1))),
}


def curves(parameters):
    """Rows of each curve at the production code; every axis not swept stays at 27 C, 1.2 V, the
    start of the hold and the production code."""
    code, _ = production_code(parameters)
    tables = {}
    for sweep, (column, values) in SWEEPS.items():
        rows = []
        for value in values:
            point = {"code": code, "temp": TRIM_TEMP, "vdd": TRIM_VDD, "hold_time": 0.0}
            point[{"temperature": "temp", "supply": "vdd", "hold": "hold_time", "code": "code"}[sweep]] = (
                value / 1e3 if sweep == "hold" else value)
            period = tick_period(parameters, point["code"], point["temp"], point["vdd"], point["hold_time"])
            rows.append({column: value, "period_ms": period * 1e3,
                         "error_pct": 100 * (period / TARGET_PERIOD - 1)})
        tables[sweep] = rows
    return code, tables


def write_curves(parameters, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    code, tables = curves(parameters)
    for sweep, rows in tables.items():
        with open(folder / f"model_{sweep}.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            for row in rows:
                writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                                 for key, value in row.items()})
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(description="period curves of the model from a parameters file")
    parser.add_argument("parameters", help="model_parameters.json written by the model bench")
    parser.add_argument("folder", help="where the CSV files go")
    arguments = parser.parse_args(argv)
    try:
        code = write_curves(read_parameters(arguments.parameters), arguments.folder)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"model curves at code {code} in {arguments.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
