* stand-ins as tick_logic places them
.subckt tick_logic vdd vss clock rst_n enable sample tick
aadc [clock rst_n] [clock_d rst_n_d] logic_in
xenable enable enable_model vdd vss tiny_buf
xtick tick tick_model vdd vss tiny_buf
xclockload clock_load clock clock vdd vss tiny_nand2
.ends tick_logic
