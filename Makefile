# kilnread builds, benches and tests

PYTHON ?= python3
CORNER ?= tt
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: build requirements rtl layout wireloads frame backtoback column crossings flow-column unit signoff test datasheet clean

build: requirements rtl layout

# Python packages that the benches import, installed once
requirements: $(BUILD)/requirements.stamp

$(BUILD)/requirements.stamp: requirements.txt
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rtl: $(BUILD)/rtl/kr_ctrl_cosim.vvp $(BUILD)/rtl/kr_ctrl_cosim_short_dwell.vvp $(BUILD)/rtl/kr_ctrl_cosim_c4.vvp \
  $(BUILD)/rtl/kr_ctrl_cosim_short_dwell_c4.vvp

# kr_ctrl_cosim with kr_ctrl's own dwell, and with the short dwell of conversions from the settled point
$(BUILD)/rtl/kr_ctrl_cosim.vvp: rtl/kr_ctrl.sv rtl/kr_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/kr_ctrl_cosim.sv rtl/kr_ctrl.sv

$(BUILD)/rtl/kr_ctrl_cosim_short_dwell.vvp: rtl/kr_ctrl.sv rtl/kr_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -P kr_ctrl_cosim.SHORT_DWELL=1 -o $@ rtl/kr_ctrl_cosim.sv rtl/kr_ctrl.sv

# The same two for a column of four channels
$(BUILD)/rtl/kr_ctrl_cosim_c4.vvp: rtl/kr_ctrl.sv rtl/kr_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -P kr_ctrl_cosim.CHANNELS=4 -o $@ rtl/kr_ctrl_cosim.sv rtl/kr_ctrl.sv

$(BUILD)/rtl/kr_ctrl_cosim_short_dwell_c4.vvp: rtl/kr_ctrl.sv rtl/kr_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -P kr_ctrl_cosim.SHORT_DWELL=1 -P kr_ctrl_cosim.CHANNELS=4 -o $@ rtl/kr_ctrl_cosim.sv rtl/kr_ctrl.sv

# Every drawn leaf's GDS, each drawn by its script from its netlist, then the macro and its LEF
LEAVES := $(patsubst layout/%.py,%,$(wildcard layout/kr_*.py))
LEAF_GDS := $(patsubst %,$(BUILD)/gds/%.gds,$(LEAVES))
layout: $(LEAF_GDS) $(BUILD)/gds/kilnread.gds

$(BUILD)/gds/%.gds: layout/%.py layout/devices.py circuits/%.spice
	$(KLAYOUT_PYTHON) layout/$*.py $@

$(BUILD)/gds/kr_core.gds: circuits/kr_preamp.spice circuits/kr_ota.spice

$(BUILD)/gds/kilnread.gds: layout/kilnread.py layout/devices.py circuits/kilnread.spice $(LEAF_GDS)
	$(KLAYOUT_PYTHON) layout/kilnread.py $@ --lef $(BUILD)/lef/kilnread.lef

# benches/wireloads.spice, the load of each net between the leaves, from the macro's flat extraction less
# the drawn leaves' own capacitance on their ports. The decks simulate the kit buffers from their
# schematics, so the buffers' own wiring stays in the load.
wireloads: layout
	signoff extract signoff/kilnread.toml
	signoff extract signoff/kilnread_macro.toml kilnread
	@changes=$$(git status --porcelain 2>/dev/null | grep -q . && echo ' with local changes'); \
	$(PYTHON) layout/wireloads.py --run "signoff extract of commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$changes"

# One frame (trim, then untrimmed, dark, lit and over-range conversions) at CORNER, tt unless given.
# The bench's progress lines are shown as they come, and its figures at the end.
frame: build
	@rm -rf $(BUILD)/frame
	@log=$(BUILD)/frame/spec/frame/$(CORNER)/command.log; \
	signoff sim signoff/kilnread.toml frame --corner $(CORNER) --out $(BUILD)/frame > $(BUILD)/frame.log 2>&1 & sim=$$!; \
	until [ -f $$log ] || ! kill -0 $$sim 2>/dev/null; do sleep 1; done; \
	[ -f $$log ] && tail -n +1 -f --pid=$$sim $$log | grep --line-buffered -v ' = '; \
	wait $$sim; status=$$?; cat $(BUILD)/frame.log; exit $$status

# Conversions right after another one at 43 dB and ss_hot, recorded in doc/backtoback.md
backtoback: build
	signoff sim signoff/kilnread.toml backtoback --corner ss_hot --out $(BUILD)/backtoback
	$(PYTHON) -m benches.record backtoback ss_hot $(BUILD)/backtoback doc/backtoback.md

# The column's mismatch run: the column trim of 16 samples at tt, recorded in doc/column_mismatch.md
column: build
	@status=0; signoff run records/kilnread_column_mismatch.toml -j $(SIGNOFF_CORES) > $(BUILD)/column-mismatch.log 2>&1 \
	  || status=$$?; cat $(BUILD)/column-mismatch.log; \
	$(PYTHON) -m benches.record column tt $(BUILD)/signoff/kilnread_column_mismatch doc/column_mismatch.md && exit $$status

# Each block's shortest bench at the crossings of the specification's ranges, recorded in doc/crossings.md
crossings: build
	$(PYTHON) -m benches.crossings doc/crossings.md

# kr_ctrl's flow for a column of four channels, as the flow bench runs the single channel, recorded in
# records/flow_column.md
flow-column:
	rm -rf $(BUILD)/flow-column
	$(PYTHON) flow/flow.py --channels 4 --record records/flow_column.md $(BUILD)/flow-column

unit: build
	$(PYTHON) -m pytest -q tests

# The whole sign-off on every configuration; SIGNOFF FAIL or ERROR stops the build.
# signoff/kilnread.toml and the column's configuration, the two long ones, share the cores (LONG_JOBS and
# COLUMN_JOBS jobs), and the short configurations run one after another beside them, SHORT_JOBS jobs each,
# so that no more jobs run than there are cores once the short ones end. All nine configurations side by
# side, 24 jobs on 8 cores with up to 0.9 GB an ngspice process, took 211 CPU-minutes in the CI run of
# a6681d3; the same tree took 90 one configuration at a time (Design failures, CI time). Each log is
# printed whole as its run ends, with its wall time and its CPU time (user plus system of signoff and every
# process under it), and the total CPU comes at the end.
# build/signoff-run.txt names the run for make datasheet.
SIGNOFF_CORES ?= $(shell nproc)
SHORT_JOBS := $(if $(filter 1 2 3,$(SIGNOFF_CORES)),1,2)
COLUMN_JOBS := $(shell echo $$(( $(SIGNOFF_CORES) * 3 / 8 > 1 ? $(SIGNOFF_CORES) * 3 / 8 : 1 )))
LONG_JOBS := $(shell echo $$(( $(SIGNOFF_CORES) > $(COLUMN_JOBS) ? $(SIGNOFF_CORES) - $(COLUMN_JOBS) : 1 )))
LONG_CONFIG := signoff/kilnread.toml
COLUMN_CONFIG := signoff/kilnread_column.toml
SHORT_CONFIGS := $(filter-out $(LONG_CONFIG) $(COLUMN_CONFIG),$(CONFIGS))

signoff: SHELL := /bin/bash
signoff: build
	@changes=$$(git status --porcelain 2>/dev/null | grep -q . && echo ' with local changes'); \
	echo "Sign-off run of commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$changes," \
	  "started $$(date -u '+%Y-%m-%d %H:%M UTC') on $$(nproc) cores" > $(BUILD)/signoff-run.txt
	@run() { config=$$1; cores=$$2; name=$$(basename $$config .toml); \
	  start=$$(date +%s); TIMEFORMAT='%U %S'; \
	  { time signoff run $$config -j $$cores > $(BUILD)/signoff-$$name.log 2>&1; } 2> $(BUILD)/signoff-$$name.cpu; \
	  cpu=$$(awk 'NF == 2 { printf "%.0f", $$1 + $$2 }' $(BUILD)/signoff-$$name.cpu); \
	  line="Wall time of $$config: $$(( $$(date +%s) - start )) s with -j $$cores, CPU time $${cpu:-unknown} s"; \
	  flock $(BUILD)/signoff-run.txt sh -c "cat $(BUILD)/signoff-$$name.log; echo '$$line'; echo '$$line' >> $(BUILD)/signoff-run.txt"; }; \
	run $(LONG_CONFIG) $(LONG_JOBS) & \
	run $(COLUMN_CONFIG) $(COLUMN_JOBS) & \
	for config in $(SHORT_CONFIGS); do run $$config $(SHORT_JOBS); done; wait
	@total=0; for config in $(CONFIGS); do \
	  cpu=$$(awk 'NF == 2 { printf "%.0f", $$1 + $$2 }' $(BUILD)/signoff-$$(basename $$config .toml).cpu); \
	  [ -n "$$cpu" ] || { echo "no CPU time for $$config"; exit 1; }; total=$$(( total + cpu )); \
	done; \
	line="CPU time of the whole sign-off: $$total s ($$(( (total + 30) / 60 )) minutes, user plus system)"; \
	echo "$$line"; echo "$$line" >> $(BUILD)/signoff-run.txt
	@failed=0; for config in $(CONFIGS); do \
	  log=$(BUILD)/signoff-$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 $$log); echo "$$config: $$verdict"; \
	  echo "$$verdict" | grep -Eq '^SIGNOFF (PASS|OPEN)' || failed=1; \
	done; [ $$failed = 0 ]
	@echo "Open items (signoff/pending):"; cat signoff/pending
	@echo "Time of one dark conversion at each corner, of the sweep and of the column bench:"
	@grep -H -E '^(conversion_cpu_s|sweep_wall_s|column_cpu_s) =' $(BUILD)/signoff/kilnread/spec/frame/*/command.log \
	  $(BUILD)/signoff/kilnread/spec/sweep/*/command.log $(BUILD)/signoff/kilnread_column/spec/column/*/command.log

test: unit signoff

# doc/datasheet.md and its plots, from the last make signoff
datasheet: requirements layout
	$(KLAYOUT_PYTHON) layout/plot.py $(patsubst %,$(BUILD)/gds/%.gds,kr_core kr_ramp kr_gainnet kr_trimdac kr_comp kr_bias) doc/leaves_layout.png --width 1100
	$(KLAYOUT_PYTHON) layout/plot.py $(BUILD)/gds/kilnread.gds doc/macro_layout.png --cell kilnread --width 700
	$(PYTHON) -m benches.datasheet

clean:
	rm -rf $(BUILD)
