# After clock tree synthesis (ORFS POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): the clock
# network as built (flow/clock_net.tcl: inverters, buffers, gates and sinks of each clock),
# the root inverter's dont-touch mark of flow/pre_cts.tcl cleared; then the SDC again with the
# tree built, so that its clocks are propagated and the port delays count from the tree, then
# repair setup and hold at both corners and legalise.
source [file join [file dirname [info script]] clock_net.tcl]
asrota_clock_report asrota_post_cts
foreach inv [dict get [asrota_clock_walk clk_ref] inverters] {
  unset_dont_touch [get_cells $inv]
}
set ::clock_tree_built 1
source $::env(ASROTA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
