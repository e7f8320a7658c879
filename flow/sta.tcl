read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_RESULTS)/6_final.odb
# setup at 1 us is stricter than at 400 Hz, and hold does not depend on the period
set ::timing_period_ns 1000
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(STA_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -format end -group_path_count 1000 -endpoint_path_count 1 -digits 4
report_checks -path_delay min -format end -group_path_count 1000 -endpoint_path_count 1 -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# fill and every other physical cell stay in, for the leakage sum
if {[info exists ::env(STA_NETLIST)]} {
    write_verilog $::env(STA_NETLIST)
}
