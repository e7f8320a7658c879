* tick_logic: the refresh sequencer, co-simulated in Icarus, with kit buffers on its outputs
*
* The d_cosim model tick_sequencer_vvp is not defined here. Every deck that uses this block defines
* it with the project's path to the compiled sequencer, for example
*   .model tick_sequencer_vvp d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/tick_sequencer.vvp"])
* because signoff replaces $ROOT in decks and in the files they include, but not in library cells.

.subckt tick_logic vdd vss clock rst_n enable sample tick

* one threshold at half the corner's supply, so a slow crossing is never unknown
aadc [clock rst_n] [clock_d rst_n_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2})

* Icarus orders the ports by declaration, one vector each way
acosim [clock_d rst_n_d] [enable_d sample_d tick_d] tick_sequencer_vvp

adac [enable_d sample_d tick_d] [enable_model sample_model tick_model] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=37p t_fall=30p)

* outputs at transistor level
xenable enable enable_model vdd vss sg13g2_buf_1
xsample sample sample_model vdd vss sg13g2_buf_1
xtick tick tick_model vdd vss sg13g2_buf_1

* clock pin load: two dfrbpq_1 CLK pins and one a21oi input in the synthesized netlist (8.6 fF,
* typical Liberty) against a nand3_1 with all inputs on clock (8.9 fF). The timer bench takes the
* leakage of this cell and of the three buffers out of the logic supply's power, because the
* sequencer's own netlist is counted on transistors.
xclockload clock_load clock clock clock vdd vss sg13g2_nand3_1

.ends tick_logic
