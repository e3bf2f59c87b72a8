# Flow: the detector's decision missed setup at the slow library with RVT cells

**What did not work.** The first flow settings (flow/asrota_ctrl.sdc with a quarter period,
1000 ps, of input delay on `up` and on the register port; the platform's RVT cells alone)
left the floorplan's timing repair at -1174 ps worst setup slack at the slow library (WC:
SS, 0.63 V, 100 C; wire-load estimate), on 176 endpoints, all of them on the path from `up`
to the fine-code registers u_dsm.fine[*] (design run of 2026-12-21 05:24 UTC, build/flowtry,
stopped after the floorplan).

**Cause.** Every register of the logic takes the falling edge of clk_ref, and the detector
decides at its rising edge, so `up` has half a period (2000 ps) less its input delay to cross
the PI filter's next word (pi_filter's kick and integral step, saturation) and the
delta-sigma's sum and thermometer (dsm) into fine[*]: 2218 ps of cells at the slow library
on the synthesised netlist (OpenSTA on 1_2_yosys.v, no wires).  The register-to-register
paths of the same logic have a whole period and met with 413 ps to spare.

**Fix.** Two flow settings, no RTL change:
1. The input delay of `up` from the detector's own figure: its slowest clock-to-up is
   148 ps at ss (docs/bbpd.md, probes 0.1 ps from the flip), so 300 ps, twice that; the
   register port and the reset's release 500 ps.  That left -530.6 ps on the synthesised
   netlist at ss.  ABC_CLOCK_PERIOD_IN_PS = 1500 gave the same netlist (3020 cells,
   374.108 um2) and was dropped; with RVT cells alone the floorplan's repair still left
   -474 ps (design run of 05:29 UTC, stopped at placement).
2. ASAP7_USE_VT = RVT LVT: the repair may swap LVT cells onto the path.  The floorplan's
   repair then met setup with its 50 ps margin (+52.3 ps), and the repair after the clock
   tree (flow/post_cts.tcl) found no setup or hold violation (design run build/flowlvt,
   2026-12-21 05:29 UTC; the figures of the routed design are in docs/flow.md).
