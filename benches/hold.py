"""Tick period drift across one 250 ms hold with the ring running, and the held-node leakage by source."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tick import bench, measure

# replicas on a copy of the held voltage, outside the timer, with mid at vdd as the pull-up holds it;
# they repeat the inner switch and readout sizes of tick_core and must be kept equal to them
REPLICAS = [
    "* held-node leakage replicas",
    "ehold hold_copy 0 xtimer.xcore.hold 0 1",
    "vreplica replica_supply 0 {vdd}",
    "* inner switch as placed: channel plus the junction on the hold side",
    "vm_inner hold_copy inner_source 0",
    "xinner_copy replica_supply 0 inner_source 0 sg13_hv_nmos w=4u l=0.45u",
    "* both diffusions on the held voltage: the bulk carries two junctions and no channel",
    "vm_junction junction_bulk 0 0",
    "xjunction_copy hold_copy 0 hold_copy junction_bulk sg13_hv_nmos w=4u l=0.45u",
    "* readout gate",
    "vm_gate hold_copy gate_copy 0",
    "xread_copy replica_supply gate_copy 0 0 sg13_hv_nmos w=8u l=25u",
]
LEAKS = ("i(vm_inner)", "i(vm_junction)", "i(vm_gate)")

# at fast the first settled tick period starts 28 to 32 ms after power-up, so reset tracks past it
RELEASE = 40e-3

# the pedestal is read from just before sample falls to when mid, pulled to vdd, has settled; the
# hold change and leakage run from there to the last tick rise before enable rises for the refresh
BEFORE_OPENING = 20e-6
AFTER_OPENING = 1e-3


def main():
    corner = bench.corner_from_env()
    code, centre_period = bench.production_trim(corner)
    bench.emit("code", code)

    stop = bench.run_length(code, centre_period, 106, RELEASE)
    data = bench.run_timer(corner, "hold", code, corner.temp, corner.vdd, stop, release=RELEASE,
                           abstol=1e-16, extra_lines=REPLICAS, extra_saves=LEAKS + ("v(xtimer.xcore.hold)",),
                           until=lambda record: bool(bench.refreshes(record, corner.vdd, RELEASE)))
    time = data["time"]
    refreshes = bench.refreshes(data, corner.vdd, RELEASE)
    if not refreshes:
        raise bench.BenchError(f"no sequenced refresh by {stop:g} s")
    refresh = refreshes[0][0]

    # tracking ends when sample falls one ring period after a tick rise, so the hold's periods
    # start at the next tick rise
    openings = measure.crossings(time, data["v(xtimer.sample)"], corner.vdd / 2, "fall")
    openings = openings[(openings > RELEASE) & (openings < refresh)]
    if not openings.size:
        raise bench.BenchError("sample never fell after reset")
    opening = openings[0]
    ticks = bench.tick_rises(data, corner.vdd)
    held = ticks[(ticks > opening) & (ticks < refresh)]
    if held.size < 10:
        raise bench.BenchError(f"only {held.size} tick edges in the hold")
    first, last = measure.first_and_last_period(held, opening, refresh)
    drift = measure.error_pct(last, first)
    bench.emit("opening_ms", opening * 1e3)
    bench.emit("period_first_ms", first * 1e3)
    bench.emit("period_last_ms", last * 1e3)
    bench.emit("drift_signed_pct", drift)
    bench.emit("drift_pct", abs(drift))

    # positive leakage discharges the hold
    hold_voltage = data["v(xtimer.xcore.hold)"]
    start, end = opening + AFTER_OPENING, held[-1]
    pedestal = measure.change_between(time, hold_voltage, opening - BEFORE_OPENING, start)
    change = measure.change_between(time, hold_voltage, start, end)
    switch_total = measure.window_average(time, data["i(vm_inner)"], start, end)
    junction = 0.5 * measure.window_average(time, data["i(vm_junction)"], start, end)
    gate = measure.window_average(time, data["i(vm_gate)"], start, end)
    bench.emit("pedestal_mv", pedestal * 1e3)
    bench.emit("hold_change_mv", change * 1e3)
    bench.emit("leak_switch_fa", (switch_total - junction) * 1e15)
    bench.emit("leak_junction_fa", junction * 1e15)
    bench.emit("leak_gate_fa", gate * 1e15)
    bench.emit("leak_total_fa", (switch_total + gate) * 1e15)


if __name__ == "__main__":
    main()
