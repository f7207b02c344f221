GRORX_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
GRORX_ROOT := $(patsubst %/,%,$(dir $(GRORX_FLOW)))
PDK_ROOT ?= /opt/pdk
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rx_digital
export PLATFORM = sky130hd

# synthesis
export VERILOG_FILES = $(sort $(wildcard $(GRORX_ROOT)/rtl/*.sv))
export SDC_FILE = $(GRORX_FLOW)/rx_digital.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# The platform maps adders to ripple chains of full-adder cells, which was 3 ns slower at ss than abc's own
# mapping on the accumulator and threshold paths.
export ADDER_MAP_FILE :=

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# repair
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.10
export TNS_END_PERCENT = 100

export NUM_CORES = 2
