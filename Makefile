# Kettle-Trim build and checks

PYTHON ?= python3
RUN ?= the sign-off runs of make test in this checkout
# the whole stage last, so that its verdict ends the output
CONFIGS := $(filter-out %.limits.toml signoff/kettle_trim.toml,$(wildcard signoff/*.toml)) signoff/kettle_trim.toml

.PHONY: all setup rtl tables layout kit-lvs rules logic pytest test run trimstep cosim-smoke blocks mismatch crossings \
	flow cmrr model datasheet clean

all: rtl tables layout

# tools, kit and pinned Python packages for make run and make test
setup:
	@for tool in ngspice iverilog vvp signoff; do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH" >&2; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" || { echo "setup: PDK_ROOT is not set, it must name the folder that holds ihp-sg13g2" >&2; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "setup: $$PDK_ROOT/ihp-sg13g2 is missing" >&2; exit 1; }
	PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --quiet -r requirements.txt

# calibration logic for d_cosim
rtl: build/rtl/cal_seq_cosim.vvp

build/rtl/cal_seq_cosim.vvp: rtl/cal_seq.sv rtl/cal_seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/cal_seq.sv rtl/cal_seq_cosim.sv

# sizing tables from ngspice sweeps at the three corners
tables:
	$(PYTHON) -m kettle_trim.tables

# drawn OTA core, build/gds/ota_core.gds and its picture in doc/
layout:
	$(PYTHON) layout/ota_core.py

# the kit's own KLayout LVS deck on the drawn core
kit-lvs: layout
	layout/kit_lvs.sh

# own measurement of LU.b and the wide-metal spacing on the drawn core
rules: layout
	$(PYTHON) -m kettle_trim.rules build/gds/ota_core.gds

# self-checking logic benches in Icarus
logic:
	tb/logic_bench.sh

pytest:
	$(PYTHON) -m pytest -q tests

# whole stage at typical, with a plot of the calibration and the held samples
run: setup rtl
	$(PYTHON) -m kettle_trim.run_stage

# block benches at the three corners, and the comparator offset over 32 draws
blocks:
	for bench in sampler_tb phase_driver_tb strongarm_tb strongarm_offset; do \
	  for corner in typical slow_cold fast_hot; do \
	    signoff sim benches/blocks/blocks.toml $$bench --corner $$corner -j 2 --out build/blocks/$${bench}_$${corner} || exit 1; \
	  done; \
	done
	signoff sim benches/blocks/blocks.toml strongarm_offset --corner typical --samples 32 -j 2 --out build/blocks/strongarm_offset_mismatch

# d_cosim wiring check of the logic alone
cosim-smoke: rtl
	mkdir -p build/logic
	cd build/logic && ngspice -b ../../benches/cosim_smoke.sp

# cal bench on 32 fixed-seed draws at each corner, hold loop and trim margin on 16, recorded in doc/mismatch.md
mismatch: setup rtl layout
	$(PYTHON) -m kettle_trim.mismatch

# each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.md
crossings: setup rtl layout
	$(PYTHON) -m kettle_trim.crossings

# trim law from code -31 to +31 at the three corners
trimstep:
	$(PYTHON) -m kettle_trim.trimstep

# calibration logic through the stock OpenROAD flow, timed at slow and fast
flow:
	flow/run_flow.sh build/flow

# converter CMRR against input common mode, recorded in doc/cmrr.md
cmrr: setup
	$(PYTHON) -m kettle_trim.cmrr

# model bench with 64 transistor draws and the finer sweeps, recorded in doc/model.md
model: setup rtl layout
	signoff sim benches/model/long.toml model_long -j 3 --out build/model
	$(PYTHON) -m kettle_trim.model_record build/model/spec/model_long

# datasheet and its plots from the sign-off runs in build/signoff (run make test first)
datasheet:
	$(PYTHON) -m kettle_trim.datasheet --run "$(RUN)"

# pending list first, so that the last line is the verdict of the last configuration
test: setup all pytest rules kit-lvs
	@test -n "$(CONFIGS)" || { echo "test: no configuration in signoff/" >&2; exit 1; }
	@echo "signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
