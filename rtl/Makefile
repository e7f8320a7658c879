ROOT := $(abspath ..)
BUILD := $(ROOT)/build/rtl
PYTHON ?= python3
LIBERTY ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

VVP := $(BUILD)/tick_sequencer.vvp
SYNTH := $(BUILD)/tick_sequencer_synth.v
CELL_MODELS := $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/,sg13g2_stdcell.v sg13g2_udp.v)

TESTBENCH := $(BUILD)/tick_sequencer_tb.vvp
TESTBENCH_NETLIST := $(BUILD)/tick_sequencer_tb_netlist.vvp
RESET_TEST := $(BUILD)/tick_sequencer_reset_tb.vvp
RESET_TEST_NETLIST := $(BUILD)/tick_sequencer_reset_tb_netlist.vvp

.PHONY: all vvp synth leakage clean testbench testbench-netlist reset-test reset-test-netlist

all: vvp synth

vvp: $(VVP)

synth: $(SYNTH)

$(VVP): tick_sequencer.sv | $(BUILD)
	iverilog -g2012 -o $@ tick_sequencer.sv

$(SYNTH): tick_sequencer.sv synth.tcl | $(BUILD)
	LIBERTY=$(LIBERTY) NETLIST=$@ yosys -q -l $(BUILD)/synth.log -c synth.tcl

leakage: $(SYNTH)
	cd $(ROOT) && $(PYTHON) -m tick.leakage $(SYNTH) $(LIBERTY)

# testbenches by hand, where vvp -N exits with 1 when a check fails
testbench: $(TESTBENCH)
	vvp -N $<

testbench-netlist: $(TESTBENCH_NETLIST)
	vvp -N $<

reset-test: $(RESET_TEST)
	vvp -N $<

reset-test-netlist: $(RESET_TEST_NETLIST)
	vvp -N $<

$(TESTBENCH): tick_sequencer_tb.sv tick_sequencer.sv | $(BUILD)
	iverilog -g2012 -o $@ $^

$(TESTBENCH_NETLIST): tick_sequencer_tb.sv $(SYNTH) $(CELL_MODELS) | $(BUILD)
	iverilog -g2012 -o $@ $^

# the reset test leaves out the model's simulation-only reset at time zero
$(RESET_TEST): tick_sequencer_reset_tb.sv tick_sequencer.sv | $(BUILD)
	iverilog -g2012 -DSYNTHESIS -o $@ $^

$(RESET_TEST_NETLIST): tick_sequencer_reset_tb.sv $(SYNTH) $(CELL_MODELS) | $(BUILD)
	iverilog -g2012 -o $@ $^

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
