# The globally routed design's netlist for the activity run (flow/run_flow.py --through grt):
# 5_1_grt.odb written as Verilog without its physical-only cells (the masters with no signal
# pin: the taps), as the stock flow's final netlist leaves them out.
# Environment: NET_ODB, NET_V.
read_db $::env(NET_ODB)
set physical_only {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    set signal 0
    foreach mterm [$master getMTerms] {
      if {[$mterm getSigType] ni {POWER GROUND}} {
        set signal 1
        break
      }
    }
    if {!$signal} {
      lappend physical_only [$master getName]
    }
  }
}
write_verilog $::env(NET_V) -remove_cells $physical_only
puts "asrota_netlist physical-only masters left out: [llength $physical_only]"
puts "asrota_netlist written $::env(NET_V)"
