tick_restore: clock edges, energy per edge, delay and idle current from a ring-like input

* the ring's clamp at slow and cold, the lowest swing the restorer must resolve
.param ring_top=0.5

* supply through 10 kohm
vsupply supply 0 {vdd}
rsupply supply vdd 10k

* ring-like node: 0.5 ms ramps through 490 kohm of rhigh into 0.3 pF, about the ring's 1 V/ms
vramp ramp 0 pwl(0 0 0.2m 0 0.7m {ring_top} 1.25m {ring_top} 1.75m 0 2.3m 0)
xsource ramp ring 0 rhigh w=0.5u l=150u
xnode ring 0 cap_cmim w=14u l=14u

* irestore is sunk by tick_ring
isink irestore 0 0.1n

xdut vdd 0 ring irestore clock tick_restore
* the latch starts low, as the ring does; at ss and 1.32 V the operating point failed and the
* transient that ngspice fell back on left the latch high, so the first clock edge was a fall
.ic v(xdut.latch)=0 v(xdut.sense)={vdd}

* the sequencer's clock pin load as in tick_logic, on its own supply
vload vload 0 {vdd}
xload load clock clock clock clock vload 0 sg13g2_nand4_1

* a second restorer on an ideal input, for the static thresholds and the input capacitance
vstatic_supply static_supply 0 {vdd}
rstatic_supply static_supply static_vdd 10k
vstatic static_ring 0 dc 0 ac 1
istatic static_irestore 0 0.1n
xstatic static_vdd 0 static_ring static_irestore static_clock tick_restore

* the nodes carry tens of picoamps, so the current and charge tolerances are cut to match;
* with the defaults the accepted points drift off KCL and the regeneration ends in "timestep too small"
.options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18 gmin=1e-16

.control
set num_threads=1

* static thresholds at the corner's supply, and their shift from 1.08 to 1.32 V;
* results that cross analyses are kept in shell variables, because each analysis opens a new plot
op
let half = static_supply / 2
set nominal = "$&static_supply"
set half = "$&half"
dc vstatic 0 0.8 0.5m
meas dc threshold_rise_v find v(static_ring) when v(static_clock)=$half rise=1
set rise_v = "$&threshold_rise_v"
dc vstatic 0.8 0 -0.5m
meas dc threshold_fall_v find v(static_ring) when v(static_clock)=$half fall=1
set fall_v = "$&threshold_fall_v"

alter vstatic_supply dc=1.08
dc vstatic 0 0.8 0.5m
meas dc rise_at_1v08 find v(static_ring) when v(static_clock)=0.54 rise=1
set rise_low = "$&rise_at_1v08"
dc vstatic 0.8 0 -0.5m
meas dc fall_at_1v08 find v(static_ring) when v(static_clock)=0.54 fall=1
set fall_low = "$&fall_at_1v08"
alter vstatic_supply dc=1.32
dc vstatic 0 0.8 0.5m
meas dc rise_at_1v32 find v(static_ring) when v(static_clock)=0.66 rise=1
set rise_high = "$&rise_at_1v32"
dc vstatic 0.8 0 -0.5m
meas dc fall_at_1v32 find v(static_ring) when v(static_clock)=0.66 fall=1
set fall_high = "$&fall_at_1v32"
alter vstatic_supply dc=$nominal

let rise_shift = abs($rise_high - $rise_low)
let fall_shift = abs($fall_high - $fall_low)
let threshold_vdd_shift_mv = 1e3 * (rise_shift + fall_shift + abs(rise_shift - fall_shift)) / 2
let threshold_hysteresis_mv = 1e3 * ($rise_v - $fall_v)
print threshold_hysteresis_mv threshold_vdd_shift_mv

* input capacitance with the input device off and with it fully on
alter vstatic dc=0
ac lin 1 1k 1k
let cin = abs(imag(i(vstatic))) / (2 * pi * 1e3)
set cin_low = "$&cin"
alter vstatic dc=0.5
ac lin 1 1k 1k
let cin = abs(imag(i(vstatic))) / (2 * pi * 1e3)
let input_cap_ff = 1e15 * (cin + $cin_low + abs(cin - $cin_low)) / 2
print input_cap_ff
alter vstatic dc=0

* one rising and one falling ring edge, with 5 ns steps at most to resolve the clock edges
let level = 0.1 * $nominal
set low = "$&level"
let level = 0.9 * $nominal
set high = "$&level"
save v(ring) v(clock) v(xdut.drive) i(vsupply) v(irestore)
tran 0.2u 2.3m 0 5n
meas tran clock_rise_s trig v(clock) val=$low rise=1 targ v(clock) val=$high rise=1
meas tran clock_fall_s trig v(clock) val=$high fall=1 targ v(clock) val=$low fall=1
meas tran drive_fall_s trig v(xdut.drive) val=$high fall=1 targ v(xdut.drive) val=$low fall=1
meas tran drive_rise_s trig v(xdut.drive) val=$low rise=1 targ v(xdut.drive) val=$high rise=1
meas tran delay_rise_s trig v(ring) val=$rise_v rise=1 targ v(clock) val=$half rise=1
meas tran delay_fall_s trig v(ring) val=$fall_v fall=1 targ v(clock) val=$half fall=1
meas tran clock_rise when v(clock)=$half rise=1
meas tran clock_fall when v(clock)=$half fall=1
let clock_rise_ns = clock_rise_s * 1e9
let clock_fall_ns = clock_fall_s * 1e9
let clock_edge_ns = (clock_rise_ns + clock_fall_ns + abs(clock_rise_ns - clock_fall_ns)) / 2
let kit_input_edge_ns = 1e9 * (drive_rise_s + drive_fall_s + abs(drive_rise_s - drive_fall_s)) / 2
let delay_rise_us = delay_rise_s * 1e6
let delay_fall_us = delay_fall_s * 1e6
print clock_rise_ns clock_fall_ns clock_edge_ns kit_input_edge_ns delay_rise_us delay_fall_us

* idle current with the ring low and high, away from the edges
meas tran supply_low avg i(vsupply) from=0.05m to=0.15m
meas tran supply_high avg i(vsupply) from=1.0m to=1.2m
meas tran supply_low_after avg i(vsupply) from=2.15m to=2.25m
meas tran charge integ i(vsupply) from=0.15m to=2.25m
let idle_low_na = -supply_low * 1e9
let idle_high_na = -supply_high * 1e9
let idle_low_after_na = -supply_low_after * 1e9
let idle_charge = -supply_low * (clock_rise - 0.15m) - supply_high * (clock_fall - clock_rise) - supply_low_after * (2.25m - clock_fall)
let energy_per_edge_fj = $nominal * (-charge - idle_charge) / 2 * 1e15
print idle_low_na idle_high_na idle_low_after_na energy_per_edge_fj

* average power at 800 edges a second, and the irestore pin
let power_nw = $nominal * (idle_low_na + idle_high_na) / 2 + 800 * energy_per_edge_fj * 1e-6
meas tran irestore_min_v min v(irestore) from=0.05m to=2.25m
print power_nw
.endc
.end
