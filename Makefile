# abbacap build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow_hot slow_cold fast_cold
RANGE ?= fine
SIM := signoff sim signoff/abbacap.toml
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CROSSINGS := slow_cold fast_hot_low slow_fast_passives fast_slow_passives
CROSSING_BENCHES := settle startup stability dac_pairs sweep_fine

# Python packages that the measurements, the tests and the plots import
PACKAGES := numpy matplotlib pytest
PIP := $(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore

.PHONY: all rtl packages typical corners crossings test pytest signoff results layout extract model logic flow \
	datasheet leakage clean

all: rtl

# compile the control logic for d_cosim
rtl: build/rtl/abbacap_cosim.vvp

build/rtl/abbacap_cosim.vvp: rtl/abbacap_ctrl.sv rtl/abbacap_cosim.sv
	@mkdir -p build/rtl
	@echo "building $@"
	iverilog -g2012 -s abbacap_cosim -o $@ rtl/abbacap_ctrl.sv rtl/abbacap_cosim.sv

# install the Python packages where any is missing
packages:
	@missing=; \
	for package in $(PACKAGES); do \
	  $(PYTHON) -c "import $$package" 2>/dev/null || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then echo "installing$$missing"; $(PIP) $$missing; fi

# run both sweeps at typical and print every point
typical: packages rtl extract
	@for range in fine coarse; do \
	  echo "sweep_$$range at tt"; \
	  $(SIM) sweep_$$range --corner tt || exit 1; \
	  $(PYTHON) -m benches.measure.sweep report $$range build/signoff/abbacap.sim.sweep_$$range/spec/sweep_$$range/tt || exit 1; \
	done

# run one range's sweep at every corner
corners: packages rtl extract
	@for corner in $(CORNERS); do \
	  echo "sweep_$(RANGE) at $$corner"; \
	  $(SIM) sweep_$(RANGE) --corner $$corner || exit 1; \
	  $(PYTHON) -m benches.measure.sweep report $(RANGE) build/signoff/abbacap.sim.sweep_$(RANGE)/spec/sweep_$(RANGE)/$$corner || exit 1; \
	done

# run each block's shortest bench once at the crossing corners, outside CI
crossings: packages rtl
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "$$bench at $$corner"; \
	    signoff sim benches/crossings.toml $$bench --corner $$corner \
	      --out build/crossings/$$bench.$$corner | grep "^$$bench $$corner:" || exit 1; \
	  done; \
	done

pytest: packages rtl
	$(PYTHON) -m pytest -v tests

signoff: packages rtl extract
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# write the README's results table from a whole run
RUN ?= build/signoff/abbacap
RUN_NAME ?= signoff run signoff/abbacap.toml
results:
	$(PYTHON) doc/results_table.py signoff/abbacap.limits.toml $(RUN) "$(RUN_NAME)" README.md

# build everything, then the unit tests, then sign-off
test: rtl extract pytest signoff

# draw the charge amplifier core and the SAR core with the kit's PCells
# It always runs, because it takes seconds and a patched copy must never keep an old GDS.
LAYOUT_SCRIPTS := ca_core cdac boot_switch comparator ref_ladder
layout:
	@mkdir -p build/layout
	@for script in $(LAYOUT_SCRIPTS); do \
	  echo "drawing layout/$$script.py"; \
	  KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/$$script.py || exit 1; \
	done

# match every drawn cell, write Magic's netlists and merge their fingers
# Every simulation of a drawn cell reads build/merged, so this always runs after the drawing.
# Extractions run one at a time under a lock, because two at once on one machine failed.
EXTRACT_LOCK := /tmp/abbacap-extract.lock
CA_CELLS := ota_fc ca_network ca_core
SAR_CELLS := cdac boot_switch comparator ref_ladder
extract: layout
	flock $(EXTRACT_LOCK) signoff extract signoff/ca_core.toml -D merged= $(CA_CELLS)
	flock $(EXTRACT_LOCK) signoff extract signoff/sar_core.toml -D merged= $(SAR_CELLS)
	$(PYTHON) layout/merge_fingers.py --to build/merged $(foreach cell,$(CA_CELLS) $(SAR_CELLS),build/extracted/$(cell).spice)

# long records of the model at tt and their noise floor
# The parameters come from PARAMETERS, else from a RUN given on the command line,
# else from the last run of the model bench, which is run at tt when there is none.
# A RUN_NAME given with RUN names that run in the caption.
PARAMETERS ?=
model: packages
	$(PYTHON) -m model.records $(if $(PARAMETERS),--parameters $(PARAMETERS)) \
	  $(if $(filter command line,$(origin RUN)),--run $(RUN)) \
	  $(if $(filter command line,$(origin RUN_NAME)),--run-name "$(RUN_NAME)") --plot doc/noise_floor.png

# datasheet table and curves from a whole run, with any missing bench run at tt
datasheet: packages rtl extract
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/core_picture.py
	$(PYTHON) doc/datasheet.py $(RUN) --run-name "$(RUN_NAME)" --simulate $(if $(PARAMETERS),--parameters $(PARAMETERS))

# worst sleep leakage, fast devices at 85 C and 1.32 V, outside CI
LEAKAGE_RUN := signoff sim benches/crossings.toml sleep --corner fast_hot_high
leakage: packages rtl extract
	$(LEAKAGE_RUN) --out build/leakage
	$(PYTHON) doc/sleep_leakage.py build/leakage/spec/sleep/fast_hot_high/run.log --to doc/sleep_leakage.toml \
	  --run "$(LEAKAGE_RUN)" --corner "ff, 85 C, 1.32 V" \
	  --netlist "every block schematic"

# run the logic bench and the reset test in Icarus
logic:
	$(PYTHON) -m benches.logic.run

# place and route the conversion control with the kit's OpenROAD flow
flow:
	$(PYTHON) flow/run_flow.py

clean:
	rm -rf build
