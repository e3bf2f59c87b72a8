* Smoke test of the d_cosim model of Asrota's logic (bench-only, never signed off).
* Drives clk_ref, rst_n, fb and up from sources through adc_bridge into the Verilator model
* (build/cosim/asrota_cosim.so, made by benches/cosim/build.sh), reads every output through
* dac_bridge, and measures the sequencer's edges, the fine thermometer count, fc and locked.
* Run by benches/cosim/smoke.py (make cosim-smoke), which writes cosim_regs.hex beside it:
*   cycle 0: CTRL = 0x5 (enable, preset start); cycles 1, 2: GAINACQ = 0x4040, SCHED = 0x100
*   (scheduling off); cycle 3: LOCKWIN = 0x0410 (window 16, M 4); cycle 60: RATIO = 0x38
*   (ratio 24), whose handshake toggles fc_req one edge later.
* fb: a 250 MHz clock rising 0.5 ns after each rising reference edge (a locked feedback
* clock: one edge a cycle, so the frequency check never trips).
* Stimulus: up = 1 until 200.5 ns, 0 until 400.5 ns, then toggling every reference cycle
* (changes 0.5 ns after ref's rising edge, as the detector's latch would change).
* Reset: rst_n low over the falling edge at 2 ns and rising at 3 ns; the logic's reset
* synchroniser holds it in reset at the falling edges at 6 and 10 ns, and the wrapper counts its
* write cycles from the logic's first edge, 14 ns (cycle 0).
* Sequencer edges (falling clk_ref edges from the write at 14 ns): div_rstb at 22 ns,
* en_dco at 26 ns, div_rstb low at 34 ns and high at 38 ns (the preset start's aligned restart),
* loop closed at 38 ns, first filter update at 42 ns (fine_40, fine_43).
.param vdd=0.7 tref=4n trise=20p tbr=1p
.param trst=3n tup0=200.5n tup1=400.5n

* ---- stimulus (ideal sources: bench-only) ----
Vclk clk 0 pulse(0 {vdd} 0 {trise} {trise} {tref/2-trise} {tref})
Vrst rst 0 pwl(0 0 {trst} 0 {trst+trise} {vdd})
Vupa upa 0 pwl(0 {vdd} {tup0} {vdd} {tup0+trise} 0)
Vupb upb 0 pulse(0 {vdd} {tup1} {trise} {trise} {tref-trise} {2*tref})
Bup up 0 V = v(upa) + v(upb)
Vfb fb 0 pulse(0 {vdd} 0.5n {trise} {trise} {tref/2-trise} {tref})

* ---- into the logic: adc_bridge thresholds at vdd/2, its 1 ns default delays set to 1 ps
* input order MSB first: din[3] = rst_n, din[2] = fb, din[1] = up, din[0] = clk_ref
Ain [rst fb up clk] [d_rst_n d_fb d_up d_clk_ref] abr
.model abr adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={tbr} fall_delay={tbr})

* ---- the logic: one input vector (4 nodes), one output vector (52 nodes), no inouts;
* d_cosim's output delay defaults to 1 ns: set to 10 ps ----
Actrl [d_rst_n d_fb d_up d_clk_ref]
+ [d_en_dco d_div_rstb d_band6 d_band5 d_band4 d_band3 d_band2 d_band1 d_band0 d_fine31
+ d_fine30 d_fine29 d_fine28 d_fine27 d_fine26 d_fine25 d_fine24 d_fine23 d_fine22 d_fine21
+ d_fine20 d_fine19 d_fine18 d_fine17 d_fine16 d_fine15 d_fine14 d_fine13 d_fine12 d_fine11
+ d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1
+ d_fine0 d_dsm d_fc5 d_fc4 d_fc3 d_fc2 d_fc1 d_fc0 d_fc_req d_locked d_lol
+ d_ovf] null asrota_logic
.model asrota_logic d_cosim simulation="../asrota_cosim.so" delay=10p

* ---- out of the logic: dac_bridge with 20 ps edges ----
Aout [d_en_dco d_div_rstb d_band6 d_band5 d_band4 d_band3 d_band2 d_band1 d_band0 d_fine31
+ d_fine30 d_fine29 d_fine28 d_fine27 d_fine26 d_fine25 d_fine24 d_fine23 d_fine22 d_fine21
+ d_fine20 d_fine19 d_fine18 d_fine17 d_fine16 d_fine15 d_fine14 d_fine13 d_fine12 d_fine11
+ d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1
+ d_fine0 d_dsm d_fc5 d_fc4 d_fc3 d_fc2 d_fc1 d_fc0 d_fc_req d_locked d_lol
+ d_ovf]
+ [a_en_dco a_div_rstb a_band6 a_band5 a_band4 a_band3 a_band2 a_band1 a_band0 a_fine31
+ a_fine30 a_fine29 a_fine28 a_fine27 a_fine26 a_fine25 a_fine24 a_fine23 a_fine22 a_fine21
+ a_fine20 a_fine19 a_fine18 a_fine17 a_fine16 a_fine15 a_fine14 a_fine13 a_fine12 a_fine11
+ a_fine10 a_fine9 a_fine8 a_fine7 a_fine6 a_fine5 a_fine4 a_fine3 a_fine2 a_fine1
+ a_fine0 a_dsm a_fc5 a_fc4 a_fc3 a_fc2 a_fc1 a_fc0 a_fc_req a_locked a_lol
+ a_ovf] dbr
.model dbr dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)

* ---- readouts: loaded fine units (thermometer only), band and fc as numbers ----
Bunits units 0 V = (v(a_fine0) + v(a_fine1) + v(a_fine2) + v(a_fine3) + v(a_fine4)
+ + v(a_fine5) + v(a_fine6) + v(a_fine7) + v(a_fine8) + v(a_fine9) + v(a_fine10)
+ + v(a_fine11) + v(a_fine12) + v(a_fine13) + v(a_fine14) + v(a_fine15) + v(a_fine16)
+ + v(a_fine17) + v(a_fine18) + v(a_fine19) + v(a_fine20) + v(a_fine21) + v(a_fine22)
+ + v(a_fine23) + v(a_fine24) + v(a_fine25) + v(a_fine26) + v(a_fine27) + v(a_fine28)
+ + v(a_fine29) + v(a_fine30) + v(a_fine31)) / {vdd}
Bband bandv 0 V = (64*v(a_band6) + 32*v(a_band5) + 16*v(a_band4) + 8*v(a_band3)
+ + 4*v(a_band2) + 2*v(a_band1) + v(a_band0)) / {vdd}
Bfc fcv 0 V = (32*v(a_fc5) + 16*v(a_fc4) + 8*v(a_fc3) + 4*v(a_fc2) + 2*v(a_fc1) + v(a_fc0)) / {vdd}
Rl1 units 0 1meg
Rl2 bandv 0 1meg
Rl3 fcv 0 1meg

.options method=trap
.tran 10p 620n

.meas tran t_en when v(a_en_dco)={vdd/2} rise=1
.meas tran t_rstb when v(a_div_rstb)={vdd/2} rise=1
.meas tran t_rstb_low when v(a_div_rstb)={vdd/2} fall=1
.meas tran t_rstb2 when v(a_div_rstb)={vdd/2} rise=2
.meas tran fine_0 find v(units) at=5n
.meas tran fine_40 find v(units) at=40n
.meas tran fine_43 find v(units) at=43n
.meas tran fine_199 find v(units) at=199n
.meas tran fine_399 find v(units) at=399n
.meas tran f1_199 find v(a_fine1) at=199n
.meas tran f2_199 find v(a_fine2) at=199n
.meas tran f21_399 find v(a_fine21) at=399n
.meas tran f22_399 find v(a_fine22) at=399n
.meas tran band_100 find v(bandv) at=100n
.meas tran fc_200 find v(fcv) at=200n
.meas tran fc_300 find v(fcv) at=300n
.meas tran t_fc5 when v(a_fc5)={vdd/2} rise=1
.meas tran t_req when v(a_fc_req)={vdd/2} rise=1
.meas tran req_max max v(a_fc_req)
.meas tran locked_399 find v(a_locked) at=399n
.meas tran t_lock when v(a_locked)={vdd/2} rise=1
.meas tran t_fc5_back when v(a_fc5)={vdd/2} fall=1
.meas tran lol_max max v(a_lol)
.meas tran ovf_max max v(a_ovf)

* the run's cost (time points, iterations, CPU) goes to the log
.control
run
rusage all
quit
.endc
.end
