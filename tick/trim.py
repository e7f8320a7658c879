import math
import numbers
import warnings

TARGET_TICK = 10e-3
MEASURE_CODE = 13
LAST_CODE = 31

# ring load at the typical corner, three nodes together. The ratio comes from the
# least-squares fit over codes 0 to 31 of the ring_trim bench at typical (c0_over_cu = 37.637,
# fit error 0.013 %). C_U is the bit-0 capacitance of the three tick_trim instances.
C_U = 12.91e-15
C_0 = 37.637 * C_U


def tick_period(code, measured):
    """Tick period at trim code `code`, from a tick period measured at MEASURE_CODE."""
    return measured * (C_0 + code * C_U) / (C_0 + MEASURE_CODE * C_U)


def trim_code(measured):
    """Trim code nearest to a 10 ms tick, from one tick period (seconds) measured at code 13."""
    if isinstance(measured, bool) or not isinstance(measured, numbers.Real):
        raise TypeError(f"measured tick period must be a number of seconds, got {measured!r}")
    measured = float(measured)
    if not math.isfinite(measured) or measured <= 0:
        raise ValueError(f"measured tick period must be positive and finite, got {measured!r}")

    # the period is linear in the code, so the nearest code is also the nearest period
    exact = ((C_0 + MEASURE_CODE * C_U) * TARGET_TICK / measured - C_0) / C_U
    code = math.floor(exact + 0.5)

    if code < 0 or code > LAST_CODE:
        clamped = min(max(code, 0), LAST_CODE)
        warnings.warn(
            f"tick period {measured * 1e3:.4g} ms at code {MEASURE_CODE} needs code {exact:.1f}, "
            f"outside 0 to {LAST_CODE}; returning {clamped}",
            RuntimeWarning,
            stacklevel=2,
        )
        return clamped
    return code
