PYTHON ?= python3
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl lint flow test signoff pa-sweep clean

all: rtl lint

rtl: $(BUILD)/rtl/antil_cal.vvp

$(BUILD)/rtl/antil_cal.vvp: rtl/antil_cal.sv rtl/antil_cal_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/antil_cal_cosim.sv rtl/antil_cal.sv

lint: $(BUILD)/rtl/antil_cal.json

$(BUILD)/rtl/antil_cal.json: rtl/antil_cal.sv
	mkdir -p $(@D)
	yosys -q -p "read_slang rtl/antil_cal.sv; synth -top antil_cal; check -assert; write_json $@"

flow:
	bash flow/run_flow.sh

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pa-sweep:
	mkdir -p $(BUILD)
	$(PYTHON) bench/pa_sweep.py > $(BUILD)/pa_sweep.md
	cat $(BUILD)/pa_sweep.md

clean:
	rm -rf $(BUILD)
