# Sopulse: build the logic for the whole-channel runs and the drawn blocks' layouts, then test and sign off

SHELL := bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIG := signoff/sopulse.toml
DAC_CONFIG := signoff/sar_dac.toml
PZ_CONFIG := signoff/pz_network.toml
PREAMP_CONFIG := signoff/preamp.toml
STRONGARM_CONFIG := signoff/strongarm.toml
CROSSING_CONFIG := signoff/sopulse_crossings.toml

.PHONY: all rtl gds layout-png datasheet-png cells test pytest signoff convert crossings offsets-100 pending tester-proc tester-sim tester-log \
	tester-mode routed-power baseline-draws clean

all: rtl gds

rtl: build/rtl/sar_ctrl.vvp build/rtl/sar_ctrl_gates.vvp

# The comparator's clock gate is the kit's cell, simulated with the kit's functional model
CELL_MODELS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CELL_SOURCES = $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v
ICARUS_CELLS = -DFUNCTIONAL -DUNIT_DELAY=

build/rtl/sar_ctrl.vvp: rtl/sar_ctrl.sv $(CELL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall $(ICARUS_CELLS) -s sar_ctrl -o $@ $< $(CELL_SOURCES)

# Gate netlist at the typical Liberty for the power bench, which runs it through d_cosim and dumps its pins.
# Its flip-flops switch 0.1 ns after the clock, so that zero-delay gates cannot race them. The bridge takes the
# first root for its ports, so sar_ctrl must stay ahead of the dump's root in the -s order.
build/rtl/sar_ctrl_gates.v: rtl/sar_ctrl.sv scripts/synth_logic.tcl
	mkdir -p $(@D)
	yosys -q -l build/rtl/sar_ctrl_gates.log -c scripts/synth_logic.tcl -- $@

build/rtl/sar_ctrl_gates.vvp: build/rtl/sar_ctrl_gates.v benches/logic/power_dump.sv $(CELL_SOURCES)
	iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#0.1' -s sar_ctrl -s sar_ctrl_pins -o $@ $< benches/logic/power_dump.sv \
		$(CELL_SOURCES)

# Power of the routed block at tt, outside CI. OpenSTA reads the flow's netlist with its extracted wires and clock
# tree, and the activity comes from the logic bench run on that netlist. The flow reruns when the RTL or its set-up
# changes, on FLOW_CORES cores.
FLOW_CORES ?= 2
FLOW_RESULTS := build/flow/orfs/results/sky130hd/sar_ctrl/base
ROUTED_POWER := build/routed_power

$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef &: rtl/sar_ctrl.sv $(wildcard flow/*)
	NUM_CORES=$(FLOW_CORES) bash flow/run.sh

# The bench's verdict is checked first, since a failing run's activity would mean nothing
$(ROUTED_POWER)/logic.vcd: $(FLOW_RESULTS)/6_final.v benches/logic/sar_ctrl_tb.sv benches/logic/power_dump.sv \
		$(CELL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#0.1' -DDUMP_SCOPE=sar_ctrl_tb.dut -s sar_ctrl_tb -s sar_ctrl_pins \
		-o $(@D)/bench.vvp benches/logic/sar_ctrl_tb.sv $< benches/logic/power_dump.sv $(CELL_SOURCES)
	cd $(@D) && vvp -n bench.vvp > bench.log
	grep -qx 'failures = 0' $(@D)/bench.log && grep -qx 'unknown_outputs = 0' $(@D)/bench.log || { rm $@; exit 1; }

routed-power: $(ROUTED_POWER)/logic.vcd
	$(PYTHON) -m sopulse.logic_power $< --scope sar_ctrl_tb/dut --netlist $(FLOW_RESULTS)/6_final.v \
		--spef $(FLOW_RESULTS)/6_final.spef --sdc flow/sar_ctrl.sdc | tee $(ROUTED_POWER)/power.txt

# Layouts: the DAC array and the pole-zero network drawn with KLayout's Python module, the comparator's cells with
# Magic's device generators
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
gds: build/gds/sar_dac.gds build/gds/pz_network.gds build/gds/preamp.gds build/gds/strongarm.gds

build/gds/sar_dac.gds: scripts/draw_dac.py scripts/dac_plan.py
	$(LAYOUT_PYTHON) scripts/draw_dac.py $@

build/gds/pz_network.gds: scripts/draw_pz_network.py
	$(LAYOUT_PYTHON) scripts/draw_pz_network.py $@

# Magic exits with 0 after a failed Tcl command, so the GDS it should have written decides
build/gds/%.gds: scripts/draw_%.tcl
	mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > $(@D)/$*.log 2>&1
	test -s $@

layout-png: build/gds/sar_dac.gds build/gds/pz_network.gds build/gds/preamp.gds build/gds/strongarm.gds
	klayout -zz -r doc/layout_png.py

# The datasheet's plots, from the run folders of the last `signoff run signoff/sopulse.toml` (RUN=folder)
RUN ?= build/signoff/sopulse
datasheet-png:
	$(PYTHON) doc/datasheet_png.py $(RUN)

# Generated netlists are committed; this remakes them after a change to their scripts.
cells:
	$(PYTHON) scripts/gen_dac.py cells

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(DAC_CONFIG) && $(SIGNOFF) run $(PZ_CONFIG) && $(SIGNOFF) run $(PREAMP_CONFIG) && \
		$(SIGNOFF) run $(STRONGARM_CONFIG) && $(SIGNOFF) run $(CROSSING_CONFIG) && $(SIGNOFF) run $(CONFIG)

# Every sign-off runs whole; the open items are printed whatever the verdicts.
test: all pytest
	$(SIGNOFF) run $(DAC_CONFIG); dac=$$?; \
	$(SIGNOFF) run $(PZ_CONFIG); network=$$?; \
	$(SIGNOFF) run $(PREAMP_CONFIG); preamp=$$?; \
	$(SIGNOFF) run $(STRONGARM_CONFIG); strongarm=$$?; \
	$(SIGNOFF) run $(CROSSING_CONFIG); crossings=$$?; \
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	$(MAKE) --no-print-directory pending; \
	for result in $$dac $$network $$preamp $$strongarm $$crossings $$status; do [ $$result -eq 0 ] || exit $$result; done

pending:
	@echo "Open items (signoff/pending):"
	@sed '/^#/d; /^$$/d' signoff/pending | grep . || echo "none"

# The main job: the convert bench at tt, without mismatch, printing its codes
convert: all
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --samples 0

# Crossings of the ranges outside the locked corners, each block's shortest bench and the channel, then two
# mismatch runs. Not part of CI; the figures are kept in doc/corners.rst. signoff sim exits non-zero while the
# channel's model_agreement row has no model, so each step goes on past it and its rows are read in the logs.
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := ff_hot_1v7,ff_hot_1v7_slow_rc,ss_cold_fast_rc,ff_cold_slow_rc
BLOCK_BENCHES := startup power_up stability noise baseline hold_leakage comparator_noise dac_weights
JOBS ?= 4

crossings: all
	mkdir -p build/crossings
	-$(SIGNOFF) sim $(CROSSINGS) $(BLOCK_BENCHES) channel --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) \
		--out build/crossings/corners | tee build/crossings/corners.txt
	-$(SIGNOFF) sim $(CROSSINGS) convert --corner ff_hot_1v7 --samples 5 -j $(JOBS) \
		--out build/crossings/convert_mismatch | tee build/crossings/convert_mismatch.txt
	-$(SIGNOFF) sim $(CROSSINGS) channel --corner ss_cold_fast_rc --samples 4 -j $(JOBS) \
		--out build/crossings/channel_mismatch | tee build/crossings/channel_mismatch.txt

# The offset rows over 100 mismatch samples at ff_hot, where CI takes 16. Not part of CI; the figures are kept in
# doc/corners.rst.
offsets-100: all
	mkdir -p build/offsets-100
	$(SIGNOFF) sim $(CONFIG) offsets --corner ff_hot --samples 100 -j $(JOBS) --out build/offsets-100/run \
		| tee build/offsets-100/offsets.txt

# Both baseline rows over mismatch at ss_hot on four draws of 30 samples: CI's seed and seeds 11, 12 and 13. Not
# part of CI, which keeps its own seed; the figures are kept in doc/corners.rst. A missed row is printed like a
# met one, and a draw that did not run leaves fewer than eight rows, which fails the target.
BASELINE_SEEDS := 11 12 13
baseline-draws: all
	rm -rf build/baseline-draws
	mkdir -p build/baseline-draws
	-$(SIGNOFF) sim $(CONFIG) baseline baseline_short --corner ss_hot --samples 30 -j $(JOBS) \
		--out build/baseline-draws/ci | tee build/baseline-draws/ci.txt
	-for seed in $(BASELINE_SEEDS); do \
		$(SIGNOFF) sim $(CONFIG) baseline baseline_short --corner ss_hot --samples 30 --seed $$seed -j $(JOBS) \
			--out build/baseline-draws/seed_$$seed | tee build/baseline-draws/seed_$$seed.txt; \
	done
	test $$(grep -h '^row .*baseline_mismatch' build/baseline-draws/*.txt | tee /dev/stderr | wc -l) -eq 8

# Production test: tester-proc prints the figures of a tester log (LOG=path). tester-log writes one from the
# tester_log bench at tt, not part of CI, with the ramp section from RAMP=path (one code a line, or another
# log's ramp section), by default the converter model's ramp at tt. Each run is remade only when its sources change.
# MODE=short runs the bench in the short shaping mode, with its own run folder and log.
TESTER_CONFIG := benches/tester.toml
MODE ?= standard
TESTER_SUFFIX := $(if $(filter short,$(MODE)),_short)
TESTER_AT := $(if $(filter short,$(MODE)),--at short_mode=1)
TESTER_RUN := build/tester/run$(TESTER_SUFFIX)
# signoff names a run folder after its corner and the values given with --at
TESTER_FOLDER := $(TESTER_RUN)/spec/tester_log/tt$(if $(TESTER_AT),_short_mode_1.0)
TESTER_LOG := build/tester/tester$(TESTER_SUFFIX).csv

tester-proc:
	@test -n "$(LOG)" || { echo "give the tester log: make tester-proc LOG=path" >&2; exit 2; }
	$(PYTHON) -m sopulse.tester $(LOG)

tester-mode:
	@test -n "$(filter standard short,$(MODE))" || { echo "MODE is standard or short, not '$(MODE)'" >&2; exit 2; }

tester-sim: tester-mode $(TESTER_FOLDER)/codes.txt

# signoff sim exits non-zero while rows of the configuration are unbuilt, so the listing decides
$(TESTER_FOLDER)/codes.txt: benches/tester_log.sp benches/harness.spice benches/host.spice $(wildcard cells/*.spice) \
		build/rtl/sar_ctrl.vvp build/gds/sar_dac.gds build/gds/pz_network.gds | tester-mode
	rm -rf $(TESTER_RUN)
	mkdir -p $(TESTER_RUN)
	-$(SIGNOFF) sim $(TESTER_CONFIG) tester_log --corner tt --samples 0 $(TESTER_AT) --out $(TESTER_RUN) \
		| tee build/tester/sim$(TESTER_SUFFIX).txt
	test -f $@

# The ramp section comes from the converter model at tt unless RAMP names another file.
MODEL_RAMP_RUN := build/tester/model_ramp
MODEL_RAMP := $(MODEL_RAMP_RUN)/spec/model_ramp/tt/ramp_codes.txt
RAMP ?= $(MODEL_RAMP)

$(MODEL_RAMP): sopulse/adc_model.py sopulse/model.py sopulse/blocks.py $(wildcard cells/*.spice) build/gds/sar_dac.gds
	rm -rf $(MODEL_RAMP_RUN)
	mkdir -p $(MODEL_RAMP_RUN)
	-$(SIGNOFF) sim $(TESTER_CONFIG) model_ramp --corner tt --samples 0 --out $(MODEL_RAMP_RUN) | tee build/tester/model_ramp.txt
	test -f $@

tester-log: tester-mode $(TESTER_FOLDER)/codes.txt $(RAMP)
	$(PYTHON) -m sopulse.tester_log $(TESTER_FOLDER) $(RAMP) $(TESTER_LOG)

clean:
	rm -rf build
