export DESIGN_NAME = coop_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/coop_ctrl.sv)
export SDC_FILE = $(abspath $(FLOW_DIR)/constraint.sdc)
export SYNTH_HDL_FRONTEND = slang

# The kit's full and half adders ripple the refresh phase past 20 ns at the slow
# corner, so adders are left to the generic mapping.
export ADDER_MAP_FILE :=

# The four-input muxes take 2.7 ns at the slow corner, more than a gate tree, and
# sit on the bypass path out of the falling-edge registers.
export DONT_USE_CELLS += sky130_fd_sc_hd__mux4_1 sky130_fd_sc_hd__mux4_2 sky130_fd_sc_hd__mux4_4

# slow and fast library corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis maps to the slow library, where setup binds. The platform sets the
# typical one unconditionally, so this takes an override.
override export LIB_FILES = $(SLOW_LIB_FILES)

export NUM_CORES = 2

# The stage reports feed no figure, and the benches time the route themselves.
export SKIP_REPORT_METRICS = 1

# floorplan and repair
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# repair after the tree with both clock waveforms
export SKIP_CTS_REPAIR_TIMING = 1
export COOP_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(abspath $(FLOW_DIR)/post_cts.tcl)
