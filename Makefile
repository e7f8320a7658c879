# onager-tick build, tests and runs
PYTHON ?= python3
CONFIG = signoff/timer.toml

.PHONY: setup build rtl test timer signoff pending clean offset-run layout layout-png

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: rtl

rtl:
	$(MAKE) -C rtl all

test: setup build
	$(PYTHON) -m pytest -q tests

# the whole timer at the typical corner: trim code, tick period and power
timer: setup build
	signoff sim $(CONFIG) timer --corner typical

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

# the drawn core from the kit's PCells, and its picture in the layout notes
KLAYOUT_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# the layout is always drawn afresh, so a patched copy of the script never meets an older GDS
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/tick_core.py -rd out=build/gds/tick_core.gds

layout-png: layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/tick_core_png.py -rd gds=build/gds/tick_core.gds -rd png=doc/tick_core.png
