BUILD := $(abspath ../build/rtl)
IVERILOG ?= iverilog
YOSYS ?= yosys
PYTHON ?= python3
KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

all: $(BUILD)/crlpf_logic.vvp $(BUILD)/crlpf_logic_cells.spice

$(BUILD)/crlpf_logic.vvp: crlpf_logic.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# synthesis maps against the typical library, as the flow does
$(BUILD)/crlpf_logic.json: crlpf_logic.sv synth.tcl | $(BUILD)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) SOURCE=$(abspath crlpf_logic.sv) OUTPUT=$@ \
	    $(YOSYS) -q -l $(BUILD)/synth.log -c synth.tcl

$(BUILD)/crlpf_logic_cells.spice: $(BUILD)/crlpf_logic.json cells_netlist.py
	$(PYTHON) cells_netlist.py $< $(KIT)/spice/sky130_fd_sc_hd.spice $@

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/crlpf_logic.vvp $(BUILD)/crlpf_logic.json $(BUILD)/crlpf_logic_cells.spice

.PHONY: all clean
