# asrota_ctrl constraints (asap7: times in ps, loads in fF).  Read by the flow (SDC_FILE and
# again after the clock tree, flow/post_cts.tcl) and by the timing session (flow/sta.tcl).
# Reasons: docs/flow.md, "Constraints".
current_design asrota_ctrl

# The 250 MHz reference.  Every register of the RTL takes the falling edge of clk_ref; the
# clock's rising edge at 0 is the detector's decision instant (bbpd samples on ref's rise).
# In the netlist the falling edge is one root inverter's rising edge: the kit's flop with an
# asynchronous reset (DFFASRHQNx1) takes the rising edge, synthesis puts one inverter after
# the port, and flow/pre_cts.tcl keeps it whole through the clock tree step.  The inverter
# drives the ungated flops and three of the kit's integrated clock gates (ICGx1: regs'
# configuration registers and fc handshake, the band search; rtl/regs.sv clk_gate), each
# driving the flops of its block.  The timing propagates clk_ref through the inverter (its
# rising edge at the flops is the port's falling edge plus the tree) and through each gate's
# CLK -> GCLK arc; each gate's enable is checked against its CLK's rising edge by the cell's
# own setup and hold arcs (ENA, from the Liberty's clock_gating_integrated_cell), as setup
# and hold checks like a flop's D: no clock-gating check of this file's own is needed, and no
# generated clock (the gates and the inverter are in the clock's path, not new sources).
# Where the clock is: refbuf's output node `ref` drives the detector's ref pin and this
# block's clk_ref port as one node (benches/loop.py: one net, its 2x wire load and the
# logic's 0.5 fF pin lumped on it, no resistance between the two pins).  So the port is the
# detector's clock instant: the clock's source latency is 0, and the difference between
# refbuf's output to the detector and to this port (ref_skew_det below) is 0 ps.  The clock
# tree from the port to the flops (137 ps at the slow library in the CI run on b4c6185) is
# inside this block, and is counted: the detector launches `up` from the port's edge, the
# flops capture it at the port's edge plus the tree (propagated clocks, below).
set t_ref 4000
create_clock -name clk_ref -period $t_ref -waveform {0 2000} [get_ports clk_ref]
set_clock_latency -source 0 [get_clocks clk_ref]

# The feedback clock fb (div16's output, 250 MHz in lock, 225 to 275 MHz over the DCO's 3.6
# to 4.4 GHz): its own clock, clocking fb_count's Gray counter only, asynchronous to clk_ref.
create_clock -name fb -period $t_ref -waveform {0 2000} [get_ports fb]

# After the tree is built (flow/post_cts.tcl, the timing session), the clocks are propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# fb to clk_ref: the Gray count g_fb[2:0] into the two synchroniser flops (rtl/fb_count.sv).
# Not a synchronous path (no phase relation), but not free either: a Gray code changes one
# bit an fb edge, which holds at the synchroniser only while the bits' skew there stays well
# under one fb period (3.6 ns at 275 MHz).  Each bit's path, from its fb flop's clock pin to
# the synchroniser's D (clock latencies left out: OpenSTA has no -datapath_only, its
# -ignore_clock_latency is the same bound), is held under gray_max, a quarter of the 4 ns
# period: so the skew is under 1000 ps plus the spread of fb's clock tree at the three flops
# (a few ps).  The hold side: a minimum of 0 ps in place of the edge relation that the two
# waveforms would imply (none holds between unrelated clocks).
set gray_max 1000
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_ref] $gray_max
set_min_delay -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_ref] 0
# clk_ref to fb: only the reset reaches fb's domain (the Gray counter's clear).  Its release
# is not timed against fb: while the reset is asserted and until the sequencer releases
# div16, div_rstb is low and holds div16, so fb does not toggle when the clear is released.
set_false_path -from [get_clocks clk_ref] -to [get_clocks fb]

# up: the detector's decision, launched by ref's rise at the detector.  Its arrival after the
# port's rising edge is the detector's clock-to-up plus the wire and the reference's skew:
#   bbpd_c2u     148 ps: the slowest clock-to-up the detector's characterisation measured
#                (docs/bbpd.md, "This version": ref at vdd/2 at the detector's pins to up
#                at vdd/2, probes 0.1 ps from the flip, ss_0p665_100c, the specification's
#                lowest supply, 0.7 V - 5 %; schematic, with up loaded by the logic's pin
#                and its wire)
#   bbpd_meta     32 ps: decisions closer to the flip resolve later; at the closest
#                bisection points (within 9 fs, ss) the StrongARM's outputs split 32 ps
#                later than at the 0.1 ps probes (129 against 97 ps), so up comes as much
#                later.  Closer still, later still (metastability): not bounded here.
#   up_wire        0 ps: the wire's capacitance is in bbpd_c2u's load (one lumped node in
#                the schematic); the wire from the port into this block is routed and
#                extracted, and the timing counts it
#   ref_skew_det   0 ps: refbuf's output to the detector's ref minus to the clk_ref port
#                (one node, above)
# The registers take up at the falling edge, through the PI filter and the delta-sigma.
# Held: at least 0 ps after the edge, under the fastest clock-to-up (40.7 ps at ff,
# docs/bbpd.md), and half a period from the capturing edges in any case.
set bbpd_c2u 148
set bbpd_meta 32
set up_wire 0
set ref_skew_det 0
set up_max [expr {$bbpd_c2u + $bbpd_meta + $up_wire + $ref_skew_det}]
set_input_delay -clock clk_ref -max $up_max [get_ports up]
set_input_delay -clock clk_ref -min 0 [get_ports up]

# The register port, from a host's registers on the reference's rising edge: a
# clock-to-output and a wire, 500 ps (an eighth of the period); held 0 ps.
set reg_inputs [get_ports {reg_addr* reg_wdata* reg_we}]
set_input_delay -clock clk_ref -max 500 $reg_inputs
set_input_delay -clock clk_ref -min 0 $reg_inputs

# rst_n.  With the reset synchroniser (two flops on the falling edge, cleared by rst_n, D =
# 1; every other flop cleared by the second, rst_sync_n), rst_n reaches the two
# synchroniser flops' clear pins alone: its assertion clears them at any time, asynchronous
# to clk_ref, and its release is re-timed by them (the first may go metastable, the second
# takes it a cycle later), so nothing from rst_n is timed; the release into the other flops
# is a clk_ref path from rst_sync_n, launched at a falling edge and timed as recovery and
# removal at the next.  Without the synchroniser (rst_n on every flop's clear), its release
# is timed from the port like the register port (500 ps, recovery and removal).
# Which one holds is read from the netlist, not from names (synthesis renames flops): the
# clear and set pins that rst_n reaches through buffers and inverters; exactly two flops,
# and no other load, is the synchroniser.  Anything else keeps the release timed, so a
# netlist this test misreads is over-constrained, never left untimed.
proc asrota_rst_loads {port} {
  set loads {}
  set other 0
  # a top-level port's net carries the port's name (the netlist is flat)
  set todo [get_nets -quiet $port]
  if {[llength $todo] == 0} { return [list {} 1] }
  set seen {}
  while {[llength $todo] > 0} {
    set net [lindex $todo 0]
    set todo [lrange $todo 1 end]
    set name [get_full_name $net]
    if {[lsearch -exact $seen $name] >= 0} { continue }
    lappend seen $name
    foreach pin [get_pins -quiet -of_objects $net] {
      if {[get_property $pin direction] ne "input"} { continue }
      set inst [get_cells -of_objects $pin]
      set ref [get_property $inst ref_name]
      set pname [get_property $pin lib_pin_name]
      if {[regexp {^(BUF|INV|HB)} $ref]} {
        foreach out [get_pins -quiet -of_objects $inst -filter "direction == output"] {
          lappend todo [get_nets -of_objects $out]
        }
      } elseif {[regexp {^(RESETN|SETN|RN|SN|CLRN|PRN)$} $pname]} {
        lappend loads [get_full_name $inst]
      } else {
        incr other
      }
    }
  }
  return [list [lsort -unique $loads] $other]
}
lassign [asrota_rst_loads rst_n] rst_flops rst_other
set rst_synchronised [expr {[llength $rst_flops] == 2 && $rst_other == 0}]
set_input_delay -clock clk_ref -max 500 [get_ports rst_n]
set_input_delay -clock clk_ref -min 0 [get_ports rst_n]
if {$rst_synchronised} {
  puts "asrota_sdc rst_n synchroniser [join $rst_flops { }]"
  set_false_path -from [get_ports rst_n]
} else {
  puts "asrota_sdc rst_n timed [llength $rst_flops] flops $rst_other other loads"
}
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports {up rst_n reg_addr* reg_wdata* reg_we}]

# Outputs, launched at the falling edge: the codes (band, fine, dsm) must load the DCO, and
# en_dco, div_rstb, fc, fc_req and the flags their receivers, within a quarter period, i.e.
# before 3000 ps (1000 ps ahead of the next rising edge, when the detector decides again);
# hold: 0 ps after the edge.
set outs [all_outputs]
set_output_delay -clock clk_ref -max 1000 $outs
set_output_delay -clock clk_ref -min 0 $outs
set_load 2.0 $outs
