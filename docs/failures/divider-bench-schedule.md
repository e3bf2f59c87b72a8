# Divider bench: a ratio's hold ran out before four periods

What failed: the first full divider bench at tt_0p70_25c (signoff sim ... divider, run of
2026-12-18 23:28, DCO at band 52 fine 13, 262.7 ps) printed no figure: "ratio 23.0: four
periods after 46 ns do not end before 65.7 ns".  The waveform of that run shows clk_fab correct
at every ratio of both chains (every period the ratio times the DCO period to 0.01 of a DCO
period), so the circuit was not at fault.

Cause: the schedule held each ratio for the wait, one old period and four new periods.  The
divider took the new code (ratio 23 after ratio 3) before the wait ended, so the first rising
edge after the wait was already the end of the first new period, and the four measured periods
started one new period later than the schedule allowed.

Fix: benches/divider.py holds each ratio for the wait, the longer of the old and the new
period, and four new periods (two for a chain's last code).  The measurement is unchanged.
