# hoimux_cal on ihp-sg13g2

HOIMUX_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
HOIMUX_ROOT := $(patsubst %/,%,$(dir $(HOIMUX_FLOW)))

export DESIGN_NAME = hoimux_cal
export DESIGN_NICKNAME = hoimux_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HOIMUX_ROOT)/rtl/hoimux_cal_search.sv $(HOIMUX_ROOT)/rtl/hoimux_cal.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D HOIMUX_KIT_CELLS
export PRE_FLOORPLAN_TCL = $(HOIMUX_FLOW)/keep_cmp_buffer.tcl
export SDC_FILE = $(HOIMUX_FLOW)/hoimux_cal.sdc
export ABC_CLOCK_PERIOD_IN_PS = 1600

# Repair both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# Floorplan
export DIE_AREA = 0 0 180 180
export CORE_AREA = 20 20 160 160
export PLACE_DENSITY = 0.45
export MAKE_TRACKS = $(HOIMUX_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(HOIMUX_FLOW)/fastroute.tcl

# Keep the port paths short
export DONT_BUFFER_PORTS = 1

# Build a shallow clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_8

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
