# kilnread builds, benches and tests

PYTHON ?= python3
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: build rtl frame backtoback unit signoff test clean

build: rtl

rtl: $(BUILD)/rtl/kr_ctrl_cosim.vvp

$(BUILD)/rtl/kr_ctrl_cosim.vvp: rtl/kr_ctrl.sv rtl/kr_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/kr_ctrl_cosim.sv rtl/kr_ctrl.sv

# One frame at typical: trim, then untrimmed, dark and lit conversions
frame: build
	signoff sim signoff/kilnread.toml frame --corner tt

# Conversions right after another one at 43 dB and ss_hot, recorded in doc/backtoback.md
backtoback: build
	signoff sim signoff/kilnread.toml backtoback --corner ss_hot --out $(BUILD)/backtoback
	$(PYTHON) -m kilnread.record backtoback ss_hot $(BUILD)/backtoback doc/backtoback.md

unit: build
	$(PYTHON) -m pytest -q tests

# The whole sign-off on every configuration; SIGNOFF FAIL or ERROR stops the build.
signoff: build
	@for config in $(CONFIGS); do \
	  signoff run $$config | tee $(BUILD)/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 $(BUILD)/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done
	@echo "Open items (signoff/pending):"; cat signoff/pending
	@echo "Time of one dark conversion at each corner, and of the sweep:"
	@grep -H -E '^(conversion_cpu_s|sweep_wall_s) =' $(BUILD)/signoff/kilnread/spec/frame/*/command.log \
	  $(BUILD)/signoff/kilnread/spec/sweep/*/command.log

test: unit signoff

clean:
	rm -rf $(BUILD)
