# Both clocks are kept out of the tree. At 400 Hz the clock port drives the divider's two flip-flops
# and the sample gate directly, and the inverter on tick the count's five, with no buffer. With
# count_clock in the step, repair_clock_inverters cloned the inverter that carries it and the tree
# builder then crashed (signal 11).
delete_generated_clock [get_clocks count_clock]
delete_clock [get_clocks clock]
