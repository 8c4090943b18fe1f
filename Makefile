# backstay-sar build

BUILD := build
COSIM_SOURCES := rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv

.PHONY: all cosim test clean

all: cosim

cosim: $(BUILD)/sar_ctrl_cosim.so

# vlnggen takes the library's name from a .v source only, so a build from .sv
# files comes out as a bare .so and is renamed.
$(BUILD)/sar_ctrl_cosim.so: $(COSIM_SOURCES)
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice -b vlnggen -- --top-module sar_ctrl_cosim $(addprefix $(CURDIR)/,$(COSIM_SOURCES)) > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f $(BUILD)/cosim/.so || (cat $(BUILD)/cosim/vlnggen.log; false)
	mv $(BUILD)/cosim/.so $@

test: cosim
	python3 -m pytest -v tests

clean:
	rm -rf $(BUILD)/cosim $(BUILD)/sar_ctrl_cosim.so
