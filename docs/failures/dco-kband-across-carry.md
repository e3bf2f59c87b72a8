# DCO bench: kband read across a major carry

What was seen: the DCO bench printed kband_mhz -32.8 / -47.4 / -22.9 MHz at tt / ss / ff (runs
of 2026-12-19), while the band table's median step at the same corners is about -40 / -62 /
-26 MHz (DCO bench runs of 2026-12-20, schematic).

Cause: kband was the centred difference (band + 1 against band - 1) at the lock band, and the
lock bands 48 (tt), 96 (ff) and, with the new band nodes, 16 (ss) are major carries, whose
redundant weights step 0.46 to 1.02 band LSB rather than one.  At ss the new run read -46.2 MHz
that way against a plain LSB of -61.9 MHz.

Fix: kband_mhz is the median of the plain band steps (no carry into bit 3 or above) within four
bands of the lock band (dco_measure.band_lsb_gain, with a test that has carries at half a
step), -40.15 / -61.89 / -25.96 MHz at tt / ss / ff.
