FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = tick_sequencer
export PLATFORM = ihp-sg13g2

# The netlist comes from rtl/synth.tcl, whose leakage the timer counts. The flow's own synthesis
# gave 29 cells and 5.95 nW against 21 cells and 4.83 nW.
export SYNTH_NETLIST_FILES = $(FLOW_DIR)/../build/rtl/tick_sequencer_synth.v
export SDC_FILE = $(FLOW_DIR)/tick_sequencer.sdc
export SEQUENCER_SDC = $(SDC_FILE)

# The smallest core on the site grid that takes the platform's TopMetal straps (53.6 um each way).
# With 17.8 um margins the router took 20 iterations over a spacing between rst_n and VDD.
export DIE_AREA = 0 0 93.92 99.38
export CORE_AREA = 20.16 22.68 73.92 79.38

# no port buffers and no timing repair at 400 Hz
export DONT_BUFFER_PORTS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1

export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# fill without decap, placed ahead of detailed routing so that its DRC report covers it
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_route.tcl
