# The logic's clock network, read from the netlist (sourced by flow/pre_cts.tcl,
# flow/post_cts.tcl and flow/sta.tcl): from each clock's port (clk_ref, fb) forward through
# buffers, inverters and the kit's integrated clock gates (ICG*: CLK to GCLK), the cells met
# on the way by kind, and the clock pins at the end (flops' CLK).  A clock net's name is not
# trusted (synthesis renames nets): the walk starts at the port's net, which carries the
# port's name in the flat netlist, and follows cells, not names.
# asrota_clock_walk PORT returns a dict: inverters, buffers, gates (instance names, sorted),
# sinks (the number of flop clock pins reached), other (other loads: a clock into logic).
proc asrota_clock_walk {port} {
  set res [dict create inverters {} buffers {} gates {} sinks 0 other 0]
  set todo [get_nets -quiet $port]
  if {[llength $todo] == 0} {
    dict set res other -1
    return $res
  }
  set seen {}
  while {[llength $todo] > 0} {
    set net [lindex $todo 0]
    set todo [lrange $todo 1 end]
    if {$net eq "NULL"} { continue }
    set name [get_full_name $net]
    if {[lsearch -exact $seen $name] >= 0} { continue }
    lappend seen $name
    foreach pin [get_pins -quiet -of_objects $net] {
      if {[get_property $pin direction] ne "input"} { continue }
      set inst [get_cells -of_objects $pin]
      set ref [get_property $inst ref_name]
      set pname [get_property $pin lib_pin_name]
      set iname [get_full_name $inst]
      if {[regexp {^INV} $ref]} {
        dict lappend res inverters $iname
      } elseif {[regexp {^(BUF|HB|CKBUF)} $ref]} {
        dict lappend res buffers $iname
      } elseif {[regexp {^ICG} $ref] && $pname eq "CLK"} {
        dict lappend res gates $iname
      } elseif {$pname eq "CLK"} {
        dict incr res sinks
        continue
      } else {
        dict incr res other
        continue
      }
      foreach out [get_pins -quiet -of_objects $inst -filter "direction == output"] {
        # an output left open (the tree's dummy loads) has no net: OpenSTA gives NULL
        set onet [get_nets -quiet -of_objects $out]
        if {[llength $onet] > 0 && $onet ne "NULL"} { lappend todo $onet }
      }
    }
  }
  foreach k {inverters buffers gates} {
    dict set res $k [lsort -unique [dict get $res $k]]
  }
  return $res
}

# One line a clock: "asrota_clock PORT inverters N buffers N gates N sinks N other N".
proc asrota_clock_report {tag} {
  foreach port {clk_ref fb} {
    set w [asrota_clock_walk $port]
    puts [format "%s %s inverters %d buffers %d gates %d sinks %d other %d" $tag $port \
            [llength [dict get $w inverters]] [llength [dict get $w buffers]] \
            [llength [dict get $w gates]] [dict get $w sinks] [dict get $w other]]
  }
}
