# OPHID build and test

PYTHON ?= python3
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python
RTL := rtl/ophid_logic.sv
COSIM := benches/cosim/ophid_cosim.sv

.PHONY: all setup rtl cosim layout lint test lock lock-full flow signoff crossings plots clean

all: rtl cosim layout

# Python environment for tests and benches
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Logic: lint and synthesis to the kit's standard cells
LIBERTY := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

rtl: build/rtl/ophid_logic.json

build/rtl/ophid_logic.json: $(RTL)
	mkdir -p build/rtl
	verilator --lint-only -Wall -Wno-DECLFILENAME $(RTL) --top-module ophid_logic
	yosys -p "read_liberty -lib $(LIBERTY); read_slang $(RTL); synth -top ophid_logic -flatten; \
		dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; check -assert; \
		stat -liberty $(LIBERTY); write_json $@" > build/rtl/synth.log || (tail -20 build/rtl/synth.log; exit 1)
	@awk '/ cells$$/ {count = $$1} END {print "rtl: " count " cells of sky130_fd_sc_hd"}' build/rtl/synth.log

# Logic compiled for d_cosim as the smoke deck expects it
cosim: build/cosim/smoke.vvp

build/cosim/smoke.vvp: $(RTL) $(COSIM)
	mkdir -p build/cosim
	iverilog -g2012 -s ophid_cosim -P ophid_cosim.INTEG=1000 -P ophid_cosim.SYNC_CYCLES=4 -o $@ $(COSIM) $(RTL)

# Ring oscillator layout from the kit's device generators in Magic
MAGICRC := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/vco.gds

# Magic carries on past a script error, so a missing summary line fails the build
build/layout/vco.gds: layout/vco.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep "^vco:" build/layout/magic.log || (tail -20 build/layout/magic.log; exit 1)

# Tests of the measurement code, the filter and the cosim path
test: setup cosim
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VENV_PYTHON) -m pytest -v tests

# Lock check at one corner as the sign-off runs it: behavioural ring and dividers, then
# transistors (for example make lock N=16 STEP_NS=2)
CORNER ?= tt
N ?= 24
STEP_NS ?= 1.3
lock: setup
	OPHID_LOCK_N=$(N) OPHID_LOCK_STEP_NS=$(STEP_NS) PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/ophid.toml loop --corner $(CORNER)

# Whole settle on transistors alone at one corner, about 75 minutes
lock-full: setup
	OPHID_LOCK_FULL=1 OPHID_LOCK_N=$(N) OPHID_LOCK_STEP_NS=$(STEP_NS) PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/ophid.toml loop --corner $(CORNER)

# Each block's testbench at the crossed corners, outside CI, two runs at a time
crossings: setup all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/crossings.py

# Logic through the stock OpenROAD flow at the slow and fast corners, in build/flow
flow:
	$(PYTHON) benches/flow_bench.py

# Whole sign-off run
signoff: setup all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/ophid.toml

clean:
	rm -rf build
