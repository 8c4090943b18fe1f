# backstay-sar build

BUILD := build
COSIM_SOURCES := rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv
MODEL_SOURCES := model/model_run.sv model/sar_adc_model.sv rtl/sar_ctrl.sv
PDK_ROOT ?= /opt/pdk
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIG := signoff/backstay_sar.toml
CONFIGS := $(filter-out %.limits.toml signoff/leaf_corners.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_hot

.PHONY: all build model model-sine cosim netlist layout layout-plot deps convert sine energy dnl-cell-mim comparator-curve pytest signoff test sizing results clean

all: build

build: cosim netlist layout model

deps:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

cosim: $(BUILD)/sar_ctrl_cosim.so

netlist: $(BUILD)/sar_ctrl_cells.spice

# drawn leaves, one Magic script each
LEAVES := $(basename $(notdir $(filter-out layout/draw.tcl,$(wildcard layout/*.tcl))))

layout: $(LEAVES:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > $(BUILD)/layout/$*.log 2>&1 || (cat $(BUILD)/layout/$*.log; false)
	@grep "^$*:" $(BUILD)/layout/$*.log
	test -f $@

# The array script reads its driver sizes from the netlist.
$(BUILD)/layout/cdac.gds: circuit/cdac.spice

# layout pictures for the datasheet
layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot.py
	$${PYTHON_EXE:-python3} layout/plot_cdac.py
	for leaf in split_switch share_switch; do \
	  GDS=$(BUILD)/layout/$$leaf.gds PNG=doc/plots/$${leaf}_layout.png SIZE=700 $${PYTHON_EXE:-python3} layout/plot.py || exit 1; \
	done

# vlnggen takes the library's name from a .v source only, so a build from .sv
# files comes out as a bare .so and is renamed.
$(BUILD)/sar_ctrl_cosim.so: $(COSIM_SOURCES)
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice -b vlnggen -- --top-module sar_ctrl_cosim $(addprefix $(CURDIR)/,$(COSIM_SOURCES)) > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f $(BUILD)/cosim/.so || (cat $(BUILD)/cosim/vlnggen.log; false)
	mv $(BUILD)/cosim/.so $@

$(BUILD)/sar_ctrl_cells.v: rtl/sar_ctrl.sv flow/synth.tcl
	mkdir -p $(BUILD)
	LIBERTY=$(LIBERTY) yosys -q -l $(BUILD)/synth.log -c flow/synth.tcl
	@grep -A3 "Chip area" $(BUILD)/sar_ctrl_cells.stat || true

$(BUILD)/sar_ctrl_cells.spice: $(BUILD)/sar_ctrl_cells.v flow/cells_to_spice.py
	python3 flow/cells_to_spice.py $< $@

# real-number model of the converter with the controller
model: $(BUILD)/model/model_run

$(BUILD)/model/model_run: $(MODEL_SOURCES)
	mkdir -p $(BUILD)/model
	verilator --binary --timing -Wno-fatal -Wno-ZERODLY -O2 --top-module model_run \
	  --Mdir $(BUILD)/model -o model_run $(MODEL_SOURCES) > $(BUILD)/model/verilator.log 2>&1 \
	  || (cat $(BUILD)/model/verilator.log; false)
	test -x $@

# model SNDR at every corner, one corner at a time, for doc/model.md
model-sine: deps build
	mkdir -p $(BUILD)
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) model_sndr --corner $$corner --samples 0 -j 1 \
	    --out $(BUILD)/signoff/model_sine_$$corner > $(BUILD)/model_sine_$$corner.log 2>&1; \
	  grep "^model_sndr $$corner:" $(BUILD)/model_sine_$$corner.log || { cat $(BUILD)/model_sine_$$corner.log; exit 1; }; \
	done

# one conversion run at typical in mode 0, printing its eleven codes
# The rows are judged by make test, so a missed row does not stop this target.
CONVERT_OUT := $(BUILD)/signoff/convert

convert: deps build
	@echo "convert: one conversion at tt, mode 0, about 3 minutes"
	@signoff sim $(CONFIG) conversion --corner tt --samples 0 --at mode=0 --out $(CONVERT_OUT) > $(BUILD)/convert.log 2>&1 \
	  || echo "convert: signoff sim reports missed rows, see $(BUILD)/convert.log; make test judges them"
	@codes=$$(ls $(CONVERT_OUT)/spec/conversion/*/codes.txt 2>/dev/null | head -1); \
	  test -n "$$codes" && grep -q "^code11 " "$$codes" || { echo "convert: no codes"; cat $(BUILD)/convert.log; exit 1; }; \
	  echo "convert: inputs (2i-9)/8 of full scale for i = 1 to 8, then +0.3 V, +1.19 V and -1.19 V"; \
	  awk '{ printf "%s = %d\n", $$1, $$3 }' "$$codes"

# transistor-level coherent sine at every corner in both modes, about 25 minutes on eight cores
MODES := 0 1

sine: deps build
	mkdir -p $(BUILD)
	for mode in $(MODES); do for corner in $(CORNERS); do \
	  (signoff sim bench/records.toml sine --corner $$corner --at mode=$$mode \
	    --out $(BUILD)/signoff/sine_mode$${mode}_$$corner > $(BUILD)/sine_mode$${mode}_$$corner.log 2>&1; \
	    echo "sine: mode $$mode $$corner done") & \
	done; done; wait
	for mode in $(MODES); do for corner in $(CORNERS); do \
	  post=$$(ls $(BUILD)/signoff/sine_mode$${mode}_$$corner/spec/sine/*/post.log 2>/dev/null | head -1); \
	  grep -q "^sndr_db" "$$post" 2>/dev/null || { echo "sine: no SNDR in mode $$mode at $$corner"; cat $(BUILD)/sine_mode$${mode}_$$corner.log; exit 1; }; \
	  echo "mode $$mode $$corner: $$(grep -E '^(sndr_db|sfdr_db|hd3_dbc|enob) ' $$post | tr '\n' ' ')"; \
	done; done

# reference energy of both modes at every corner, about 10 minutes on eight cores
energy: deps build
	mkdir -p $(BUILD)
	for corner in $(CORNERS); do \
	  (signoff sim $(CONFIG) energy --corner $$corner --out $(BUILD)/signoff/energy_$$corner \
	    > $(BUILD)/energy_$$corner.log 2>&1; echo "energy: $$corner done") & \
	done; wait
	for corner in $(CORNERS); do \
	  grep -h "^energy: per conversion" $(BUILD)/signoff/energy_$$corner/spec/energy/*/command.log \
	    || { echo "energy: no figures at $$corner"; cat $(BUILD)/energy_$$corner.log; exit 1; }; \
	done

# model DNL yield at ss_cold with the MIM mismatch of the kit's cell model file
# (2.8 %um, against the 0.47 %um of the combined models that sign-off simulates),
# 200 samples, about 12 minutes on eight cores
dnl-cell-mim: deps build
	mkdir -p $(BUILD)
	-signoff sim $(CONFIG) model_dnl --corner ss_cold --samples 200 --at sw_mm_cmim=0.028 \
	  --out $(BUILD)/signoff/dnl_cell_mim > $(BUILD)/dnl_cell_mim.log 2>&1
	@grep "^model_dnl\|^row dnl_yield" $(BUILD)/dnl_cell_mim.log || { cat $(BUILD)/dnl_cell_mim.log; exit 1; }

# comparator delay against overdrive at every corner, about a minute
comparator-curve: deps build
	mkdir -p $(BUILD)
	for corner in $(CORNERS); do \
	  (signoff sim bench/records.toml comparator_overdrive --corner $$corner \
	    --out $(BUILD)/signoff/comparator_overdrive_$$corner > $(BUILD)/comparator_overdrive_$$corner.log 2>&1; \
	    echo "comparator-curve: $$corner done") & \
	done; wait
	for corner in $(CORNERS); do \
	  log=$(BUILD)/signoff/comparator_overdrive_$$corner/spec/comparator_overdrive/$$corner/run.log; \
	  grep -q "^delay_ns_6" $$log || { echo "comparator-curve: no delays at $$corner"; cat $(BUILD)/comparator_overdrive_$$corner.log; exit 1; }; \
	  echo "$$corner: $$(grep -E '^delay_ns_[0-9]' $$log | tr '\n' ' ')"; \
	done

sizing:
	python3 -m sizing

pytest: build
	python3 -m pytest -v tests

# every configuration, each run whole even when an earlier one fails
signoff: build
	status=0; for config in $(CONFIGS); do echo "signoff: $$config"; signoff run $$config || status=1; done; exit $$status

# the test command: unit tests, then the whole sign-off
test: deps
	$(MAKE) pytest
	$(MAKE) signoff

clean:
	rm -rf $(BUILD)

# datasheet tables and plots from the last sign-off run
results:
	python3 doc/make_results.py

# controller testbenches: Verilator around the model, Icarus reset test
MODEL ?= model/sar_adc_model.sv
TB_BUILD := $(BUILD)/tb

.PHONY: tb

tb: $(TB_BUILD)/sar_ctrl_tb $(TB_BUILD)/reset_test.vvp

$(TB_BUILD)/sar_ctrl_tb: tb/sar_ctrl_tb.sv rtl/sar_ctrl.sv $(MODEL)
	rm -rf $(TB_BUILD)/verilator
	mkdir -p $(TB_BUILD)
	verilator --binary --timing --sched-zero-delay --build-jobs 2 --top-module sar_ctrl_tb \
	  -Mdir $(TB_BUILD)/verilator -o sar_ctrl_tb $^ > $(TB_BUILD)/verilator.log 2>&1 \
	  || (cat $(TB_BUILD)/verilator.log; false)
	mv $(TB_BUILD)/verilator/sar_ctrl_tb $@

$(TB_BUILD)/reset_test.vvp: tb/reset_test.sv rtl/sar_ctrl.sv
	mkdir -p $(TB_BUILD)
	iverilog -g2012 -o $@ $^

# controller through the stock OpenROAD flow, outside signoff (about 2 minutes)
.PHONY: flow flow-plot
flow:
	python3 flow/run_flow.py

# picture of the routed controller for the datasheet, after make flow
flow-plot:
	$${PYTHON_EXE:-python3} flow/plot_layout.py
