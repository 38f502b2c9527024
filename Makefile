# Dowtune build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := gm_cell cmfb_dda tune_dac ref_ladder rep_switch strongarm bias_gen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlists rtl lint test signoff ci clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || (echo "$@: no subcircuit $*"; rm -f $@; exit 1)

rtl: build/rtl/dowtune_cal.vvp lint

build/rtl/dowtune_cal.vvp: rtl/dowtune_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

lint: rtl/dowtune_cal.sv
	verilator --lint-only -Wall $<
	TMPDIR=/tmp yosys -q -p 'read_slang $<; synth -top dowtune_cal; check -assert'

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/dowtune.toml

ci: all test signoff

clean:
	rm -rf build spec
