CELLS := bias ring_core ring_dac cml_div2 cml_div2_c2c tspc_div bbpd outbuf
CONFIG := signoff/whetgear.toml
CORE_CONFIG := signoff/ring_core.toml
CORNER ?= typ
N ?= 32
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK := ihp-sg13g2
SHELL := /bin/bash

NETLISTS := $(CELLS:%=build/netlists/%.spice)
SCHEMATICS := $(wildcard design/*.sch design/*.sym)

.PHONY: all netlists verilator benches crossings loop test model logic gds layout sweep clean

all: netlists verilator

netlists: $(NETLISTS)

build/netlists/%.spice: design/%.sch $(SCHEMATICS)
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	cd design && xschem -n -s -q -x --tcl 'set undo_type memory' -o $(abspath $(@D)) --netlist_filename $*.spice $*.sch >$(abspath $(@D))/$*.log 2>&1 || { cat $(@D)/$*.log; echo "xschem failed on $*"; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "netlist of $* has missing symbols"; rm -f $@; exit 1; }

BLOCK_BENCHES := osc tspc_div bbpd bbpd_history bbpd_edge cml_div2 cml_div2_c2c outbuf fine_carry ring_powerup

benches: netlists
	@for bench in $(BLOCK_BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done
	signoff sim $(CONFIG) rtl_cases

# once outside CI: the slow-cold, fast-hot-low and passive-against-transistor crossings; drift and
# the band step's settling are read by the model bench at every corner
crossings: netlists
	signoff sim benches/crossings/osc.toml osc --corner slow_cold,fast_hot_low,ss_bcs,ff_wcs --out build/crossings/osc
	signoff sim benches/crossings/cml.toml cml_div2 cml_div2_c2c outbuf --corner slow_cold,fast_hot_low,ss_bcs,ff_wcs --out build/crossings/cml
	signoff sim benches/crossings/cmos.toml tspc_div bbpd bbpd_edge --corner slow_cold,fast_hot_low --samples 0 -j 1 --out build/crossings/cmos

loop: netlists verilator
	WHETGEAR_N=$(N) signoff sim $(CONFIG) loop --corner $(CORNER)

model: netlists
	signoff sim $(CONFIG) model --corner $(CORNER)

test: netlists verilator gds
	$(PYTHON) -m pytest -q tests
	@mkdir -p build
	@set -o pipefail; status=0; signoff run $(CONFIG) 2>&1 | tee build/signoff.log || status=$$?; \
	signoff run $(CORE_CONFIG) 2>&1 | tee build/signoff_ring_core.log || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; \
	for log in build/signoff.log build/signoff_ring_core.log; do \
		tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

VERILATOR_SOURCES := rtl/whetgear_cosim.sv $(filter-out rtl/whetgear_cosim.sv,$(wildcard rtl/*.sv))

verilator: build/verilator/whetgear_cosim.so build/verilator/whetgear_cosim.inc

# vlnggen names its library after the first *.v argument, finds none among the
# .sv sources and writes .so, which is renamed. It can exit 0 on a failed
# Verilator build, so its log is read for errors as well.
build/verilator/whetgear_cosim.so: $(VERILATOR_SOURCES)
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- --top-module whetgear_cosim $(abspath $(VERILATOR_SOURCES)) >vlnggen.log 2>&1 || { cat vlnggen.log; echo "vlnggen failed"; exit 1; }
	@! grep -n '%Error' $(@D)/vlnggen.log || { echo "Verilator reported errors"; exit 1; }
	@test -s $(@D)/.so || { cat $(@D)/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv $(@D)/.so $@

# decks include this for the library's absolute path
build/verilator/whetgear_cosim.inc: build/verilator/whetgear_cosim.so
	echo '.param whetgear_cosim_lib="$(abspath $<)"' >$@

# the cocotb bench of the logic around the loop model, in Icarus
logic:
	$(PYTHON) benches/logic.py

# the drawn ring core
gds: build/layout/ring_core.gds

build/layout/ring_core.gds: layout/ring_core.py $(wildcard layout/*.py)
	@mkdir -p $(@D)
	@rm -f $@
	$(PYTHON_EXE) layout/ring_core.py || { rm -f $@; exit 1; }
	@test -s $@ || { echo "layout/ring_core.py wrote no $@"; exit 1; }

layout: netlists verilator gds
	signoff run $(CORE_CONFIG)
	signoff sim $(CONFIG) osc --corner typ
	$(MAKE) loop CORNER=typ

sweep:
	@echo "make $@: not built yet"; exit 1

clean:
	rm -rf build
