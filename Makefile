# Kettle-Trim build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl tables logic pytest test run trimstep cosim-smoke blocks clean

all: rtl tables

# calibration logic for d_cosim
rtl: build/rtl/cal_seq_cosim.vvp

build/rtl/cal_seq_cosim.vvp: rtl/cal_seq.sv rtl/cal_seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/cal_seq.sv rtl/cal_seq_cosim.sv

# sizing tables from ngspice sweeps at the three corners
tables:
	$(PYTHON) -m kettle_trim.tables

# self-checking logic benches in Icarus
logic:
	tb/logic_bench.sh

pytest:
	$(PYTHON) -m pytest -q tests

# whole stage at typical, with a plot of the calibration and the held samples
run: rtl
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

# trim law from code -31 to +31 at the three corners
trimstep:
	$(PYTHON) -m kettle_trim.trimstep

test: all pytest
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
