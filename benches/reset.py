"""A 20 us reset from power-up with the hold at 0 V, with either ring node leading.

The ring has not started 20 us after power-up, so the restorer still holds the clock at the level it
powers up in; clock_levels_seen counts the levels met at release. The tracking logic for both
levels is shown by the cosim bench.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from tick import bench, measure

PULSE = 20e-6
STOP = PULSE + bench.SETTLE_MAX + 2 * bench.CENTRE_PERIOD_MAX

# the charged node sets which ring node leads once the ring starts
KICKS = {"a": ".ic v(xtimer.xring.xc1.1)=0.3", "b": ".ic v(xtimer.xring.xc2.1)=0.3"}


def tracking_ends(data, vdd):
    falls = measure.crossings(data["time"], data["v(xtimer.sample)"], vdd / 2, "fall")
    return falls[falls > PULSE]


def ticks_after_tracking(data, vdd):
    falls = tracking_ends(data, vdd)
    if not falls.size:
        return falls
    ticks = bench.tick_rises(data, vdd)
    return ticks[ticks > falls[0]]


def main():
    corner = bench.corner_from_env()
    code, _ = bench.production_trim(corner)
    bench.emit("code", code)
    levels = set()
    for key, kick in KICKS.items():
        data = bench.run_timer(corner, f"reset_{key}", code, corner.temp, corner.vdd, STOP,
                               release=PULSE, kick=kick, extra_saves=("v(xtimer.xcore.hold)",),
                               until=lambda record: bench.settled(record, corner.vdd, PULSE) is not None)
        time = data["time"]
        level = int(np.interp(PULSE, time, data["v(xtimer.clock)"]) > corner.vdd / 2)
        levels.add(level)
        falls = tracking_ends(data, corner.vdd)
        if not falls.size:
            raise bench.BenchError(f"tracking never ended in reset_{key}")
        ticks = ticks_after_tracking(data, corner.vdd)
        if ticks.size < 3:
            raise bench.BenchError(f"only {ticks.size} tick edges after tracking in reset_{key}")
        settled = bench.settled(data, corner.vdd, PULSE)
        if settled is None:
            raise bench.BenchError(f"no tick period settled in reset_{key} by {time[-1]:g} s")
        held = np.interp(falls[0] + 1e-3, time, data["v(xtimer.xcore.hold)"])
        bench.emit(f"clock_at_release_{key}", level)
        bench.emit(f"tracking_ms_{key}", (falls[0] - PULSE) * 1e3)
        bench.emit(f"held_v_{key}", held)
        bench.emit(f"period_ms_{key}", settled[0] * 1e3)
    bench.emit("clock_levels_seen", len(levels))


if __name__ == "__main__":
    main()
