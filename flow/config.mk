export DESIGN_NAME = shred_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(SHRED_ROOT)/rtl/shred_ctrl.sv
export SDC_FILE = $(SHRED_ROOT)/flow/shred_ctrl.sdc

# the stock sed reads the SDC's period in ns as picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 31250

# the core spans a full strap pitch of met4 and met5, so both supplies get straps
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60

# repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# the port delays count from the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SHRED_ROOT)/flow/post_cts.tcl

# the flow has unset SDC_FILE by then
export SHRED_SDC_FILE = $(SHRED_ROOT)/flow/shred_ctrl.sdc
