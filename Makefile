# SUIL make targets

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

# Configuration of the amplifier, signoff/suil_lv.toml for the 0.8 V version
# Another configuration's runs go under build/ in a folder of its own name, and its level sweep's
# datasheet files with them, so that they never overwrite the 1.2 V amplifier's.
CONFIG ?= signoff/suil.toml
ifeq ($(CONFIG),signoff/suil.toml)
RUNS := build
DATASHEET := doc/datasheet
else
RUNS := build/$(basename $(notdir $(CONFIG)))
DATASHEET := $(RUNS)/datasheet
endif

.PHONY: all deps amplifier twotone corners sweep windows curves levels test pytest signoff crossings aux-mismatch layout density clean

all: amplifier

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Draw the core, then run the amplifier's benches at one corner side by side
AMPLIFIER_BENCHES := rf stability function
amplifier: deps layout
	@mkdir -p $(RUNS)/amplifier
	@for bench in $(AMPLIFIER_BENCHES); do \
		echo "$$bench at $(CORNER)"; \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 \
			--out $(RUNS)/amplifier/$$bench > $(RUNS)/amplifier/$$bench.log 2>&1 & \
		eval "pid_$$bench=$$!"; \
	done; \
	failed=""; for bench in $(AMPLIFIER_BENCHES); do \
		eval "wait \$$pid_$$bench" || failed="$$failed $$bench"; \
		cat $(RUNS)/amplifier/$$bench.log; \
	done; \
	if [ -n "$$failed" ]; then echo "failed at $(CORNER):$$failed, see $(RUNS)/amplifier/"; exit 1; fi

twotone: deps layout
	signoff sim $(CONFIG) twotone --corner tt --out $(RUNS)/corners/tt

# Run the two-tone search at the extreme corners, one corner at a time
# Each search runs up to six transients at once, so a second corner would overload the cores.
EXTREMES := ss_cold ss_hot ff_cold ff_hot
corners: deps layout
	@mkdir -p $(RUNS)/corners
	@failed=""; for corner in $(EXTREMES); do \
		echo "twotone at $$corner"; \
		signoff sim $(CONFIG) twotone --corner $$corner --out $(RUNS)/corners/$$corner \
			> $(RUNS)/corners/$$corner.log 2>&1 || failed="$$failed $$corner"; \
	done; \
	grep -h "^twotone" $(EXTREMES:%=$(RUNS)/corners/%.log); \
	if [ -n "$$failed" ]; then echo "twotone failed at:$$failed, see $(RUNS)/corners/"; exit 1; fi

# Run the model over every code at each corner, then set it beside the two-tone points
# The two-tone points come from make twotone and make corners, which must have run first, and
# from an earlier search's runs where they are kept in build/corners_earlier. A corner whose row
# misses still gives its sweep. Each run empties its folder first, so a corner without a sweep
# file is one whose model failed, and it fails the target.
SWEEP_CORNERS := tt $(EXTREMES)
sweep: deps layout
	@mkdir -p build/sweep
	@for corner in $(SWEEP_CORNERS); do \
		echo "model at $$corner"; \
		signoff sim signoff/suil.toml model --corner $$corner --samples 0 --out build/sweep/$$corner \
			> build/sweep/$$corner.log 2>&1 & \
	done; wait; \
	grep -h "^model\|^row" $(SWEEP_CORNERS:%=build/sweep/%.log); \
	failed=""; for corner in $(SWEEP_CORNERS); do \
		test -f build/sweep/$$corner/spec/model/$$corner/model_sweep.json || failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "no model sweep at:$$failed, see build/sweep/"; exit 1; fi
	$(PYTHON) doc/sweep.py build/sweep doc/datasheet/sweep.csv build/corners $(wildcard build/corners_earlier)

# Rerun the model from the sweep's characterisations with every fit window halved and doubled
windows: deps
	$(PYTHON) doc/windows.py build/sweep

# Sweep the input level at each corner's two-tone best code, one corner at a time
# The codes come from make twotone and make corners, which must have run first. Every corner
# gets the single-tone input P1dB; tt and ss_cold get the two-tone sweep at the code and with the
# aux off as well. Each corner runs up to eight transients at once.
LEVEL_CORNERS := tt $(EXTREMES)
levels: deps layout
	@mkdir -p $(RUNS)/levels $(DATASHEET)
	@failed=""; for corner in $(LEVEL_CORNERS); do \
		log=$(RUNS)/corners/$$corner/spec/twotone/$$corner/command.log; \
		code=$$(sed -n 's/^code = \([0-9]*\)$$/\1/p' $$log 2>/dev/null); \
		if [ -z "$$code" ]; then echo "no two-tone best code in $$log: run make twotone and make corners first"; exit 1; fi; \
		echo "levels at $$corner, code $$code"; \
		SUIL_LEVEL_CODE=$$code signoff sim $(CONFIG) levels --corner $$corner --samples 0 \
			--out $(RUNS)/levels/$$corner > $(RUNS)/levels/$$corner.log 2>&1 || failed="$$failed $$corner"; \
		grep -h "^levels" $(RUNS)/levels/$$corner.log; \
	done; \
	if [ -n "$$failed" ]; then echo "levels failed at:$$failed, see $(RUNS)/levels/"; exit 1; fi
	$(PYTHON) doc/levels.py $(RUNS)/levels $(DATASHEET)

# Draw the datasheet's curves from rf runs and the code sweep
CURVE_CORNERS := tt ss_hot ff_cold
curves: deps layout
	@mkdir -p build/curves
	@for corner in $(CURVE_CORNERS); do \
		echo "rf at $$corner"; \
		SUIL_CURVES=1 signoff sim signoff/suil.toml rf --corner $$corner --samples 0 --out build/curves/$$corner \
			> build/curves/$$corner.log 2>&1; \
		grep -q "^cpu_seconds = " build/curves/$$corner/spec/rf/$$corner/command.log \
			&& test -f build/curves/$$corner/spec/rf/$$corner/rf_wide_noise.raw \
			|| { echo "rf did not finish at $$corner, see build/curves/"; exit 1; }; \
	done
	$(PYTHON) doc/curves.py build/curves doc/datasheet/sweep.csv doc/datasheet --corners tt,ss_cold,ss_hot,ff_cold,ff_hot

# Draw the core with the kit's PCells
LAYOUT_CELLS ?= suil_rf suil_mirror
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
		echo "drawing $$cell"; \
		$(KLAYOUT) -rd output=build/layout/$$cell.gds -r layout/$$cell.py || exit 1; \
	done

# Write the current density of both drawn cells into doc/notes/current-density.md
density: deps
	@mkdir -p build/density
	@for cell in suil_rf suil_mirror; do \
		echo "density of $$cell"; \
		$(KLAYOUT) -rd output=build/density/$$cell.gds -rd density=build/density/$$cell.md \
			-r layout/$$cell.py > build/density/$$cell.log 2>&1 \
			|| { cat build/density/$$cell.log; exit 1; }; \
	done
	$(PYTHON) doc/density.py build/density doc/notes/current-density.md

# Run what CI runs
test: deps pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Run the block checks at the crossings of the specification's ranges
CROSSINGS := ss_cold ff_hot_low ss_bcs_cold ff_wcs_hot
crossings: deps
	PYTHONPATH=. $(PYTHON) benches/blocks/run.py dac $(CROSSINGS)
	PYTHONPATH=. $(PYTHON) benches/blocks/run.py mirror $(CROSSINGS)
	PYTHONPATH=. $(PYTHON) benches/blocks/run.py core $(CROSSINGS)

# Take the aux gate's mismatch in codes from 8 fixed-seed samples at tt
aux-mismatch: deps
	PYTHONPATH=. $(PYTHON) benches/blocks/run.py aux tt --samples 8

clean:
	rm -rf build spec

# Control logic: testbench, stock flow and its kit-cell netlist
.PHONY: logic flow ctrl-netlist

logic:
	$(PYTHON) benches/logic.py build/logic

flow:
	$(PYTHON) flow/run.py build/flow

# Rewrite circuit/suil_ctrl.sp from the last make flow
# While the committed netlist is stale, make flow fails and leaves its run in build/flow for this target.
ctrl-netlist:
	$(PYTHON) flow/netlist.py build/flow circuit/suil_ctrl.sp
