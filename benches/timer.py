"""Whole timer from reset through two sequenced refreshes, at the corner's temperature and supply."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tick import bench, leakage, measure, sequencer

LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
NETLIST = bench.ROOT / "build/rtl/tick_sequencer_synth.v"
LOGIC = bench.ROOT / "spice/tick_logic.spice"


def main():
    corner = bench.corner_from_env()
    code, centre_period = bench.production_trim(corner)
    bench.emit("code", code)
    bench.emit("centre_period_ms", centre_period * 1e3)

    # two sequenced refreshes come about 202 ring periods after reset; the run stops once the second
    # has started
    stop = bench.run_length(code, centre_period, 206)
    data = bench.run_timer(corner, "timer", code, corner.temp, corner.vdd, stop,
                           until=lambda record: len(bench.refreshes(record, corner.vdd)) >= 2)
    time = data["time"]
    refreshes = bench.refreshes(data, corner.vdd)
    if len(refreshes) < 2:
        raise bench.BenchError(f"{len(refreshes)} sequenced refreshes by {stop:g} s")
    (first_start, first_end), (second_start, _) = refreshes[0], refreshes[1]

    ticks = bench.tick_rises(data, corner.vdd)
    period = measure.mean_period(ticks, first_end, second_start)
    bench.emit("tick_period_ms", period * 1e3)
    bench.emit("tick_error_pct", measure.error_pct(period, bench.TARGET_PERIOD))

    # the trim, tempco and line benches read the bias held after reset tracking, as here before the
    # first sequenced refresh
    held = bench.held_period_in_run(data, corner.vdd, "timer")
    bench.emit("held_period_ms", held * 1e3)
    bench.emit("refresh_vs_held_pct", measure.error_pct(period, held))

    clocks = bench.clock_rises(data, corner.vdd)
    inside = ticks[(ticks > first_end) & (ticks < second_start)]
    per_tick = [((clocks > a) & (clocks <= b)).sum() for a, b in zip(inside[:-1], inside[1:])]
    bench.emit("ring_periods_per_tick_min", min(per_tick))
    bench.emit("ring_periods_per_tick_max", max(per_tick))
    bench.emit("ring_periods_per_refresh", ((clocks > first_start) & (clocks <= second_start)).sum())

    # power over one whole interval, refresh included; a meter reads current into its pin as positive
    total = 0.0
    for block in bench.SUPPLIES:
        current = measure.window_average(time, data[f"i(vm_{block})"], first_start, second_start)
        power = current * corner.vdd * 1e9
        total += power
        bench.emit(f"power_{block}_nw", power)

    # The sequencer's leakage comes from its netlist on transistors at this corner. The stand-in cells
    # in tick_logic stay in power_logic for their switching charge, and their leakage comes out of it,
    # since the netlist already holds the cells that they stand for.
    stdcell = bench.stdcell_spice()
    liberty = bench.pdk_path(LIBERTY)
    sequencer_power, duties = sequencer.sequencer_leakage(corner.folder, corner.header, stdcell, liberty, NETLIST,
                                                          corner.temp, corner.vdd)
    standin, _ = sequencer.standin_leakage(corner.folder, corner.header, stdcell, LOGIC, duties, corner.temp,
                                           corner.vdd)
    bench.emit("standin_leakage_nw", standin * 1e9)
    bench.emit("sequencer_liberty_nw", leakage.netlist_leakage_nw(NETLIST, liberty))
    bench.emit("sequencer_leakage_nw", sequencer_power * 1e9)
    bench.emit("power_nw", total - standin * 1e9 + sequencer_power * 1e9)


if __name__ == "__main__":
    main()
