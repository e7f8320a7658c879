* tick_timer: the whole wake-up timer; every vdd_* pin is tied to the SoC supply
.subckt tick_timer vdd_bias vdd_hold vdd_ring vdd_restore vdd_logic vss rst_n
+ trim0 trim1 trim2 trim3 trim4 tick

xcore vdd_bias vdd_hold vss enable sample vbias iring tick_core
xring vdd_ring vss iring ring load0 load1 load2 irestore tick_ring

* one third of the trim bank on each ring node
xtrim0 load0 vss trim0 trim1 trim2 trim3 trim4 tick_trim
xtrim1 load1 vss trim0 trim1 trim2 trim3 trim4 tick_trim
xtrim2 load2 vss trim0 trim1 trim2 trim3 trim4 tick_trim

xrestore vdd_restore vss ring irestore clock tick_restore
xlogic vdd_logic vss clock rst_n enable sample tick tick_logic

* estimated wire loads between blocks; the core's own wiring comes from its extraction
* enable and sample cross from the logic to the core, about 100 um each
xwire_enable enable vss cparasitic c=10f
xwire_sample sample vss cparasitic c=10f
xwire_clock clock vss cparasitic c=5f
xwire_iring iring vss cparasitic c=2f
xwire_ring ring vss cparasitic c=2f
xwire_irestore irestore vss cparasitic c=2f
.ends tick_timer
