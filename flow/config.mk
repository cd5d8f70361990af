# ORFS configuration of the trim controller (rtl/trim_ctrl.sv) on sky130hd,
# the kit's stock flow ($FLOW_HOME). Run by flow/run.sh, which sets
# HEITRIM_ROOT to the project's root.

export DESIGN_NAME     = trim_ctrl
export DESIGN_NICKNAME = trim_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(HEITRIM_ROOT)/rtl/trim_ctrl.sv
export SDC_FILE      = $(HEITRIM_ROOT)/flow/constraint.sdc

# About 500 cells: a small square core, loosely placed so that routing is easy
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# Both corners repaired by the flow (the stock flow repairs one otherwise):
# slow = ss, -40 C, 1.60 V (the specification's ss_cold, nearest view to
# 1.62 V); fast = ff, -40 C, 1.95 V (the fastest view inside -40..85 C and
# up to 1.98 V: the hold corner)
LIBDIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold repaired to 0.25 ns beyond zero, so the routed result keeps a margin
export HOLD_SLACK_MARGIN = 0.25
