# asrota_ctrl constraints (asap7: times in ps, loads in fF).  Read by the flow (SDC_FILE and
# again after the clock tree, flow/post_cts.tcl) and by the timing session (flow/sta.tcl).
# Reasons: docs/flow.md, "Constraints".
current_design asrota_ctrl

# The 250 MHz reference.  Every register of the RTL takes the falling edge (negedge clk_ref);
# the clock's rising edge at 0 is the detector's decision instant (bbpd samples on ref's rise).
set t_ref 4000
create_clock -name clk_ref -period $t_ref -waveform {0 2000} [get_ports clk_ref]

# The feedback clock fb (div16's output, 250 MHz in lock): its own clock, clocking fb_count's
# Gray counter only.  It is asynchronous to clk_ref: the count crosses as Gray code through
# two synchroniser flops (rtl/fb_count.sv), so the two clocks are grouped apart.
create_clock -name fb -period $t_ref -waveform {0 2000} [get_ports fb]
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks fb]

# After the tree is built (flow/post_cts.tcl, the timing session), the clocks are propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Reference-clocked inputs, against the rising edge of clk_ref (docs/flow.md, "Constraints"):
#   up       the detector's decision, made at ref's rise: the bbpd's slowest clock-to-up is
#            148 ps at ss (its metastable probes 0.1 ps from the flip); 300 ps is twice that
#            with the reference buffer's and the wire's share; held at least 0 ps.  The
#            registers take it at the fall (2000 ps), through the filter and the delta-sigma.
#   reg_*    the register port, from a host's registers on the reference's rising edge: a
#            clock-to-output and a wire, 500 ps (an eighth of the period)
#   rst_n    asserted asynchronously; its release is timed (recovery, removal) like reg_*
set_input_delay -clock clk_ref -max 300 [get_ports up]
set_input_delay -clock clk_ref -max 500 [get_ports {rst_n reg_addr* reg_wdata* reg_we}]
set ref_inputs [get_ports {up rst_n reg_addr* reg_wdata* reg_we}]
set_input_delay -clock clk_ref -min 0 $ref_inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $ref_inputs

# Outputs, launched at the falling edge: the codes (band, fine, dsm) must load the DCO, and
# en_dco, div_rstb, fc, fc_req and the flags their receivers, within a quarter period, i.e.
# before 3000 ps (1000 ps ahead of the next rising edge, when the detector decides again);
# hold: 0 ps after the edge.
set outs [all_outputs]
set_output_delay -clock clk_ref -max 1000 $outs
set_output_delay -clock clk_ref -min 0 $outs
set_load 2.0 $outs
