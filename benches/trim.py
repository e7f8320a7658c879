"""Production trim at 27 C and 1.2 V, then the trimmed tick period against 10 ms."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tick import bench, measure


def main():
    corner = bench.corner_from_env()
    code, centre_period = bench.production_trim(corner)
    period = bench.trim_period(corner, code, bench.trimmed_longest(code, centre_period))
    bench.emit("code", code)
    bench.emit("centre_period_ms", centre_period * 1e3)
    bench.emit("period_ms", period * 1e3)
    bench.emit("error_pct", measure.error_pct(period, bench.TARGET_PERIOD))


if __name__ == "__main__":
    main()
