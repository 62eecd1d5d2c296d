FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = crlpf_logic
export DESIGN_NICKNAME = crlpf_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/crlpf_logic.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the Makefile reads the SDC's period as picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 5000

# timed and repaired at both extremes; synthesis still maps against tt
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
export HOLD_SLACK_MARGIN = 0.05

export OR_SEED = 17
