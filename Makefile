# tempbridge: build and design targets. `make help` lists them.
BUILD   := build
VENV    := $(CURDIR)/$(BUILD)/venv
PY      := $(VENV)/bin/python3
PYPATH  := PYTHONPATH=$(CURDIR)/python
# the benches' `python3` is the project's environment
export PATH := $(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp
export PDK_ROOT ?= /opt/pdk
# the kit's OpenROAD flow scripts (ORFS), for the flow bench
export FLOW_HOME ?= /opt/orfs/flow
# Runs side by side in `make check`, one per core: every ngspice run stays on one thread. With more runs than cores
# each run slows by more than its share (twelve short copies of the conversion beside two other runs on 8 cores
# took 417 s each, 11 % above their share of the 215 s that eight alone took), so the twelve conversion points run
# in two waves and the offset samples fill the cores that the second wave leaves.
SIGNOFF_JOBS ?= 8

.PHONY: help setup gmid scaling rtl test check conv clean layout layout-png crossings flow datasheet-plots

help:
	@echo "make setup    Debian packages and the Python environment (build/venv); the other targets call it"
	@echo "make gmid     gm/ID tables of sg13_hv_nmos/pmos from ngspice sweeps at tt (build/gmid, generated)"
	@echo "make scaling  coefficient scaling of the paper's section III for the 3.3 V swing budget"
	@echo "make rtl      compile the sequencer for ngspice's d_cosim (build/rtl)"
	@echo "make test     pytest"
	@echo "make layout   the drawn cells' GDS (build/layout: ota.gds, int1_sc.gds) and the netlists they are compared with"
	@echo "make layout-png  the layout pictures in docs/ (layout-ota.png, layout-int1_sc.png), from the GDS"
	@echo "make check    pytest, then signoff run on each configuration in signoff/, then the pending list"
	@echo "make conv     one two-half 128-clock transistor conversion at typical (VIN=0.32 by default)"
	@echo "make crossings  each block's shortest bench at the crossings of the ranges, outside CI (build/crossings)"
	@echo "make flow     the logic (rtl/) through the kit's OpenROAD flow on one thread; slack at slow and fast, 5 % derate (build/flow)"
	@echo "make datasheet-plots  the datasheet's curves in docs/ from the last whole run in build/signoff/tempbridge (LABEL=...)"

setup: $(VENV)/.done

$(VENV)/.done: tools/setup.sh
	bash tools/setup.sh

gmid: setup
	$(PYPATH) $(PY) -m tempbridge.gmid --out $(BUILD)/gmid

scaling: setup
	$(PYPATH) $(PY) -m tempbridge.scaling

rtl: $(BUILD)/rtl/sequencer.vvp

$(BUILD)/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ rtl/sequencer.sv

test: setup
	$(PYPATH) $(PY) -m pytest -q tests

# Drawn cells: gdstk scripts in layout/ place the kit's PCells (made by KLayout) and wire them.
LAYOUT_PY := layout/kit.py
layout: $(BUILD)/layout/ota.gds $(BUILD)/layout/int1_sc.gds $(BUILD)/layout/ota_pex.spice

$(BUILD)/layout/%.gds: layout/%.py $(LAYOUT_PY) cells/%.spice | setup
	$(PY) layout/$*.py --out $(BUILD)/layout

# The ota's netlist for the main configuration: Magic's extraction with each drawn device's fingers as one instance
# (layout/reduce.py); signoff checks it against the schematic and Magic's capacitance in every run.
$(BUILD)/layout/ota_pex.spice: $(BUILD)/layout/ota.gds layout/reduce.py signoff/ota.toml
	signoff extract signoff/ota.toml ota
	$(PY) layout/reduce.py $(BUILD)/extracted/ota.spice $@

layout-png: layout
	$(PY) layout/png.py $(BUILD)/layout/ota.gds ota docs/layout-ota.png --size 1100 \
	  --title "ota as drawn by layout/ota.py (make layout-png from build/layout/ota.gds)"
	$(PY) layout/png.py $(BUILD)/layout/int1_sc.gds int1_sc docs/layout-int1_sc.png --size 950 \
	  --title "int1_sc as drawn by layout/int1_sc.py (make layout-png from build/layout/int1_sc.gds)"

# The whole check: the project's tests, then the sign-off of every configuration, then what is still open.
# Its status is signoff's: SIGNOFF OPEN (exit 0) passes CI while every open item is on signoff/pending.
check: test rtl layout
	@status=0; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; signoff run -j $(SIGNOFF_JOBS) $$cfg || status=1; done; \
	echo "== signoff/pending (what is not met or not built yet)"; cat signoff/pending; exit $$status

VIN ?= 0.32
conv: setup rtl layout
	signoff sim signoff/tempbridge.toml conv --corner tt --at vin=$(VIN)

# The crossings of the specification's ranges that the locked corners do not cover, outside CI: each block's
# shortest bench once at each crossing of crossings/tempbridge-crossings.toml, and conv at the common-mode extremes
# (review R12) and at ibias +-20 %. CROSSINGS_JOBS simulations at once (2 by default, up to 8); the fifteen
# conversions took 29 to 31 minutes each with eight side by side, the whole target 69 minutes at CROSSINGS_JOBS=8.
# Results: build/crossings/results.json and results.md; exit 1 if any run fails to run.
CROSSINGS_JOBS ?= 2
crossings: setup rtl layout
	$(PY) -m pytest -q tests/test_crossings.py
	$(PY) tools/crossings.py -j $(CROSSINGS_JOBS)

# The logic through the kit's stock OpenROAD flow (flow/run.sh, the same script as bench flow), into build/flow.
flow:
	bash flow/run.sh

# The datasheet's PNGs from a whole run's folder (make check leaves it in build/signoff/tempbridge).
LABEL ?= whole run in build/signoff/tempbridge
datasheet-plots: setup
	$(PY) tools/datasheet_plots.py $(BUILD)/signoff/tempbridge --label "$(LABEL)"

clean:
	rm -rf $(BUILD)
