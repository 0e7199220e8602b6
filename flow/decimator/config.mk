export DESIGN_NAME = sinc3_decimator
export PLATFORM = sky130hd

DECIMATOR_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export VERILOG_FILES = $(abspath $(DECIMATOR_DIR)/../../rtl/sinc3_decimator.sv)
export SYNTH_HDL_FRONTEND = slang

# the cts stage clears SDC_FILE, so the post-tree hook reads the constraints under a name of its own
export DECIMATOR_SDC = $(DECIMATOR_DIR)/constraint.sdc
export SDC_FILE = $(DECIMATOR_SDC)

# corner libraries
PDK_ROOT ?= /opt/pdk
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# synthesis
export ABC_AREA = 1

# abc takes the period in picoseconds, and the flow would otherwise hand it the nanoseconds of the SDC.
export ABC_CLOCK_PERIOD_IN_PS = 195312

# floorplan
export CORE_UTILIZATION = 65
export PLACE_DENSITY = 0.8

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DECIMATOR_DIR)/post_cts.tcl

# tie-cell padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(DECIMATOR_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(DECIMATOR_DIR)/padding.tcl
export PRE_CTS_TCL = $(DECIMATOR_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DECIMATOR_DIR)/padding.tcl

# the flow shares the CI machine with the simulations, so it keeps to two threads
export OR_SEED = 1
export NUM_CORES = 2
