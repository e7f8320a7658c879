current_design tick_sequencer

# Restored ring clock, about 400 Hz. The sign-off timing sets ::timing_period_ns to 1 us, because at
# 2.5 ms the timer's single-precision times step by 0.5 ns at the 5 ms edge and hide hold slack.
if {![info exists ::timing_period_ns]} {
    set ::timing_period_ns 2500000
}
create_clock -name clock -period $::timing_period_ns [get_ports clock]

# The count steps on the falling tick through the inverter that clocks its flip-flops. The generated
# clock goes on that inverter's output, because the tree builder fails on one at the divider's own
# register output. The inverter is found from the tick net, as synthesis numbers its instances.
set tick_inverter [get_cells -filter "ref_name =~ sg13g2_inv*" \
    -of_objects [get_pins -of_objects [get_nets tick] -filter "direction == input"]]
create_generated_clock -name count_clock -source [get_ports clock] -divide_by 4 \
    [get_pins -of_objects $tick_inverter -filter "direction == output"]

# ports
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# each output runs about 100 um to the core, 10 fF in the whole-timer deck
set_load 0.01 [all_outputs]

# rst_n comes from the SoC with no relation to the ring clock. Its release is held to a bound
# instead of a clock edge, and removal is not checked.
set_input_delay 0 -clock clock [get_ports rst_n]
set_max_delay 100 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The analog core acts on enable, sample and tick for a ring period or longer, so the outputs only
# have to settle before the next rising clock edge. clock itself is data on its way to sample.
set_output_delay 0 -clock clock [all_outputs]
