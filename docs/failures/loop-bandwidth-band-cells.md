# Loop bandwidth over 25 MHz after the DCO's band cells

Seen (model, the model bench's runs of 2026-12-20 21:27 to 22:10 on main, `signoff sim
signoff/asrota.toml model --corner C` at the three corners, block parameters from the
schematic): with the DCO's band units built of cells, loop_bandwidth came out at 34.2 / 20.3 /
44.8 MHz at tt / ss / ff against the specification's 25 MHz, at GAIN's reset KP 5, KI 4 (with
the previous cell: 16.1 / 8.7 / 22.4 MHz).

Cause: two factors.  The new cell's fine unit is somewhat larger in frequency, -3.06 / -4.89
/ -2.02 MHz a unit at the lock bands 54 / 18 / 104 (DCO bench runs of 2026-12-20, schematic),
so (B0 + band) kfine is about 285 MHz against about 233 MHz with the previous cell (-2.71 /
-4.30 / -1.71 MHz at bands 48 / 15 / 96, the loop bench's block runs in the CI run on
5116867): 1.21 times; the scheduling (B0 = 39) still matches the corners to each other.  And
the model's bandwidth linearises the detector's gain at the simulated jitter: the stronger
ring (13 main fins a side against 6) is quieter, jitter_rms at ss 1.68 ps against 2.92 at the
same gains, so that gain rose about 1.7 times.  Together about 2.1 times the bandwidth.

Fix: GAIN resets to KP 3, KI 4 (the register map, the logic's regs, the model's table), which
brings the kick's frequency step back to about 0.4 MHz.  Model, block parameters of the same
runs: 14.7 / 8.5 / 21.1 MHz, jitter_rms 2.23 ps at ss, lock_us unchanged (1.008 / 0.964 /
1.152 us).  KP 2 gave 8.6 / 6.0 / 12.0 MHz but 3.75 ps at ss, over the stretch of 3.5 ps
(Loop gains, "Tracking gains for the band-cell DCO").  No transistor loop run has been made at
KP 3.
