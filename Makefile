# ---------------------------------------------------------------------------
# Makefile    Kavrel build, tests and benches
# ---------------------------------------------------------------------------
PYTHON ?= python3
CORNER ?= tt_25c
export TMPDIR ?= /tmp

RTL := $(wildcard rtl/*.sv)

.PHONY: all setup build rtl kitcells tables test loop dco supply ssa model tdc logic signoff plots clean

all: build

# ---------------------------------------------------------------------------
# Set-up and build
# ---------------------------------------------------------------------------

# Python packages at the versions CI runs with
setup: build/requirements.stamp

build/requirements.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

build: rtl kitcells

kitcells:
	$(PYTHON) bench/kitcells.py

rtl: build/rtl/synth.log

build/rtl/synth.log: $(RTL)
	mkdir -p build/rtl
	yosys -q -l $@ -p 'read_slang $(RTL) --top kavrel_logic; hierarchy -check -top kavrel_logic; proc; check -assert; select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr; synth -top kavrel_logic; check -assert; select -assert-none t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$_SR_*; stat'

tables:
	$(PYTHON) design/tables.py

# ---------------------------------------------------------------------------
# Tests and benches
# ---------------------------------------------------------------------------

test: setup build
	$(PYTHON) -m pytest -q

loop: setup build
	$(PYTHON) -u bench/loop.py --corner $(CORNER)

dco:
	$(PYTHON) bench/dco.py --corner $(CORNER)

supply:
	$(PYTHON) bench/supply.py --corner $(CORNER)

ssa:
	$(PYTHON) bench/ssa.py --corner $(CORNER)

model:
	$(PYTHON) bench/model.py --corner $(CORNER)

tdc:
	$(PYTHON) bench/tdc.py --corner $(CORNER)

logic:
	$(PYTHON) bench/logic.py

signoff:
	signoff run signoff/kavrel.toml

clean:
	rm -rf build
