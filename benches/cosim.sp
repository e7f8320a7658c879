tick_restore and tick_logic: ring periods per tick and per refresh, and tracking after reset

* a triangle of 1 ms period stands in for the 2.5 ms ring, so that 200 ring periods run in less time.
* The restorer needs about 0.2 ms below its falling threshold, so the period is not cut further.
.param period=1m

.model tick_sequencer_vvp d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/tick_sequencer.vvp"])

* supply through 10 kohm
vsupply supply 0 {vdd}
rsupply supply vdd 10k

* ring-like node through 490 kohm of rhigh into 0.3 pF
vtriangle triangle 0 pwl(0 0 {period/2} 0.5 {period} 0) r=0
xsource triangle ring 0 rhigh w=0.5u l=150u
xnode ring 0 cap_cmim w=14u l=14u
isink irestore 0 0.1n

* reset through 10 kohm with 1 us edges: released near the bottom of the ring (clock low), then a
* 20 us pulse released near the top (clock high)
vreset reset_source 0 pwl(0 0 2.12m 0 2.121m {vdd} 204.58m {vdd} 204.581m 0 204.6m 0 204.601m {vdd})
rreset reset_source rst_n 10k

xrestore vdd 0 ring irestore clock tick_restore
.include $ROOT/spice/tick_logic.spice
xlogic vdd 0 clock rst_n enable sample tick tick_logic

* the nodes carry tens of picoamps, so the current and charge tolerances are cut to match;
* with the defaults the accepted points drift off KCL and the regeneration ends in "timestep too small"
.options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18 gmin=1e-16

.control
set num_threads=1
save v(clock) v(rst_n) v(enable) v(sample) v(tick)
tran 1u 208m 0 5u
let half = 0.5 * vecmax(v(clock))
set half = "$&half"

* ring period from the clock, tick and refresh periods well after the first release
meas tran clock_period trig v(clock) val=$half rise=20 targ v(clock) val=$half rise=21
meas tran tick_period trig v(tick) val=$half rise=20 targ v(tick) val=$half rise=21
meas tran refresh_start_1 when v(enable)=$half rise=2
meas tran refresh_start_2 when v(enable)=$half rise=3
let ring_periods_per_tick = tick_period / clock_period
let ring_periods_per_refresh = (refresh_start_2 - refresh_start_1) / clock_period
print ring_periods_per_tick ring_periods_per_refresh

* tracking after each release: rising clock edges from the release up to the end of enable and sample
meas tran release_low when v(rst_n)=$half rise=1
meas tran release_high when v(rst_n)=$half rise=2
meas tran clock_at_release_low find v(clock) when v(rst_n)=$half rise=1
meas tran clock_at_release_high find v(clock) when v(rst_n)=$half rise=2
meas tran edge_low_1 when v(clock)=$half rise=1 td=2.12m
meas tran edge_low_2 when v(clock)=$half rise=2 td=2.12m
meas tran edge_low_3 when v(clock)=$half rise=3 td=2.12m
meas tran edge_high_1 when v(clock)=$half rise=1 td=204.6m
meas tran edge_high_2 when v(clock)=$half rise=2 td=204.6m
meas tran edge_high_3 when v(clock)=$half rise=3 td=204.6m
meas tran enable_end_low when v(enable)=$half fall=1 td=2.12m
meas tran sample_end_low when v(sample)=$half fall=1 td=2.12m
meas tran enable_end_high when v(enable)=$half fall=1 td=204.6m
meas tran sample_end_high when v(sample)=$half fall=1 td=204.6m
let enable_tracking_edges_clock_low = (enable_end_low ge edge_low_1) + (enable_end_low ge edge_low_2) + (enable_end_low ge edge_low_3)
let sample_tracking_edges_clock_low = (sample_end_low ge edge_low_1) + (sample_end_low ge edge_low_2) + (sample_end_low ge edge_low_3)
let enable_tracking_edges_clock_high = (enable_end_high ge edge_high_1) + (enable_end_high ge edge_high_2) + (enable_end_high ge edge_high_3)
let sample_tracking_edges_clock_high = (sample_end_high ge edge_high_1) + (sample_end_high ge edge_high_2) + (sample_end_high ge edge_high_3)
let enable_tracking_periods_clock_low = (enable_end_low - release_low) / clock_period
let enable_tracking_periods_clock_high = (enable_end_high - release_high) / clock_period
let tracking_end_after_edge_ns = (enable_end_low - edge_low_2) * 1e9
print enable_tracking_edges_clock_low sample_tracking_edges_clock_low
print enable_tracking_edges_clock_high sample_tracking_edges_clock_high
print enable_tracking_periods_clock_low enable_tracking_periods_clock_high tracking_end_after_edge_ns
.endc
.end
