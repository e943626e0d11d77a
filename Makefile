# Sopulse: build the logic for the whole-channel runs and the DAC array's layout, then test and sign off

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIG := signoff/sopulse.toml
DAC_CONFIG := signoff/sar_dac.toml

.PHONY: all rtl gds layout-png cells test pytest signoff convert pending clean

all: rtl gds

rtl: build/rtl/sar_ctrl.vvp

build/rtl/sar_ctrl.vvp: rtl/sar_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# DAC array layout, drawn with KLayout's Python module
gds: build/gds/sar_dac.gds

build/gds/sar_dac.gds: scripts/draw_dac.py scripts/dac_plan.py
	$(LAYOUT_PYTHON) scripts/draw_dac.py $@

layout-png: build/gds/sar_dac.gds
	klayout -zz -r doc/sar_dac_png.py

# Generated netlists are committed; this remakes them after a change to their scripts.
cells:
	$(PYTHON) scripts/gen_dac.py cells

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(DAC_CONFIG) && $(SIGNOFF) run $(CONFIG)

# Both sign-offs run whole; the open items are printed whatever their verdicts.
test: all pytest
	$(SIGNOFF) run $(DAC_CONFIG); dac=$$?; \
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	$(MAKE) --no-print-directory pending; [ $$dac -eq 0 ] && exit $$status; exit $$dac

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d'

# The main job: the convert bench at tt, without mismatch, printing its codes
convert: all
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --samples 0

clean:
	rm -rf build
