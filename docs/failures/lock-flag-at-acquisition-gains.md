# Lock flag raised while the gear still ran the acquisition gains

Seen (the loop bench's run from the register resets, benches/loop.py register_writes_resets:
a preset start with BAND written and CTRL enable and preset, every gain, claim-window,
lock-window and FINE register at its reset; ratio 24 written 8 cycles after the lock flag rose,
the run stopped 18 cycles after the rise, det_jitter's window over its last 16 cycles):
- the model of that run (benches/loop.py resets_figures on the block tables of tests/cases,
  noiseless, the logic's twin of c53c44a): the flag 152 ns after enable at every corner and
  29.6 / 35.6 / 34.2 ps p-p at tt / ss / ff against det_jitter's 8 ps;
- the same model over 40 preset starts a corner (the fine preset 8 units below to 8 above the
  lock word, eight reference phases; scratch runs of 2026-12-24, not kept): 14.0 to 40.6 ps
  p-p over the 16 cycles that end 34 cycles after the flag, and the last 16-cycle window over
  8 ps ended 112 to 232 cycles after the flag;
- the transistor loop at tt (`signoff sim signoff/asrota.toml loop --corner tt_0p70_25c` on a
  clean clone of c53c44a, 2026-12-24, schematic, noiseless): see "Transistor runs" below.

The step run of the loop bench did not show it: it writes GAINACQ equal to GAIN, so the filter
runs at the tracking gains from its first update and the gear never acts.

Cause: lock_detect raised `locked` at the claim (two good claim windows), which comes while
the filter runs the acquisition gains (GAINACQ's reset 192 / 255); the gear then halved the
gains at the claim and once a lock window (64 cycles at the reset), so GAIN's 3 / 4 came six
lock windows, 1.5 us, after the flag.  The limit cycle of KP 96 and 48 steps the fine word by 2
to 2.7 units a cycle, and the output's phase walks 6 to 13 ps within a reference cycle.

Tried (the model with a patched copy of the twin, scratch runs of 2026-12-24; the figures over
the same 40 noiseless preset starts a corner, model.figures.lock_us on its 24 search starts
with noise, model.figures.wake_run seeds 1 to 16, and the logic bench's wake case at the
typical table over seeds 100 to 115):
- the flag at the gear's end, the gear stepped at each claim window's end: det_jitter within
  3.6 ps, but the flag 118 to 134 cycles after enable and the wake's flag 336 ns after it,
  over model_wake_lock's 178 ns;
- stepped at every third change of the decision: the wake 184 to 228 ns;
- stepped every 4 cycles: a wake falls back to a band search at every corner (8 or 9
  trials); every 8 cycles: the wake 176 ns;
- stepped at every change: the wake falls back at ss and ff;
- every second change, and also at each claim window's end: the wake falls back at ss and ff;
- every second change, the wake back at stage 2, 3 or 4 instead of 1: wakes fall back;
- every second change with the wake's full gear: det_jitter within 3.6 ps and lock_us 0.816
  / 0.772 / 0.908 us, but the logic bench's wake case gave its flag 39 to 48 cycles after the
  wake (46 at its seed, over logic_wake_lock's 44): the integral gain staged with the
  proportional one ran the integral a unit or two off the stored word during the restart's
  pull-in, and the gear's last stages waited for the decision to turn;
- the flag allowed at gains within twice GAIN's (one stage before the end): det_jitter up to
  6.2 ps at ss, too little margin under 8 ps.

Fix (rtl/lock_detect.sv, rtl/asrota_ctrl.sv, rtl/sequencer.sv, model/logic_twin.py, the
register map):
- The claim is lock_detect's `claimed`; the lock flag `locked` is a register that takes the
  claim after each edge and the gear's end before it (`at_track`: the filter at GAIN's gains,
  or the gear's last stage).  The wake's watch ends at the claim.
- The gear steps at every second change of the detector's decision after the first claim
  (one period of the stage's limit cycle), not once a lock window: five steps from GAINACQ's
  reset to GAIN's, 19 to 56 cycles after the claim in the model.
- A wake from standby re-enters the gear for the proportional gain alone (`pgear`, until the
  next new start): the stored word holds the frequency, and the integral keeps GAIN.KI.
Model results with the fixed twin (the same runs): det_jitter of the run from the resets 2.15
/ 3.62 / 2.29 ps at worst over the 40 starts (tt / ss / ff), the flag 59 to 88 cycles after
enable; the bench's own start (resets_figures) 2.14 / 2.59 / 1.19 ps with the flag 276 / 272
/ 244 ns after enable; lock_us 0.816 / 0.772 / 0.908 us (0.684 / 0.608 / 0.804 before);
wake_lock_ns 144 / 148 / 144 ns at seed 1 (144 to 244 over seeds 1 to 16 at ss, 144 at tt and
ff); the logic bench's wake case 36 cycles at its seed, 36 to 44 over seeds 100 to 115.

## Transistor runs

Both at tt_0p70_25c, schematic, noiseless (`signoff sim signoff/asrota.toml loop --corner
tt_0p70_25c`, the loop bench's two ngspice runs side by side, beside other design runs on the
machine), the run from the resets:
- the logic before the fix (a clean clone of c53c44a, 2026-12-24 08:40 to 09:41 UTC): the lock
  flag high for good at 181.1 ns (154.0 ns after the enable write), reset_jitter_pp_ps 43.64
  ps against 8 (missed), 59 reference cycles, 32.5 CPU minutes; the step run beside it as
  before (det_jitter 2.209 ps, model_agreement 13.93 %);
- the fixed logic (a copy of the tree with rtl/, model/ and benches/loop.py as committed in
  74bf4fa, 2026-12-24 08:59 to 09:52 UTC): the flag high for good at 277.1 ns (250.0 ns after
  the enable write), reset_jitter_pp_ps 2.124 ps, the fabric ratio 3.0006 before the change
  and 24.0002 after it, the fine word's largest step in the window 0.50 unit (the dithered half
  unit), 83 reference cycles, 48.9 CPU minutes; the model of the same writes 2.14 ps.  The
  step run beside it was stopped at cycle 80 to free the machine for the CI run.  The three
  corners, and the step run on the fixed logic: the CI run on a98b306 (docs/loop.md,
  "Results"): det_jitter_resets 2.124 / 2.878 / 2.008 ps at tt / ss / ff, every row met.
Both runs start with a first error of -44.3 ps where the step run has +20.6 ps: the same
reference shift, but the FINE reset (16.0 units) runs the ring 6.25 units slower than the step
run's preset over the some 50 DCO periods from the ring's start to the divider's aligned
release (the model gives -43.5 against +20.6 ps unshifted).
