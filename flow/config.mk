# Rapdual conversion control through OpenROAD-flow-scripts on sky130hd (flow/run.sh sets
# RAPDUAL_ROOT, RAPDUAL_RTL (the rtl folder), WORK_HOME and runs ORFS's make with DESIGN_CONFIG pointing here).

export DESIGN_NAME     = rapdual_ctrl
export DESIGN_NICKNAME = rapdual_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(RAPDUAL_RTL)/rapdual_trim.sv $(RAPDUAL_RTL)/rapdual_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(RAPDUAL_ROOT)/flow/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs: the same file under a name of our own
export RAPDUAL_SDC        = $(RAPDUAL_ROOT)/flow/constraint.sdc

# Repair at the kit's slowest and fastest corners for 1.7..1.9 V and -40..105 C
# (flow/run.sh says why these files)
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing repair after the tree, with the constraints read again (flow/post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RAPDUAL_ROOT)/flow/post_cts.tcl

# 63 flip-flops (34 on clk, the trim's 29 behind the kit's clock gate dlclkp) and 1218 cells
# after synthesis, most of them the trim's multiplier (flow run of 2026-12-25, 17:47 UTC;
# 12416 um2 at 39 % utilisation): a small core, its 39 pins around it
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

export NUM_CORES = 2

# Clock tree from the small clock buffers: 34 flip-flops clocked at 1 MHz (and the 29 gated
# ones) need no clkbuf_16, whose internal power dominated the tree's (note "Logic power: the
# clock tree over the budget")
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
