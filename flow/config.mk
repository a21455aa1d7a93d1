export DESIGN_NAME = lempf_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = rtl/lempf_ctrl.sv
export SDC_FILE      = flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# kit liberty, one view per corner
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# The stock grid puts TopMetal straps at a 75.6 um pitch and stops with PDN-0185 on a
# smaller core, so the die is far larger than the dozen cells need.
export DIE_AREA  = 0 0 120 120
export CORE_AREA = 20 20 100 100

# tracks on the cells' grid
export MAKE_TRACKS   = flow/make_tracks.tcl
export FASTROUTE_TCL = flow/fastroute.tcl

export POST_FINAL_REPORT_TCL = flow/corner_slack.tcl
