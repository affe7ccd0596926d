# flow/ctrl_config.mk: ORFS design configuration for ctrl (rtl/ruspeak_ctrl.sv) on ihp-sg13g2.
# Run by flow/ctrl_flow.sh as DESIGN_CONFIG; paths count from this file's folder.
CTRL_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = ruspeak_ctrl
export DESIGN_NICKNAME = ruspeak_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(CTRL_FLOW_DIR)/../rtl/ruspeak_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CTRL_FLOW_DIR)/ctrl.sdc

# Repair and report at both corners of the specification, not at one. The kit's own Liberty
# (revision 0.1.4), not the platform's older copy (0.1.3, other timing tables), so that the flow
# repairs against the views that the corners are judged on.
CTRL_LIB := $(if $(PDK_ROOT),$(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(CTRL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(CTRL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# About 7 cells (~50 um^2). The core is set by the stock grid, not the cells: the platform's pdn.tcl
# puts one TopMetal1/2 stripe pair at a 13.6 um offset and needs 40 um beyond it (PDN-0185 at a
# 35 um core), so 60 um square, inside the platform's 17.5 um ring margin.
export DIE_AREA  = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
# Global placement needs a target above the tiny utilisation; 0.35 keeps the cells near each other.
export PLACE_DENSITY = 0.35

# Keep hold repair a little above zero; setup is far from binding at 10 ns.
export HOLD_SLACK_MARGIN = 0.05

# As the stock gcd: density fill on the metals (clears the TopMetal density rules of the DRC deck).
export USE_FILL = 1

export NUM_CORES = 1
