# DCO phase spacing: 6.1 ps worst over 30 seeds in the first bench run

What: the first complete dco bench run at tt (benches/dco.py through `signoff sim`, band 52,
fine 16) gave phase_error_ps = 6.14 against the specification's 4 ps; the 30 seeds' worst
spacings ranged from 1.8 to 6.1 ps, with a standard deviation of each of the eight spacings
of 1.5 to 2.4 ps.  Nominal (no mismatch) the spacing error was 0.4 ps, 0.35 ps of it from q0
carrying less load than q1..q7.

Cause: every transistor instance draws its own 15 mV threshold offset whatever its size, and
each ring edge goes through two stacked devices (main and enable) a pull path; a stage delay
of 31 ps moves by several percent for one sigma.

Fix: see the design notes in docs/dco.md (the q0 dummy was matched first; the ring's device
groups were then changed as described there).
