# Asrota closed loop on transistors

The bench `loop` of signoff/asrota.toml (benches/loop.py) closes Asrota's whole loop on
transistors: refbuf, bbpd, the DCO core (four dco_stage cells, eight phbuf), div16, the phase
divider phdiv with its four leaves, and the two outbufs, with the logic (rtl/asrota_ctrl.sv)
co-simulated under ngspice's d_cosim from its Verilator model.  Schematic level with
estimated wire loads; noiseless, so every jitter figure here is deterministic, never random
jitter.  Run with `signoff sim signoff/asrota.toml loop --corner CORNER`, or `make loop`.

## What the run does

- The supply ramps from 0 to vdd in 1 ns and the transient starts from all nodes at 0 (uic:
  docs/failures/loop-operating-point.md).  rst_n rises at 2.5 ns.
- The reference is a 250 MHz pulse source with 30 ps edges through 1 kOhm (times rscale)
  into refbuf.  Each logic output reaches its analog node through a dac_bridge with 15 ps
  edges and 2 kOhm (times rscale); each logic input carries a 0.5 fF pin load.
- Register writes (one a reference cycle, benches/cosim/asrota_cosim.sv): the band and fine
  presets of benches/presets.toml (the DCO bench's lock band and lock fine code at the
  corner, fine word FINE_OFF = 3 units above it), gains KP = 16 (one fine unit) and KI = 32
  (1/8 unit), lock window W = 8 cycles with M = 3 transitions, and CTRL.enable on cycle 2.
  The sequencer releases div16 while the ring is parked, starts the ring one reference edge
  later and closes the loop two edges after that.  Until the lock flag rises the filter runs
  at four times KP and KI (gear shift, docs/loop_gains.md).
- Ratio 3 (fc 0x05) from reset; ratio 24 (fc 0x38) written on cycle 78 of 88, inside the last
  16 reference cycles, which are the jitter window.
- Trap integration, time step at most 2.5 ps (benches/step_check.py: the TIE residual at this
  step equals that at 0.625 ps within 0.002 ps).  Parallel transistor instances are merged
  for this nominal run (exact for BSIM-CMG: benches/dco_deck.py merge_parallel).

## Results

Run of 2026-12-18 23:33, tt_0p70_25c (schematic, `signoff sim ... loop --corner
tt_0p70_25c`), 4872 s of one ngspice thread with eight other ngspice runs on the 8 cores:

| figure | value | limit |
|---|---|---|
| locked (lock_typical) | 1 | 1 |
| jitter_pp_ps (det_jitter): TIE p-p of clk_4g, last 16 reference cycles, ratio change inside | 7.76 ps | at most 8 ps |
| lock_ns: enable write to the lock flag | 182 ns | (lock_time is the model's row) |
| start_error_ps: detector input time error at the first comparison | 83.9 ps | |
| hold_error_pp_ps: detector input time error p-p over the last 32 cycles | 6.74 ps | within +-20 ps |
| fab_ratio_before / fab_ratio_after | 3.0003 / 24.002 | |

The fine word settles at 24.6 units on average over the last 32 cycles (23 to 26), 7.6 units
above the DCO bench's lock fine code (17 at band 47): in the loop the ring also drives the
real div16 and the phase divider's mux, and the preset therefore started 4.6 units below the
lock point rather than 3 above it.  The detector's time error over the last 32 cycles runs
from -1.5 to +5.3 ps, centred near the detector's +2.7 ps offset (docs/bbpd.md).  The ratio
change at 315 ns leaves no mark on the error or on the fine word (docs/plots/lock_transient.png).

The deterministic jitter meets its row with 0.24 ps to spare: the limit cycle of the locked
bang-bang loop (the proportional kick of one fine unit, about 0.12 ps of period for 16 DCO
periods) takes most of it.  Not done yet: a smaller kick (KP 12) or a smaller fine unit for
margin, and a run of the same start from the other side of lock.

Slow and fast corners (runs of 2026-12-18 23:53, the same bench for the lock_corners row;
schematic, noiseless):

| figure | ss_0p665_100c | ff_0p735_0c |
|---|---|---|
| locked | 1 | 0 (missed) |
| jitter_pp_ps | 10.58 (missed) | 4.23 |
| lock_ns | 182 | 246 |
| start_error_ps | 174.5 | 32.0 |
| hold_error_pp_ps | 8.50 | 9.50 |
| fab_ratio_before / after | 2.9993 / 23.999 | 3.000 / 24.003 |
| run time | 4622 s | 5026 s |

At ss the limit cycle is larger because the fine unit is larger (kfine 3.0 MHz a code against
1.9 at tt, docs/dco.md) at the same KP of one unit.  At ff the loop settles within +-12 ps by
150 ns, but the lock flag rises only at 246 ns after enable: at four times the gains the limit
cycle runs several cycles of one sign and gives fewer than M = 3 transitions in a window of 8,
so the flag (and with it the gear change) comes after the last 32 cycles have begun.  Both stand
in signoff/pending with these figures.

![lock transient](plots/lock_transient.png)

A second start, from a stored lock point (the loop's own settled fine word plus three units),
was tried on 2026-12-19: ss and ff locked, tt lost lock right after the gear shift; it was not
adopted (docs/failures/loop-gear-exit-lock-lost.md).  Those runs had the rotator candidate of
docs/failures/phdiv-keeper-two-hot.md, which is not yet in circuits/rotator.sp.
