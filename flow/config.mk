# Asrota's logic (asrota_ctrl, rtl/) through OpenROAD-flow-scripts' stock flow on asap7.
# Run by flow/run_flow.py, which sets ASROTA_ROOT (the repository) and WORK_HOME (a run folder
# outside the repository or under build/); $FLOW_HOME's own files are not touched.
# Each setting's reason is in docs/flow.md ("Settings").
export PLATFORM        = asap7
export DESIGN_NAME     = asrota_ctrl
export DESIGN_NICKNAME = asrota_ctrl
export VERILOG_FILES   = $(addprefix $(ASROTA_ROOT)/rtl/,pi_filter.sv dsm.sv fb_count.sv \
                           lock_detect.sv band_search.sv sequencer.sv regs.sv asrota_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE        = $(ASROTA_ROOT)/flow/asrota_ctrl.sdc
# the SDC again after the clock tree (SDC_FILE is unset by then): flow/post_cts.tcl
export ASROTA_SDC      = $(ASROTA_ROOT)/flow/asrota_ctrl.sdc

# synthesis at the slow library (the platform's default is the fast one); repair at both
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 1
export PLACE_DENSITY    = 0.60

# the libraries: RVT (the platform's default) and LVT, which the repair may swap in on the
# detector's path to the fine-code registers (docs/flow.md, attempts 1 to 3)
export ASAP7_USE_VT    = RVT LVT

# timing repair: hold with a margin above the timing session's 5 % derate (ps, the
# libraries' unit); the clock tree's own repair replaced by flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 25
export SETUP_SLACK_MARGIN = 50
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL    = $(ASROTA_ROOT)/flow/post_cts.tcl
# the one root clock inverter kept whole through the stock repair_clock_inverters (which
# would clone it at every flop): flow/pre_cts.tcl
export PRE_CTS_TCL     = $(ASROTA_ROOT)/flow/pre_cts.tcl
# the clock tree of BUFx4 only and without dummy loads (the stock step took BUFx16f leaf
# buffers, BUFx8/BUFx10 above them and 27 dummy-load inverters: most of the logic's
# clock power at 250 MHz; docs/flow.md, "Clock power"); the stock arguments otherwise
export CTS_ARGS        = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                         -buf_list BUFx4_ASAP7_75t_R

# one seed for every placer and router step
export OR_SEED         = 7

