# phdiv: the divide-by-2/3's reset flip-flop asserted only on clock edges

What was wrong: div23's reset synchronizer was a TSPC flip-flop on ck sampling rstb, so its
output rsyncb (which holds erot low and clears the output divider's counter and toggle) went
high only at a ck edge with rstb low.  The loop's sequencer (rtl/sequencer.sv) holds div_rstb
low while the ring is parked and releases it one reference edge before en_dco rises, so in the
loop there is no ck edge during the reset at all: rsyncb kept its power-up level, the counter,
the toggle and clk_fab started from any state, and the code registers' reset devices could
fight their stage 3 (the header's "tq is low then" held only when the ring ran during reset,
as in the divider bench).  The divider bench never showed it: its ring starts 50 ps into the
run, long before the reset is released.

Fix (circuits/div23.sp, circuits/rotator.sp in commit 56f4fea; circuits/syncdiv.sp in
11f24bf): the reset synchronizer is two static flip-flops on c23 cleared asynchronously by
rstb, so rsyncb is high at once with no clock, holds while the clock is static and is released
at the second c23 edge once the ring runs; the c23 edges before that clear the counter and the
toggle.  clk_fab = nor(ob, rsyncb) is low while rsyncb is high, the request synchronizer is
cleared asynchronously and the code latches are open (they take fc), and the rotator's clock
gate is held off by a pmos on lb while rstb is low.  Checked in the loop's start order on the
candidate of 2026-12-19 (the same div23 and rotator, another code synchronizer; `python3
sizing/size_phdiv.py --start`, phdiv alone on the bench-only phase source: reset released with
the phases parked, phases started 1 ns later): at ss, tt and ff clk_out stayed below 0.07 vdd
until the phases ran, the select stayed on p0 alone, and the first periods were 4.0 T (that
candidate's reset code) and then the code's 3.0 T.  Rerun with the divider as it is (whose
latches take fc itself in reset, so its first period is the code's; the same command,
2026-12-20 16:23 to 16:27): clk_out at most 0.056 / 0.060 / 0.070 vdd at ss / tt / ff before
the phases ran, the select on p0 alone, every period 3.0 T from the first; and with the ring,
in the loop's order and times (benches/blocks/phdiv_start.py, 15:33 to 15:42): ratio 3 from
the first period after both releases at every corner (docs/phdiv.md, start in the loop's
order).  The divider bench starts with the ring running (first clk_out edge 1.44 ns after the
release at tt); the loop bench has run with this divider since (docs/loop.md).
