# onager-tick build, tests and runs
PYTHON ?= python3
CONFIG = signoff/timer.toml

.PHONY: setup build rtl test timer signoff pending clean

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
