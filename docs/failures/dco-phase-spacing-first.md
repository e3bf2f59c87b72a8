# DCO phase spacing: 6.1 ps worst over 30 seeds in the first bench run

What: the first complete dco bench run at tt (benches/dco.py through `signoff sim`, band 52,
fine 16) gave phase_error_ps = 6.14 against the specification's 4 ps; the 30 seeds' worst
spacings ranged from 1.8 to 6.1 ps, with a standard deviation of each of the eight spacings
of 1.5 to 2.4 ps.  Nominal (no mismatch) the spacing error was 0.4 ps, 0.35 ps of it from q0
carrying less load than q1..q7.

Cause: every transistor instance draws its own 15 mV threshold offset whatever its size, and
each ring edge goes through two stacked devices (main and enable) a pull path; a stage delay
of 31 ps moves by several percent for one sigma.

Where it came from (six to ten seeds each, spacing standard deviation at the ring nodes and
at the bus, band 52 at tt, with chosen device groups left without offsets): without offsets
on the main and enable devices the ring's spread fell from 1.8 to 0.3 ps; without them on the
keepers, or on the switches, it stayed at 1.8 to 2.0 ps.  The phase buffers added about 1 ps.

Fix: the bench (like the kit) gives each transistor instance its own 15 mV offset whatever
its size, so a wide device drawn as one instance has the offset of a one-fin device.  The main
inverters are drawn as six parallel one-fin devices and the enable devices as two of four
fins (as the fingers of a layout), and each phase buffer side as four one-fin devices: ring
spread 0.9 ps, bus 1.1 ps, worst of ten seeds 3.1 ps.  Splitting only the main devices in
three and the buffers in two gave 1.5 ps at the bus; main in three, enable in two, 1.4 ps.
