# ORFS configuration of kr_ctrl on sky130hd

kilnread_flow := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
kilnread_root := $(abspath $(kilnread_flow)/..)
kilnread_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = kr_ctrl
export PLATFORM = sky130hd

# Sources
# The flow bench runs the single channel, and make flow-column sets KILNREAD_CHANNELS to 4.
KILNREAD_CHANNELS ?= 1
export VERILOG_FILES = $(kilnread_root)/rtl/kr_ctrl.sv
export VERILOG_TOP_PARAMS = CHANNELS $(KILNREAD_CHANNELS)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(kilnread_flow)/constraint.sdc

# The SDC is in ns, while ABC takes its target in ps.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Corners
# Slow is ss at 1.60 V and 100 C, the nearest file beyond 1.62 V and 85 C. At 1.60 V the ss file at
# -40 C is slower on some arcs because of temperature inversion. With that file as the slow corner
# the flow bench gave 1.26 ns of setup slack against 1.38 ns (final routing, extracted).
# Fast is ff at 1.95 V and -40 C, the fastest ff file. No ff file goes above 1.95 V, so the top of
# the supply range (1.98 V) is 30 mV short.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kilnread_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(kilnread_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The single channel fills about half of its core. A column of four has about twice its cells (621
# against 321 in make flow-column), so it gets a larger die at about the same density.
ifeq ($(KILNREAD_CHANNELS),1)
export DIE_AREA = 0 0 90 90
export CORE_AREA = 5 5 85 85
else
export DIE_AREA = 0 0 120 120
export CORE_AREA = 5 5 115 115
endif

# Timing repair
# Hold is repaired after the tree, against budgets that count from its mean arrival. SDC_FILE is
# cleared before that stage, so the SDC path is passed under a name of our own.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(kilnread_flow)/post_cts.tcl
export KILNREAD_SDC = $(kilnread_flow)/constraint.sdc

# Run
export OR_SEED = 1
export NUM_CORES = 2
