# ----------------------------------------------------------------------------
# config.mk -- sequencer in the stock OpenROAD flow on sky130hd
# ----------------------------------------------------------------------------
# RHITAP_ROOT is set by flow/run.sh.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = rhitap_sequencer
export DESIGN_NICKNAME    = rhitap_sequencer
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(RHITAP_ROOT)/rtl/rhitap_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(RHITAP_ROOT)/flow/rhitap_sequencer.sdc

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------
# The nearest views to the project's ss_cold (1.62 V, -20 C) and ff_hot
# (1.98 V, 85 C).
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.55

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Small buffers serve the 24 flops. The stock choice of clkbuf_16 cost about
# 15 uW more at tt and 36 MHz (OpenSTA's report_power on the routed block).
export CTS_BUF_LIST       = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
# The stock repair after the tree is skipped and run again from the post-tree
# hook, once the SDC has been read with the propagated clock.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export SEQUENCER_SDC          = $(SDC_FILE)
export POST_CTS_TCL           = $(RHITAP_ROOT)/flow/post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(RHITAP_ROOT)/flow/final_report.tcl

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
export NUM_CORES          = 2
export OR_SEED            = 1
