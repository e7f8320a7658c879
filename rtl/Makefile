ROOT := $(abspath ..)
BUILD := $(ROOT)/build/rtl
PYTHON ?= python3
LIBERTY ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

VVP := $(BUILD)/tick_sequencer.vvp
SYNTH := $(BUILD)/tick_sequencer_synth.v

.PHONY: all vvp synth leakage clean

all: vvp synth

vvp: $(VVP)

synth: $(SYNTH)

$(VVP): tick_sequencer.sv | $(BUILD)
	iverilog -g2012 -o $@ tick_sequencer.sv

$(SYNTH): tick_sequencer.sv synth.tcl | $(BUILD)
	LIBERTY=$(LIBERTY) NETLIST=$@ yosys -q -l $(BUILD)/synth.log -c synth.tcl

leakage: $(SYNTH)
	cd $(ROOT) && $(PYTHON) -m tick.leakage $(SYNTH) $(LIBERTY)

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
