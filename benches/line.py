"""Trimmed tick period at 1.08 and 1.32 V through 10 kohm, at the corner's temperature."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tick import bench, measure


def main():
    corner = bench.corner_from_env()
    code, centre_period = bench.production_trim(corner)
    longest = bench.trimmed_longest(code, centre_period)
    bench.emit("code", code)
    low = bench.hold_period(corner, "line_low", code, corner.temp, 1.08, longest)
    high = bench.hold_period(corner, "line_high", code, corner.temp, 1.32, longest)
    bench.emit("period_low_ms", low * 1e3)
    bench.emit("period_high_ms", high * 1e3)
    bench.emit("change_pct", abs(measure.error_pct(high, low)))


if __name__ == "__main__":
    main()
