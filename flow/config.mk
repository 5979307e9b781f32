export DESIGN_NAME = counter
export PLATFORM    = sky130hd

FLOW_CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR ?= $(abspath $(FLOW_CONFIG_DIR)..)

# The project's own netlist goes in unchanged, so the inhibit gate keeps its
# mapping from synth/counter.ys instead of being merged by a second synthesis.
export SYNTH_NETLIST_FILES ?= $(PROJECT_DIR)/build/counter/counter_synth.v
export SDC_FILE = $(FLOW_CONFIG_DIR)counter.sdc

# CORNERS
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# A utilisation-based die is too small for the met4 straps (PDN-0185).
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.35

# CLOCK TREE
# Four flip-flops need no clock buffer, and every buffer on hit_n switches at
# the hit rate, so the hit shaper drives their clock pins itself.
export PRE_CTS_TCL = $(FLOW_CONFIG_DIR)no_clock_tree.tcl

# PORTS
# inhibit and rst_n are false paths and the count is read only under inhibit,
# so buffers on the ports would only switch with the count.
export DONT_BUFFER_PORTS = 1
