# bbpd: a 17 ps systematic time offset from the StrongARM's aperture delay

**What did not work.** The first detector fed fb and fbb straight to the StrongARM's input
pair. Its decision flipped only when fb crossed fbb 17.4 ps after ref crossed vdd/2 at
tt_0p70_25c (bisection in benches/blocks/bbpd_char.py's bench). Locked, the loop would hold fb
about 17 ps late, close to the specification's +-20 ps lock window on the detector's input time
error.

**Cause.** The latch does not decide at ref's mid-swing: the tail has to turn on, x1/x2 have
to fall by a threshold before the latch nmos conduct, and om/op have to part before the latch
commits. fb's edges are fast (about 20 ps), so by that instant an fb that crossed a few
picoseconds after ref is already fully high and reads as early.

**Fix.** Delay the data by about the same aperture: a chain of inverters on each input.
sizing/size_bbpd.py swept it: one crossed inverter a side gave +10.95 / +16.66 / +7.93 ps
(tt / ss_0p665_100c / ff_0p735_0c), three gave -5.09 / -7.13 / -3.32 ps, two (nfin 1)
gave +2.65 / +4.19 / +2.11 ps, which the cell now uses. Both the aperture and the chain are
gate delays, so the residue tracks across corners.
