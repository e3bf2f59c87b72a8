# The logic's power at the typical library (flow/run_flow.py): TT Liberty, the design, its
# parasitics, the SDC with the tree built (clk_ref and fb at 250 MHz), the activity of the
# locked run simulated by flow/activity.py (its VCD, scope tb_activity/dut); then the share of
# annotated pins and report_power.  Environment: PWR_LIBS, PWR_ODB, PWR_SDC, PWR_VCD, and
# either PWR_SPEF (the routed design, 6_final.odb, with its extracted parasitics) or
# PWR_SETRC (the globally routed design, 5_1_grt.odb: the platform's layer RC, setRC.tcl, and
# parasitics estimated from the global routes the database holds; a design without them is an
# error).  The parasitics line names which.  Report on stdout (power.rpt);
# benches/asrota_bench/flow_measure.py reads it.
foreach lib $::env(PWR_LIBS) {
  read_liberty $lib
}
read_db $::env(PWR_ODB)
if {[info exists ::env(PWR_SPEF)] && $::env(PWR_SPEF) ne ""} {
  read_spef $::env(PWR_SPEF)
  set parasitics extracted
} else {
  source $::env(PWR_SETRC)
  if {![grt::have_routes]} {
    puts "Error: asrota_power: $::env(PWR_ODB) holds no global routes"
    exit 1
  }
  set parasitics global_routing
}
set ::clock_tree_built 1
read_sdc $::env(PWR_SDC)
if {$parasitics eq "global_routing"} {
  # after the SDC, so that the propagated clocks' nets are estimated too
  estimate_parasitics -global_routing
}
puts "asrota_power liberty corner typical"
foreach lib $::env(PWR_LIBS) {
  puts "asrota_power liberty [file tail $lib]"
}
puts "asrota_power parasitics $parasitics"
report_units
read_vcd -scope tb_activity/dut $::env(PWR_VCD)
report_activity_annotation
report_power -digits 6
puts "asrota_power end"
