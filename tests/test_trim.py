import math
import warnings

import pytest

from tick.trim import LAST_CODE, MEASURE_CODE, TARGET_TICK, tick_period, trim_code

# ring period (ms) at codes 0 to 31, typical corner, fixed 0.3 nA, from the ring_trim bench at
# typical on the ring before its power-up boost; `signoff sim signoff/timer.toml ring_trim --corner
# typical` on the present ring gives codes 0, 1, 13, 30 and 31 within 0.01 % of these
RING_MS = [
    1.88497, 1.93218, 1.97949, 2.02670, 2.07426, 2.12148, 2.16878, 2.21597,
    2.26354, 2.31075, 2.35804, 2.40525, 2.45280, 2.49999, 2.54729, 2.59448,
    2.64235, 2.68954, 2.73683, 2.78402, 2.83155, 2.87873, 2.92600, 2.97318,
    3.02070, 3.06788, 3.11514, 3.16232, 3.20983, 3.25700, 3.30426, 3.35141,
]


def tick_at(code, scale):
    return 4 * scale * RING_MS[code] * 1e-3


def measured_for(code, fraction=0.0):
    # scale the simulated ring so that 10 ms falls at code + fraction
    ring = RING_MS[code] + fraction * (RING_MS[code + 1] - RING_MS[code]) if fraction else RING_MS[code]
    scale = TARGET_TICK / (4 * ring * 1e-3)
    return tick_at(MEASURE_CODE, scale)


def test_nominal_ring_keeps_centre_code():
    assert trim_code(tick_at(MEASURE_CODE, 1.0)) == MEASURE_CODE
    assert trim_code(TARGET_TICK) == MEASURE_CODE


@pytest.mark.parametrize("code", [0, 1, 5, 13, 20, 30, 31])
def test_known_periods(code):
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        assert trim_code(measured_for(code)) == code


def test_slow_ring_gets_less_load_and_fast_ring_more():
    assert trim_code(TARGET_TICK * 1.2) < MEASURE_CODE < trim_code(TARGET_TICK / 1.2)


@pytest.mark.parametrize("code", [3, 20, 29])
def test_rounds_to_nearest_period(code):
    assert trim_code(measured_for(code, 0.3)) == code
    assert trim_code(measured_for(code, 0.7)) == code + 1


def test_model_matches_simulated_periods():
    measured = tick_at(MEASURE_CODE, 1.0)
    for code in (0, 7, 31):
        assert tick_period(code, measured) == pytest.approx(tick_at(code, 1.0), rel=1e-3)


def test_too_slow_is_clamped_to_code_0_with_warning():
    slow = measured_for(0) * 1.1
    with pytest.warns(RuntimeWarning, match="outside 0 to 31"):
        assert trim_code(slow) == 0


def test_too_fast_is_clamped_to_code_31_with_warning():
    fast = measured_for(LAST_CODE) / 1.1
    with pytest.warns(RuntimeWarning, match="outside 0 to 31"):
        assert trim_code(fast) == LAST_CODE


@pytest.mark.parametrize("bad", [-10e-3, 0, 0.0, math.nan, math.inf, -math.inf])
def test_bad_values_raise(bad):
    with pytest.raises(ValueError):
        trim_code(bad)


@pytest.mark.parametrize("bad", ["10e-3", None, True, [10e-3], 10e-3 + 0j, b"0.01"])
def test_non_numbers_raise(bad):
    with pytest.raises(TypeError):
        trim_code(bad)


def test_returns_plain_int():
    assert type(trim_code(TARGET_TICK)) is int
