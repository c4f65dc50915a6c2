ROM_TRIM_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = rom_trim
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(abspath $(ROM_TRIM_FLOW)/../rtl/rom_trim.sv)
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path has a name of its own
export ROM_TRIM_SDC = $(ROM_TRIM_FLOW)/rom_trim.sdc
export SDC_FILE     = $(ROM_TRIM_SDC)
export ABC_CLOCK_PERIOD_IN_PS = 10000

# repair at both corners
ROM_TRIM_LIBS  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(ROM_TRIM_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
# ff_n40C_1v95 rather than ff_100C_1v95: a flop and three gates take 0.35 ns against 0.38, so it binds hold
export FAST_LIB_FILES = $(ROM_TRIM_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# timing repair after the tree, with the committed constraints read again
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ROM_TRIM_FLOW)/post_cts.tcl
