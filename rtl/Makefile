BUILD := $(abspath ../build/rtl)
IVERILOG ?= iverilog

all: $(BUILD)/crlpf_logic.vvp

$(BUILD)/crlpf_logic.vvp: crlpf_logic.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $<

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/crlpf_logic.vvp

.PHONY: all clean
