# Before clock tree synthesis (ORFS PRE_CTS_TCL, sourced by the stock cts.tcl after the design
# is loaded and before its repair_clock_inverters): the stock step clones every inverter of a
# clock network next to each register it drives, so the one root inverter that synthesis
# makes of clk_ref (every flop of the RTL takes clk_ref's falling edge; the kit's flop with an
# asynchronous reset, DFFASRHQNx1, takes the rising edge) would come back as one INVx1 at
# each of the ~150 ungated flops and the three clock gates.  The resizer leaves a dont-touch
# instance alone, so the root inverter is marked dont-touch here: the tree is then built
# from its output (and from each clock gate's GCLK).  flow/post_cts.tcl clears the mark.
source [file join [file dirname [info script]] clock_net.tcl]
set asrota_clk_inverters [dict get [asrota_clock_walk clk_ref] inverters]
if {[llength $asrota_clk_inverters] != 1} {
  puts "Error: asrota_pre_cts: [llength $asrota_clk_inverters] inverters on clk_ref's network\
        before the tree (expected the one root inverter): $asrota_clk_inverters"
  exit 1
}
foreach inv $asrota_clk_inverters {
  set_dont_touch [get_cells $inv]
}
puts "asrota_pre_cts root clock inverter kept whole: $asrota_clk_inverters"
asrota_clock_report asrota_pre_cts
