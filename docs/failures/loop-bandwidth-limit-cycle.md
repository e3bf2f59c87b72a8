# Loop bandwidth over 25 MHz: the limit cycle sets the detector's gain

Seen (model, 2026-12-19, block parameters of the model bench's runs at each corner,
tests/cases/blocks_*.json, schematic): the closed loop's jitter-transfer bandwidth, with the
detector's gain linearised at the simulated error (model/figures.py bandwidth_mhz), is 62 /
56 / 65 MHz at tt / ss / ff with the logic's reset gains (KP 24, KI 32) and 47.7 / 32.5 /
48.7 MHz with the gains the transistor loop runs at (KP 12, KI 16).  The row asks for at
most 25 MHz.

Cause: in a bang-bang loop the detector's linearised gain is Kbb = sqrt(2/pi) / sigma_e.
Here sigma_e (1.7 to 2.5 ps) is mostly the loop's own limit cycle, which scales with the
kick; the DCO's own jitter accumulated over a reference cycle (about 0.9 ps at tt) is
smaller.  So the loop gain a cycle, Kbb Kp N dt_fine, stays near 0.5 to 0.8 whatever the
kick: halving KP (24 to 12) moved the bandwidth only from 62 to 46 MHz at tt.

Attempt 1 (model sweeps of 2026-12-19, build-time scripts, not committed): KP 8 / KI 8 gives
30.6 MHz at tt and 19.4 at ss; KP 6 / KI 4 18.6 and 12.1 MHz.  With those gains the noiseless
loop's locked limit cycle slows to periods of 10 to 20 cycles, too slow for the lock
detector's transitions (the flag fell after the gear change in the model) and the 20 ps step
did not settle within the transistor run's cycles; so the transistor loop keeps KP 12 / KI 16
and the row stays open with its figures.

Next: a third gear after the lock with a smaller kick and a lock detector that does not
count transitions (for example the integral's excursion over a window), so that the
bandwidth can fall to about 15 MHz without losing the flag; the transistor loop's window
then has to reach into that gear.

Attempt 2 (model, 2026-12-19 evening, block parameters of tests/cases/blocks_*.json): with
the gear's stages (the gains halve at every lock window's end after the first lock,
docs/failures/loop-gear-shift-bias.md) the tracking gains no longer have to pull in the
acquisition's offset, so they can be small.  Bandwidth tt / ss / ff and integrated jitter at
ss: KP 12 / KI 16 45.1 / 33.4 / 49.1 MHz, 2.54 ps; KP 8 / KI 8 29.6 / 18.6 / 34.7 MHz,
2.52 ps; KP 6 / KI 4 19.6 / 11.9 / 23.9 MHz, 2.58 ps; KP 5 / KI 4 14.8 / 9.2 / 17.2 MHz,
2.82 ps; KP 4 / KI 4 9.9 / 6.5 / 12.1 MHz, 3.14 ps.  The noiseless model of the loop bench's
start and step held the flag over 400 cycles from 18 starts at KP 5 / KI 4 as at 12 / 16.
The loop bench now writes KP 5 / KI 4; the transistor loop's run with them is the check.
