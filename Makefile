PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
BUILD := build
FLOW_OUT ?= $(BUILD)/flow
RUN ?= the sign-off output in $(SIGNOFF_OUT)
FLOW_GDS = $(FLOW_OUT)/results/ihp-sg13g2/antil_cal/base/6_final.gds
SIGNOFF_OUT ?= $(BUILD)/signoff
JOBS ?= $(shell nproc)
LOCK_EDGES ?= doc/lock_edges.csv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PINS_CORNERS ?= typical,slow_hot
PINS_COMMAND = signoff sim bench/pins.toml pins --corner $(PINS_CORNERS) -j 1 --out $(BUILD)/pins

.PHONY: all rtl lint model layout flow flow-plot test signoff crossings lock-edges pa-sweep pins datasheet-files model-parameters clean

all: rtl lint model layout

rtl: $(BUILD)/rtl/antil_cal.vvp

$(BUILD)/rtl/antil_cal.vvp: rtl/antil_cal.sv rtl/antil_cal_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/antil_cal_cosim.sv rtl/antil_cal.sv

lint: $(BUILD)/rtl/antil_cal.json

$(BUILD)/rtl/antil_cal.json: rtl/antil_cal.sv
	mkdir -p $(@D)
	yosys -q -p "read_slang rtl/antil_cal.sv; synth -top antil_cal; check -assert; write_json $@"

model: $(BUILD)/model/antil_model.vvp

$(BUILD)/model/antil_model.vvp: model/antil_model.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ model/antil_model.sv

layout: $(BUILD)/layout/antil_core.gds

$(BUILD)/layout/antil_core.gds: layout/antil_core.tcl layout/extblock.py
	rm -rf $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/antil_core.tcl > /dev/null
	$(KLAYOUT_PYTHON) layout/extblock.py $@

flow:
	bash flow/run_flow.sh

flow-plot:
	$(KLAYOUT_PYTHON) doc/plots/plot_flow.py $(FLOW_GDS) doc/plots/antil_cal_routed.png

test: all
	$(PYTHON) -m pytest -q tests

crossings:
	$(PYTHON) bench/crossings.py

lock-edges: layout
	$(PYTHON) bench/lock_edges_record.py -j $(JOBS)

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pa-sweep: layout
	mkdir -p $(BUILD)
	$(PYTHON) bench/pa_sweep.py --jobs $(JOBS) > $(BUILD)/pa_sweep.md || { cat $(BUILD)/pa_sweep.md; exit 1; }
	cat $(BUILD)/pa_sweep.md

pins: layout
	$(PINS_COMMAND)
	$(PYTHON) doc/pins.py $(BUILD)/pins --corner $(PINS_CORNERS) --command "$(PINS_COMMAND)" --into doc/pins.md

model-parameters:
	$(PYTHON) model/collect_parameters.py $(SIGNOFF_OUT)/antil --lock-edges $(LOCK_EDGES)

datasheet-files:
	$(PYTHON) doc/rows.py $(SIGNOFF_OUT) --into doc/datasheet.md --run "$(RUN)"
	$(PYTHON) doc/plots/plot_lock_power.py $(SIGNOFF_OUT)/antil doc/lock_edges.csv doc/plots/lock_power.png
	$(PYTHON) doc/plots/plot_tuning_corners.py $(SIGNOFF_OUT)/antil doc/plots/tuning_corners.png
	$(PYTHON) doc/plots/plot_power_vdr.py $(SIGNOFF_OUT)/antil doc/plots/power_vdr.png

clean:
	rm -rf $(BUILD)
