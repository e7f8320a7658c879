# onager-tick build, tests and runs
PYTHON ?= python3
CONFIG = signoff/timer.toml

.PHONY: setup build rtl test timer signoff pending clean offset-run mismatch-corners crossings layout core-netlist layout-png flow datasheet-plots

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: rtl core-netlist

rtl:
	$(MAKE) -C rtl all

test: setup build
	$(PYTHON) -m pytest -q tests

# the whole timer at the typical corner: trim code, tick period and power
timer: setup build
	signoff sim $(CONFIG) timer --corner typical

# the sequencer through the kit's stock OpenROAD flow, into build/flow
flow: rtl
	$(PYTHON) benches/flow.py

signoff: setup build
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build

# tempco at typical on a copy with 3 mV on the readout pair
offset-run: setup build
	rm -rf build/offset-run && mkdir -p build/offset-run
	git archive HEAD | tar -x -C build/offset-run
	cd build/offset-run && patch -p1 < ../../tests/cases/readout_offset.patch
	cd build/offset-run && $(MAKE) -C rtl all && signoff sim $(CONFIG) tempco --corner typical --samples 0 --out out

# tempco with ten mismatch draws at slow and at fast, outside CI
JOBS ?= 4
mismatch-corners: setup build
	rm -rf build/mismatch-corners && mkdir -p build/mismatch-corners
	failed=0; for corner in slow fast; do \
		signoff sim $(CONFIG) tempco --corner $$corner --samples 10 -j $(JOBS) \
			--out build/mismatch-corners/$$corner > build/mismatch-corners/$$corner.txt 2>&1 || failed=1; \
		cat build/mismatch-corners/$$corner.txt; \
	done; exit $$failed

# the period model's curves at each corner, as CSV files under build/model/CORNER
MODEL_CORNERS = typical slow fast
.PHONY: model-curves
model-curves: setup build
	for corner in $(MODEL_CORNERS); do \
		rm -rf build/model/$$corner; \
		signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/model/$$corner || exit 1; \
		$(PYTHON) -m tick.model build/model/$$corner/spec/model/$$corner/model_parameters.json \
			build/model/$$corner || exit 1; \
	done

# block benches at the crossed corners, outside CI: ss and 0 C at 1.32 V, ff and 70 C at 1.08 V,
# and the transistor corners against the other passive corner (benches/crossings.toml).
# ring_line sweeps 1.08 and 1.32 V itself, so it runs at the plain corners for the supply crossings.
CROSSING_BENCHES = bias_loop bias_start ring_line ring_trim restore
crossings: setup build
	rm -rf build/crossings && mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
		for run in "$(CONFIG) slow 1.32" "$(CONFIG) fast 1.08" "benches/crossings.toml slow_bcs" \
				"benches/crossings.toml fast_wcs"; do \
			set -- $$run; config=$$1; corner=$$2; at=""; folder=$$corner; \
			if [ -n "$$3" ] && [ $$bench != ring_line ]; then at="--at vdd=$$3"; folder=$${corner}_$$3; fi; \
			signoff sim $$config $$bench --corner $$corner $$at --samples 0 -j 4 \
				--out build/crossings/$$folder/$$bench >> build/crossings/$$bench.txt 2>&1 \
				|| { cat build/crossings/$$bench.txt; exit 1; }; \
		done; \
		cat build/crossings/$$bench.txt; \
	done

# the drawn core from the kit's PCells, and its picture in the layout notes
KLAYOUT_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# the kit's PCell library writes each module to $TMPDIR/MODULE_pre.py and deletes it once loaded, so
# two runs on one TMPDIR delete each other's file: each run gets a temporary folder of its own
KLAYOUT = tmp=$$(mktemp -d) && trap 'rm -rf "$$tmp"' EXIT && TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_TECH) klayout

# the layout is always drawn afresh, so a patched copy of the script never meets an older GDS
layout:
	mkdir -p build/gds
	$(KLAYOUT) -zz -r layout/tick_core.py -rd out=build/gds/tick_core.gds

# the whole-timer benches simulate Magic's extraction with the parallel units merged
core-netlist: layout
	signoff extract signoff/core.toml tick_core
	$(PYTHON) -m tick.reduce build/extracted/tick_core.spice build/extracted/tick_core_merged.spice

layout-png: layout
	$(KLAYOUT) -zz -r layout/tick_core_png.py -rd gds=build/gds/tick_core.gds -rd png=doc/tick_core.png

# the datasheet's curves: the model of make model-curves with the whole-timer points of a signoff run
# of signoff/timer.toml (SIGNOFF_RUN, its build/signoff/timer folder)
SIGNOFF_RUN ?= build/signoff/timer
datasheet-plots:
	$(PYTHON) -m tick.plots build/model $(SIGNOFF_RUN) doc
