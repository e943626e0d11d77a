# Sopulse: build the logic for the whole-channel runs, then test and sign off

SHELL := bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sopulse.toml

.PHONY: all rtl cells test pytest signoff convert crossings pending clean

all: rtl

rtl: build/rtl/sar_ctrl.vvp

build/rtl/sar_ctrl.vvp: rtl/sar_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# Generated netlists are committed; this remakes them after a change to their scripts.
cells:
	$(PYTHON) scripts/gen_dac.py cells

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

# The sign-off runs whole; the open items are printed whatever its verdict.
test: all pytest
	$(SIGNOFF) run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d'

# The main job: the convert bench at tt, without mismatch, printing its codes
convert: all
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --samples 0

# Crossings of the ranges outside the locked corners, each block's shortest bench and the channel, then two
# mismatch runs. Not part of CI; the figures are kept in doc/corners.rst.
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := ff_hot_1v7,ff_hot_1v7_slow_rc,ss_cold_fast_rc,ff_cold_slow_rc
BLOCK_BENCHES := startup stability noise baseline hold_leakage comparator_noise dac_weights
JOBS ?= 4

crossings: all
	mkdir -p build/crossings
	$(SIGNOFF) sim $(CROSSINGS) $(BLOCK_BENCHES) channel --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) \
		--out build/crossings/corners | tee build/crossings/corners.txt
	$(SIGNOFF) sim $(CROSSINGS) convert --corner ff_hot_1v7 --samples 5 -j $(JOBS) \
		--out build/crossings/convert_mismatch | tee build/crossings/convert_mismatch.txt
	$(SIGNOFF) sim $(CROSSINGS) channel --corner ss_cold_fast_rc --samples 4 -j $(JOBS) \
		--out build/crossings/channel_mismatch | tee build/crossings/channel_mismatch.txt

clean:
	rm -rf build
