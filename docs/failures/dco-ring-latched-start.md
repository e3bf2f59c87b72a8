# DCO: the ring latches in its common-mode state and never starts from it

What was seen: seen single-ended, the ring (circuits/dco_ring.sp) is one loop of eight
inverters, p0 -> p5 -> p2 -> p7 -> p4 -> p1 -> p6 -> p3 -> p0.  An even loop has, besides the
differential oscillation, a static solution: p(k) = p(k + 4) for every k (both rails of every
stage equal), p0 = p2 = p4 = p6 = x and p1 = p3 = p5 = p7 = not x.  Started from that state with
en high, the DCO core with its loads (benches/dco_deck.py: phase multiplexer on the bus with
q0 selected, div16 on q0, clk_4g outbuf into 5 fF; band and fine from code sources) stayed
there for the whole 5 ns at every corner, every code and every draw tried; the keepers never
broke it.  The levels are static (each stage's p(k) - p(k + 4) moves by less than 0.1 uV over
the last ns):

| corner | vdd | p at x (low) | p at not x (high) |
|---|---|---|---|
| tt_0p70_25c | 0.70 V | 0.060 V | 0.615 V |
| ss_0p665_100c | 0.665 V | 0.055 V | 0.579 V |
| ff_0p735_0c | 0.735 V | 0.069 V | 0.645 V |

Latched (no edge on the bus, no fb edge) at each corner in all of: band 64 fine 16 with x = 0
and x = 1; x = 0 at band 0 and band 127 (fine 16); x = 0 with the fixed-seed mismatch draws
1 to 5 (every transistor of the deck its threshold offset, sigma sigvt; levels within 15 mV
of the nominal ones).  From the parked state (en rising) and from supply ramps with en already
high the ring always started (below).

Cause: in the common-mode state every main inverter (nfin 6, through its enable devices)
holds its node near a rail, and the keeper on that node (nfin 1), driven by the stage's other
node at the same level, fights it and loses: it only pulls the node 55 to 90 mV off the rail.
Near the rails the main devices are in triode and the stage's differential gain is below
what the keepers' positive feedback needs, so a differential disturbance decays instead of
growing (the gain was not measured on its own; the keeper what-ifs below agree: from three
fins the state no longer holds), as the dissertation (Clock Generator Circuits for Low-Power
Heterogeneous Multiprocessor Systems-on-Chip, Section 3.2.1) describes for a ring with an even
number of pseudo-differential stages and keepers too weak.  Its design avoids the state by a defined
differential power-down state; this ring's park (en low) does the same.

What does start the ring (the same deck, nominal unless a seed is named):

| start | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c |
|---|---|---|---|
| parked, en rises: first regular q1 edge / first fb edge after en, band 0 | 128 / 1220 ps | 175 / 1745 ps | 99 / 913 ps |
| same, band 64 | 239 / 2396 ps | 356 / 3664 ps | 170 / 1651 ps |
| same, band 127 | 354 / 3632 ps | 544 / 5694 ps | 242 / 2421 ps |
| from the latched state, en low 1.0 to 2.0 ns, then high (band 64) | 239 / 2395 ps | 356 / 3662 ps | 169 / 1650 ps |
| supply ramp 0 to vdd in 2 ns, en tied to the supply (band 64): first q1 edge after the ramp | 72 ps | 317 ps | 16 ps |
| supply ramp in 20 ns (band 64, nominal and seeds 1, 2): leaves the all-equal state at | 10.12 to 10.15 ns (vdd 0.35 V) | 10.24 to 10.26 ns (vdd 0.34 V) | 10.04 to 10.07 ns (vdd 0.37 V) |
| supply ramp in 100 ns (band 64, nominal): leaves the all-equal state at | 50.4 ns (vdd 0.35 V) | 50.9 ns (vdd 0.34 V) | 50.1 ns (vdd 0.37 V) |
| running ring (band 64), supply dips to 0 V for 0.5 ns or to 0.3 V for 1 ns (100 ps edges): first regular q1 edge after the supply is back | 43 / 62 ps | 196 / 301 ps | 16 / 170 ps |

(Frequency at band 0, 64, 127: tt 7.40, 3.45, 2.21 GHz; ss 5.18, 2.25, 1.40; ff 9.87, 5.04,
3.34.)  A restart through en low takes the ring out of the latched state: the park devices of
stage 0 force p0 low and p4 high whatever the keepers hold, stages 1 to 3 follow, and the
start is then the normal one to within 2 ps.  In a supply ramp every node rises together, the
ring passes through the all-equal point near mid-rail, where the differential gain is
highest, and the differential mode grows first: at a supply of 0.34 to 0.37 V in the 20 and
100 ns ramps alike (about 0.45 V at tt in the 2 ns ramp); a real supply ramps over
microseconds, which was not simulated.  The supply dips did not erase the ring's differential state (tens of mV
of it were left at the bottom of the 0 V dip), so the ring went on from it.  No disturbance
tried reached the latched state; which ones can (a glitch on one stage's nodes, say) is open.

What the design needs: a start check in the sequencer (rtl/sequencer.sv), because nothing in
the circuit takes the ring out of the latched state while en is high, and today nothing
notices it: fb stays at its reset level (low, seen in every latched run), so the detector
reads "late" at every reference edge, the band search runs to band 0 and sets ovf (a preset
start runs the fine word to its end instead), and the loop never locks.
- The check: an fb edge must arrive after en_dco rises; if none has by the time limit, go to
  LOAD (ring parked, divider in reset), which is the restart shown above to work.  LOAD and
  RELEASE keep en low for two reference cycles (8 ns), eight times the 1 ns that sufficed here.
- Time limit: the latest first fb edge of a normal start is 5.69 ns after en (ss_0p665_100c,
  band 127; 3.66 ns at band 64, the search's first band); tt 3.63 ns and ff 2.42 ns at band
  127.  START holds en_dco for two falling reference edges (8 ns), so an fb edge seen by the
  end of START covers every band and corner with 2.3 ns to spare; if fb is brought into the
  reference domain through a toggle flop and a two-flop synchronizer, its latency (up to two
  cycles) adds to that, so the check belongs one to two cycles later (12 to 16 ns after en_dco
  rises), or in the search's first trial.
- Bound the retries (for example three starts, then a status flag) so that a dead ring is
  reported rather than restarted for ever.
- For a ring that latches while running (a glitch): the same fb activity check in RUN (no fb
  edge in two reference cycles: restart), masked during the search's divider restarts, whose
  first fb edge comes up to 5.7 ns after the release.

A circuit fix instead, not adopted (what-if runs of stronger keepers, the netlist changed in
the study's deck only, nominal, bands 0, 64 and 127 from the latched state):

| keeper nfin | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c | band 64 frequency tt / ss / ff (parked start) |
|---|---|---|---|---|
| 1 (the cell) | latched | latched | latched | 3.452 / 2.247 / 5.042 GHz |
| 2 (a third of the main inverters, as the dissertation's Section 3.2.1) | latched | latched | latched | 3.207 / 2.097 / 4.652 GHz |
| 3 | starts in 74 to 312 ps | starts in 107 to 462 ps | starts in 46 to 182 ps | 2.958 / 1.949 / 4.263 GHz |
| 4 | starts in 42 to 158 ps | starts in 62 to 252 ps | starts in 28 to 92 ps | 2.699 / 1.796 / 3.862 GHz |
| 6 | starts in 30 to 92 ps | starts in 45 to 152 ps | starts in 20 to 58 ps | 2.131 / 1.465 / 2.989 GHz |

Half the main inverters' fins (nfin 3) breaks the state at every band and corner run, but it
slows the ring by 13 to 15 % at band 64 and brings band 0 at ss down from 5.18 to 4.27 GHz,
below the 4.4 GHz the stage's sizing keeps at the slow corner (circuits/dco_stage.sp), so the main
inverters would have to grow with it (power, phase noise and the keepers' regenerative
switching, which the dissertation warns of, all to be measured again).  The sequencer check
costs no analog change.

Runs: benches/ring_start.py (design-time study, schematic, transistor level), 2026-12-19:
13:35 to 13:39 UTC the latched, parked (band 64), 2 ns ramp, restart and mismatch cases at
the three corners; 13:40 to 13:54 bands 0 and 127 parked, the restart again with a longer
window after it, 20 ns ramps and the keeper what-ifs; 13:55 to 14:05 the 100 ns ramps and the
supply dips.  Results in build/ring_start/<corner>.json, a table on the script's output.
Cost (ngspice rusage, one thread each, 111 runs, 45 core-minutes in all): 1018 to 2880 time
points and 5 to 33 s a run for the nominal 5 ns cases, 1018 to 1182 points and 11 to 16 s
with mismatch, 5021 to 5841 points and 48 to 107 s for the 20 ns ramps, 21021 to 24463 points
and 147 to 256 s for the 100 ns ramps.  Open: microsecond ramps, a disturbance that reaches
the latched state from a running ring, mismatch with the stronger keepers, and a check of a ring
that latches while running.  The sequencer's check of a start was written after these runs: a
start that finds the ring dead is parked and started again, up to SEARCH.R times
(rtl/sequencer.sv, docs/logic.md).

## The retry on transistors: the latched ring parked, restarted, and the loop locked

Run: `make latched-start` (benches/latched_start.py, not a sign-off bench, not in CI) at
tt_0p70_25c, 2026-12-21 12:00 to 12:48 UTC, on commit 6cd4694 (the measures read from its
waveforms again with `--measure-only` on 0b38fb3, which changed the measure of the park and
not the deck: the first reading failed on the enable's dip in the first 12 ps, below);
schematic (circuits/ as on that commit), the logic's RTL under d_cosim (Verilator), noiseless,
stated wire loads, one ngspice thread, 5 ps step.  Cost: 65663 time points, 237775 iterations,
48.3 CPU minutes (ngspice rusage), 48 minutes of wall beside a whole sign-off run.

The deck is the loop bench's (benches/loop.py's deck function, parameters added, its own deck
unchanged: refbuf from a source with a real impedance and edges, bbpd, dco_core, div16, phdiv
with fc_req and both outbufs, every block loaded by its next stage, the logic co-simulated)
with three differences, all the bench's, none in the IP:
- The ring's nodes start in the common-mode state as this note's cm0 case reaches it: .ic of
  p0 = p2 = p4 = p6 = 0, p1 = p3 = p5 = p7 = vdd (phase bus and stage internals at their
  enable-high levels, ring_start.py's cm_ic), the supply at vdd from t = 0 (uic) instead of
  the loop bench's 1 ns ramp (a ramp starts the ring, above).
- The logic's own start never finds the ring latched (it parks the ring in reset, IDLE, LOAD
  and RELEASE, and from the park the ring always starts), so a bench pulse holds the ring's
  enable high beside the logic's en_dco, a digital OR before en_dco's dac_bridge (the ring's
  enable keeps the loop bench's 15 ps edges and 2 kOhm source), until the rising reference
  edge of cycle 7, two cycles after the logic's en_dco rose: the logic's start meets a ring
  that is latched as if it had latched before the start.  From cycle 7 on the ring's enable is
  the logic's alone.  The enable dipped to 0.27 V for about 12 ps at t = 0 (the bridges'
  first step); the ring stayed in the common-mode state through it (|p0 - p4| at most
  7.6 mV over the first ns).
- No reference phase step and 78 cycles (no ratio change: the loop bench's write of ratio 24
  at cycle 78 lies beyond the run; clk_fab ran at ratio 3.000 at the end).  The start shift is
  the loop bench's aim (the model of tests/cases/blocks_tt_0p70_25c.json, anchored at its lock
  code; those block tables stand in for the loop bench's block runs, which this run does not
  make; the DCO, div16 and detector are unchanged since they were written), 92.9 ps, applied
  from the cycle after the predicted restart (24) instead of after the first start.

Preset start at band 54, fine 13 (the lock code 54/10 three units off), lock window 10 cycles
with 2 transitions, the registers' reset gains and SEARCH.R = 1.  Cycles are the logic's
falling reference edges from rst_n, cycle 0 first; the logic twin, run with a dead ring,
predicted the park at cycle 20 and the restart at 23.

| figure | value |
|---|---|
| latched_fb_edges (div16's fb edges before the park) | 0 |
| latched_sep_mv (largest \|p(k) - p(k + 4)\| from 1 ns to the park) | 3.2 mV (stage 0; p0 = p4 = 0.054 V) |
| park_cycle (en_dco low: the lock detector's fb_dead, the sequencer's retry) | 20 |
| restart_cycles (en_dco high again after LOAD and RELEASE) | 23 |
| start_error_ps (first comparison after the restarted loop closed, cycle 27) | +10.9 ps |
| relock_us (ring's enable rising to the lock flag's last rise) | 0.0941 (94.1 ns) |
| locked (lock verdict over the last 12 cycles, errors within +-20 ps) | 1 |
| hold_error_pp_ps (last 12 cycles) | 4.6 ps |

What was seen: the ring sat in the common-mode state from t = 0 until the park, with en high
throughout and no fb edge; the loop closed at cycle 8, and lock_detect's fb_dead (no feedback
edge over a lock window) made the sequencer's retry at cycle 20, W + 2 edges after the close
(docs/logic.md, "Retry of a dead start"): it parked the ring (p0 = 0.002 V,
p4 = 0.685 V 0.4 ns later) and lol stayed 0 (no lock had been claimed); en_dco rose at
cycle 23, p0 first rose 40 ps after it, div16's first fb edge came 2.05 ns after it, the
preset start's aligned divider restart and the loop's close followed (cycle 26), the lock flag
rose for good at cycle 47 and stayed high to the end (cycle 78), with the 4 GHz output at
3.99976 GHz over the last 8 cycles.  The relock (94 ns from the restart; 106 ns from the retry's
edge, which stands where the loop bench's enable write stands, three edges before the ring
starts) is shorter than the loop bench's lock_ns of 146.1 ns at tt (docs/loop.md); this
restart began 10.9 ps late against the +30 ps aimed at (the model's prediction of the start
misses by 10 to 40 ps, as in the loop bench).

Not run: ss and ff; the search start's dead path (band_search's `dead`, some 140 edges a
trial set) and the preset start's pin path (fb_dead comes first in a preset start); a ring
that latches after a lock (no disturbance found reaches the state); retries spent (a ring
that stays latched after its restart, which no run showed); mismatch; doubled wire loads.
