# The timing session of the routed design at one library corner (flow/run_flow.py runs it
# once a corner, one corner loaded at a time): the corner's Liberty, 6_final.odb, its
# extracted parasitics (6_final.spef, OpenRCX), the SDC with the tree built (clocks
# propagated), a 5 % derate early and late on cells and nets, with a path reported before
# and after the derate (the probe, below); then the worst setup and hold slack.  Environment: STA_CORNER (slow or fast), STA_LIBS (the corner's Liberty files),
# STA_ODB, STA_SPEF, STA_SDC.  Writes its report to stdout, which flow/run_flow.py keeps
# as sta_CORNER.rpt; benches/asrota_bench/flow_measure.py reads it.  Last, the clock
# network's cells (asrota_clock lines, flow/clock_net.tcl).
foreach lib $::env(STA_LIBS) {
  read_liberty $lib
}
read_db $::env(STA_ODB)
read_spef $::env(STA_SPEF)
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)

# The derate probe: clk_ref's worst setup path from a register to a register (launch clock,
# data and capture clock all through cells and wires) reported once before the derate and once
# after it, from the same start pin to the same end pin, every pin with its delay
# (-fields input_pin: a line between two instances is a wire, one within an instance a cell
# arc); benches/asrota_bench/flow_measure.py reads the derate as each arc's delay after over
# before, late (launch clock and data) and early (capture clock), cells and nets.
set probe [find_timing_paths -path_delay max -from [all_registers -clock_pins] \
             -to [all_registers -data_pins] -path_group clk_ref -group_path_count 1 \
             -sort_by_slack]
if {[llength $probe] < 1} {
  puts "asrota_sta probe failed: no register-to-register setup path"
  exit 1
}
set probe_from [get_property [lindex $probe 0] startpoint]
set probe_to [get_property [lindex $probe 0] endpoint]
proc asrota_probe {what} {
  global probe_from probe_to
  puts "asrota_sta probe $what begin"
  report_checks -path_delay max -from $probe_from -to $probe_to \
    -format full_clock_expanded -fields {input_pin} -digits 6
  puts "asrota_sta probe $what end"
}
asrota_probe underated

set early 0.95
set late 1.05
set_timing_derate -early -cell_delay $early
set_timing_derate -early -net_delay $early
set_timing_derate -late -cell_delay $late
set_timing_derate -late -net_delay $late

puts "asrota_sta corner $::env(STA_CORNER)"
foreach lib $::env(STA_LIBS) {
  puts "asrota_sta liberty [file tail $lib]"
}
puts "asrota_sta derate early cell $early"
puts "asrota_sta derate early net $early"
puts "asrota_sta derate late cell $late"
puts "asrota_sta derate late net $late"
asrota_probe derated
report_units
puts "asrota_sta check_setup begin"
check_setup -verbose
puts "asrota_sta check_setup end"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2
# the placed cell area: every instance but fill, decap, tap and end cells
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set n_cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  set type [$master getType]
  if {[string match "CORE_SPACER" $type] || [string match "CORE_WELLTAP" $type]
      || [string match "ENDCAP*" $type]
      || [regexp {^(FILLER|DECAP|TAPCELL)} [$master getName]]} {
    continue
  }
  incr n_cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts [format "asrota_area cells %d area_um2 %.3f" $n_cells $area]
# the clock network of the routed design (flow/clock_net.tcl): one line a clock, the
# inverters, buffers and clock gates on it and the flop clock pins it reaches
source [file join [file dirname [info script]] clock_net.tcl]
asrota_clock_report asrota_clock
puts "asrota_sta end"
