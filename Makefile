# Renvra

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/renvra.toml
HOT_CONFIG := signoff/renvra_hot.toml
STAGE_CONFIG := signoff/stage.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

include rtl/Makefile.inc

.PHONY: all test pytest signoff layout extracted sim crossings states clean

all: rtl

# Run what CI runs
test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout extracted
	$(SIGNOFF) run $(STAGE_CONFIG)
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(HOT_CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Draw the pump stage in Magic
layout: build/layout/stage.gds

build/layout/stage.gds: layout/stage.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/stage.tcl \
	    < /dev/null > magic.log 2>&1
	@grep "^stage:" $(@D)/magic.log | tail -n 2
	test -s $@

# Extract the stage and merge its parallel fingers and MIM units
# The merged netlist is what the sign-off runs simulate. It stays apart from
# the layout target, so a planted layout fault rebuilds only the GDS.
extracted: build/extracted/stage_merged.spice

build/extracted/stage_merged.spice: build/layout/stage.gds layout/merge_devices.py
	$(SIGNOFF) extract layout/extract.toml stage
	$(PYTHON) layout/merge_devices.py build/extracted/stage.spice $@

# Picture of the stage for the documents
doc/stage_layout.png: build/layout/stage.gds layout/render.py
	$(PYTHON_KLAYOUT) layout/render.py $< stage $@ 700

# Start-up and setpoint sweep at typical, with a plot
sim: rtl layout extracted
	$(SIGNOFF) sim $(CONFIG) startup sweep --corner tt -j 3 --out build/sim
	$(PYTHON) -m renvra.plots build/sim/spec doc

# Block benches at the crossings of the ranges, outside CI
# A missed row is recorded, not fatal: each run's exit status goes into its log
# and the report, and the report is made only if both tables exist.
CROSSINGS := crossings/renvra.toml
CROSSING_BENCHES := bypass clockgen comparator divider stage_rout

crossings: rtl layout extracted
	mkdir -p build
	$(SIGNOFF) sim $(CROSSINGS) $(CROSSING_BENCHES) --samples 0 --schematic -j 4 \
	    --corner ss_cold_high,ff_hot_low,ss_rc_high,ff_rc_low --out build/crossings/ranges \
	    > build/crossings.ranges.log 2>&1; echo "exit status $$?" >> build/crossings.ranges.log
	$(SIGNOFF) sim $(CROSSINGS) bypass comparator --samples 0 --schematic -j 4 \
	    --corner sf_cold_low,fs_cold_low --out build/crossings/skew \
	    > build/crossings.skew.log 2>&1; echo "exit status $$?" >> build/crossings.skew.log
	$(SIGNOFF) sim $(CROSSINGS) eff_1v2 --samples 0 -j 7 \
	    --corner tt_cold_low,tt_hot_low,tt_cold_high,ss_cold_high,ss_hot_high,ff_cold_low,ff_hot_low \
	    --out build/crossings/efficiency > build/crossings.efficiency.log 2>&1; \
	    echo "exit status $$?" >> build/crossings.efficiency.log
	test -s build/crossings/ranges/spec/table.md
	test -s build/crossings/skew/spec/table.md
	test -s build/crossings/efficiency/spec/table.md
	{ cat crossings/header.md; \
	  echo; echo "## Range crossings"; echo; cat build/crossings/ranges/spec/table.md; \
	  echo; echo "## Skewed devices"; echo; cat build/crossings/skew/spec/table.md; \
	  echo; echo "## Efficiency at -1.2 V"; echo; cat build/crossings/efficiency/spec/table.md; \
	  echo; awk -F, '$$1 == "efficiency_1v2" { printf "- %s: %.2f %%\n", $$2, $$3 }' \
	      build/crossings/efficiency/spec/values.csv; \
	  echo; echo "## Exit status of signoff sim"; echo; \
	  tail -n 1 build/crossings.ranges.log | sed 's/^/- ranges: /'; \
	  tail -n 1 build/crossings.skew.log | sed 's/^/- skew: /'; \
	  tail -n 1 build/crossings.efficiency.log | sed 's/^/- efficiency: /'; } > doc/crossings.md

# Settled states of the whole macro, outside CI
# The production trim runs first at every corner, and each state is then taken
# at its corner's production code. The state at 1.98 V and 85 C takes the
# typical code. Each case runs once at every corner that
# has a settled bench, and the runs'
# last time points become benches/states. The all-stages case at tt runs beside
# the corner runs, one thread each. The no-load case starts from the loaded
# state at -5.0 V, so it runs last.
STATES := states/renvra.toml

states: rtl layout extracted
	$(SIGNOFF) sim $(STATES) state_trim --samples 0 -j 4 --corner tt,ss_hot,ss_cold,ff_cold \
	    --out build/states_trim
	$(PYTHON) -m renvra.states codes build/states_trim
	$(SIGNOFF) sim $(STATES) state_shallow_all --samples 0 --corner tt --out build/states_all \
	    > build/states_all.log 2>&1 & all=$$!; \
	$(SIGNOFF) sim $(STATES) state_deep state_shallow --samples 0 -j 8 \
	    --corner tt,ss_hot,ss_cold,ff_cold,tt_hot_high --out build/states; corners=$$?; \
	wait $$all; shallow_all=$$?; cat build/states_all.log; \
	test $$corners -eq 0 -a $$shallow_all -eq 0
	$(PYTHON) -m renvra.states collect build/states deep shallow
	$(PYTHON) -m renvra.states collect build/states_all shallow_all
	$(SIGNOFF) sim $(STATES) state_idle --samples 0 --corner tt --out build/states_idle
	$(PYTHON) -m renvra.states collect build/states_idle idle

clean:
	rm -rf build
