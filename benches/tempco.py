"""Trimmed tick period over 0 to 70 C at the corner's supply, refreshed at each temperature."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tick import bench, measure

TEMPERATURES = (0.0, 27.0, 50.0, 70.0)


def main():
    corner = bench.corner_from_env()
    code, centre_period = bench.production_trim(corner)
    longest = bench.trimmed_longest(code, centre_period)
    bench.emit("code", code)
    periods = {}
    for temp in TEMPERATURES:
        periods[temp] = bench.hold_period(corner, f"tempco_{temp:g}c", code, temp, corner.vdd, longest)
        bench.emit(f"period_{temp:g}c_ms", periods[temp] * 1e3)
    deviation, where = measure.largest_deviation_pct(periods, periods[27.0])
    bench.emit("worst_temp_c", where)
    bench.emit("deviation_pct", deviation)


if __name__ == "__main__":
    main()
