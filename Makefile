# Dowtune build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# gm_cell and cmfb_dda are drawn circuit diagrams; the other cells' schematics are typed out of cell lists
DRAWN := gm_cell cmfb_dda
LISTED := tune_dac ref_ladder rep_switch strongarm bias_gen tune_hold
CELLS := $(DRAWN) $(LISTED)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := cmfb_dda gm_cell

.PHONY: all netlists schematics layout layout-png rtl lint test signoff ci clean replica-run comparator-mismatch crossings crossing-draws schematic-png datasheet-plots calibrate

all: schematics netlists layout rtl

netlists: $(NETLISTS)

# The committed schematics and symbols of the listed cells must be what schgen.py types out of their lists
schematics:
	@rm -rf build/schgen && mkdir -p build/schgen
	@for cell in $(LISTED); do $(PYTHON) xschem/gen/schgen.py xschem/gen/$$cell.cell build/schgen || exit 1; \
	  for view in sch sym; do cmp -s build/schgen/$$cell.$$view xschem/$$cell.$$view || \
	    { echo "xschem/$$cell.$$view differs from what xschem/gen/schgen.py writes from xschem/gen/$$cell.cell"; exit 1; }; done; done

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || (echo "$@: no subcircuit $*"; rm -f $@; exit 1)

layout: $(LAYOUTS:%=build/layout/%.mag)

# Magic writes the generated devices and the GDS beside the top cell
build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	@test -f $@ || (tail -20 build/layout/$*.log; echo "$@: not written"; exit 1)

layout-png: $(LAYOUTS:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.mag layout/png.py
	klayout -zz -rd gds=build/layout/$*.gds -rd png=$@ -r layout/png.py

rtl: build/rtl/dowtune_cal.vvp lint

build/rtl/dowtune_cal.vvp: rtl/dowtune_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

lint: rtl/dowtune_cal.sv
	verilator --lint-only -Wall $<
	TMPDIR=/tmp yosys -q -p 'read_slang $<; synth -top dowtune_cal; check -assert'

test:
	$(PYTHON) -m pytest -q tests

# The open items first, then the whole sign-off; its last line is the verdict
# Every configuration in signoff/, each ending with its own verdict line
CONFIGS := dowtune gm_cell cmfb_dda
signoff: all
	@echo "Open items (signoff/pending):"; cat signoff/pending; echo
	@status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; exit $$status

ci: all test signoff

# Longer runs, outside CI; their results are recorded in the design review
replica-run: netlists
	@mkdir -p build/blocks
	ngspice -b benches/blocks/replica_tb.sp > build/blocks/replica.log 2>&1
	@grep -q '^result range 1 code 40' build/blocks/replica.log || (echo "replica run: no last result, see build/blocks/replica.log"; exit 1)
	@grep -A9 '^result range' build/blocks/replica.log | grep -E '^result|error_pct|gm_us|cr_pf'

comparator-mismatch: build/xschem/strongarm.spice
	$(PYTHON) benches/blocks/strongarm_offset.py --seeds 10 --jobs 2 --run build/blocks/strongarm_offset

# Each block's shortest benches at the crossings of the specification's ranges, one run each
CROSSINGS := ss_hot,ff_cold,ff_cold_low_supply,ss_hot_high_supply,ff_hot_low_supply,ss_cold_high_supply,tt_cold_low_supply,tt_hot_low_supply,tt_cold_high_supply,tt_hot_high_supply,tt_res_high_cap_low,tt_res_low_cap_high
crossings: all
	@mkdir -p build
	signoff sim benches/crossings.toml span load stability startup calib --corner $(CROSSINGS) --samples 0 -j 4 \
	  --out build/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# The binding cutoff rows with ten mismatch draws at a crossing where CI draws none, judged by
# signoff; the run fails where a row does
crossing-draws: all
	@mkdir -p build
	signoff run benches/crossing_draws.toml --only spec > build/crossing_draws.log 2>&1; status=$$?; \
	  cat build/crossing_draws.log; exit $$status

clean:
	rm -rf build spec

# The calibration logic's testbench and reset test in Icarus, outside sign-off
.PHONY: logic
logic:
	$(PYTHON) benches/logic.py

# Datasheet figures, outside CI: the two drawn schematics (xschem under xvfb-run, Debian's xvfb) and
# the plots of the last sign-off run
SCHEMATIC_PNGS := $(DRAWN:%=doc/%_schematic.png)
schematic-png: $(SCHEMATIC_PNGS)
doc/%_schematic.png: xschem/%.sch
	@mkdir -p $(HOME)/.xschem
	xvfb-run -a -s "-screen 0 2000x1100x24" xschem --rcfile $(XSCHEMRC) -q --tcl 'set dark_colorscheme 0' --png --plotfile $(CURDIR)/$@ $<
	@test -f $@ || (echo "$@: not written"; exit 1)
datasheet-plots:
	$(PYTHON) doc/plots.py build/signoff/dowtune/spec $(wildcard build/model_mismatch/calibrated_cutoff_draws.csv)

# The main job at the typical corner: build, calibrate with the logic acting, print the stored
# settings and both cutoffs
calibrate: all
	@mkdir -p build
	signoff sim signoff/dowtune.toml calib --corner tt --samples 0 --out build/calibrate > build/calibrate.log 2>&1 || \
	  { tail -20 build/calibrate.log; exit 1; }
	@grep '^calib tt:' build/calibrate.log | tr ',' '\n' | grep -E ' (code|half|quarter)(25k|100k)=| cutoff(25k|100k)_hz=' || \
	  { echo "calibrate: no figures in build/calibrate.log"; exit 1; }

# The calibration logic through the stock ORFS flow, up to its routing violations and slacks
.PHONY: flow
flow:
	bash flow/run.sh

# The 100 kHz tone, the range changes and the common-mode charge steps, at the five corners, outside CI
.PHONY: transients
transients: all
	@mkdir -p build
	signoff sim benches/transients.toml transients --samples 0 -j 5 --out build/transients > build/transients.log 2>&1; \
	  status=$$?; grep -E '^(transients|Error)' build/transients.log; exit $$status

# The common mode of each filter cell's local loops in the whole circuit, at the five corners, outside CI
.PHONY: cell-modes
cell-modes: all
	@mkdir -p build
	signoff sim benches/cell_modes.toml cell_modes --samples 0 -j 5 --out build/cell_modes > build/cell_modes.log 2>&1; \
	  status=$$?; grep -E '^(cell_modes|Error)' build/cell_modes.log; exit $$status

# The model's calibrated cutoff over mismatch draws at tt, ss and ff, outside CI
.PHONY: model-mismatch
model-mismatch: all
	@rm -rf build/model_mismatch && mkdir -p build/model_mismatch
	signoff sim benches/model_blocks.toml model_blocks --corner tt,ss,ff --samples 0 -j 3 \
	  --out build/model_mismatch/sim > build/model_mismatch/sim.log 2>&1 || { cat build/model_mismatch/sim.log; exit 1; }
	$(PYTHON) benches/model_mismatch.py build/model_mismatch
