import math
import warnings

import pytest

from tick.trim import LAST_CODE, MEASURE_CODE, TARGET_TICK, tick_period, trim_code

# ring period (ms) at codes 0 to 31, typical corner, fixed 0.3 nA, from the ring_trim bench at
# typical (`signoff sim signoff/timer.toml ring_trim --corner typical`)
RING_MS = [
    1.88539, 1.93535, 1.98547, 2.03538, 2.08570, 2.13566, 2.18574, 2.23570,
    2.28609, 2.33605, 2.38616, 2.43608, 2.48639, 2.53636, 2.58641, 2.63637,
    2.68708, 2.73703, 2.78711, 2.83704, 2.88735, 2.93729, 2.98733, 3.03729,
    3.08765, 3.13759, 3.18764, 3.23757, 3.28787, 3.33781, 3.38783, 3.43777,
]


def tick_at(code, scale):
    return 4 * scale * RING_MS[code] * 1e-3


def measured_for(code, fraction=0.0):
    # scale the simulated ring so that 10 ms falls at code + fraction
    ring = RING_MS[code] + fraction * (RING_MS[code + 1] - RING_MS[code]) if fraction else RING_MS[code]
    scale = TARGET_TICK / (4 * ring * 1e-3)
    return tick_at(MEASURE_CODE, scale)


def test_10_ms_keeps_centre_code():
    assert trim_code(TARGET_TICK) == MEASURE_CODE


def test_ring_at_fixed_current():
    # 0.3 nA gives a 10.15 ms tick at code 13, and code 12 is the nearest to 10 ms
    assert trim_code(tick_at(MEASURE_CODE, 1.0)) == 12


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
