# The logic's power at the typical library (flow/run_flow.py): TT Liberty, 6_final.odb, its
# parasitics, the SDC with the tree built (clk_ref and fb at 250 MHz), the activity of the
# locked run simulated by flow/activity.py (its VCD, scope tb_activity/dut); then the share of
# annotated pins and report_power.  Environment: PWR_LIBS, PWR_ODB, PWR_SPEF, PWR_SDC,
# PWR_VCD.  Report on stdout (power.rpt); benches/asrota_bench/flow_measure.py reads it.
foreach lib $::env(PWR_LIBS) {
  read_liberty $lib
}
read_db $::env(PWR_ODB)
read_spef $::env(PWR_SPEF)
set ::clock_tree_built 1
read_sdc $::env(PWR_SDC)
puts "asrota_power liberty corner typical"
foreach lib $::env(PWR_LIBS) {
  puts "asrota_power liberty [file tail $lib]"
}
report_units
read_vcd -scope tb_activity/dut $::env(PWR_VCD)
report_activity_annotation
report_power -digits 6
puts "asrota_power end"
