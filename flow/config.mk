# weipa_ctrl through the stock OpenROAD flow on sky130hd (used by flow/run.sh, which sets WEIPA_ROOT to
# the project's root and runs the flow in a work folder outside the project).
export DESIGN_NAME     = weipa_ctrl
export DESIGN_NICKNAME = weipa_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(WEIPA_ROOT)/rtl/weipa_ctrl.sv
export SDC_FILE        = $(WEIPA_ROOT)/flow/weipa_ctrl.sdc
# the RTL is SystemVerilog (assignment patterns into unpacked arrays): Yosys's slang front end reads it
export SYNTH_HDL_FRONTEND = slang
# without -noabc, adders on sky130hd become slow ripple chains
export SYNTH_ARGS      = -noabc

# Two corners for repair and timing, bracketing the converter's 1.62-1.98 V and -20..85 C:
# slow = ss, 1.60 V, 100 C (below the lowest supply, above the hottest die); fast = ff, 1.95 V, -40 C.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# A small block (about 200 cells): a fixed square die leaves room for the platform's power straps.
export DIE_AREA        = 0 0 120 120
export CORE_AREA       = 10 10 110 110
export PLACE_DENSITY   = 0.45
# hold repaired with some margin at the fast corner; the derate is in the SDC
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED         = 1
