# phdiv: a reset take begun as tq rose dipped the divider's reset for 8 ps

What was seen: the reset run at tt, ratio 3 (`python3 sizing/size_phdiv.py --reset 05
tt_0p70_25c`, 2026-12-21 06:30 to 06:39 UTC, commit 2a2fc85's circuit): rstb fell at 19.876 ns,
19 ps before tq rose (19.895 ns, one mux cycle before a clk_fab rising edge).  The take's
condition nor(clk_fab, tq) was true when rstb fell and false 19 ps later; rstgb (then the
flag's oai output itself, which drove the divider) fell below vdd/2 at 19.9025 ns and rose
again at 19.9103 ns: a take begun and ended.  The reset was then taken properly at clk_fab's
next fall (20.477 ns); no clk_fab phase was cut (shortest 49.45 % of the period) and every
period after the release was ratio 3, but the divider's reset inputs (the rotator's select
reset, div23's synchronizer clear, the request synchronizer, the latches) saw an 8 ps dip.

Cause: the take is an asynchronous decision against tq's rise; when ng ends before the
flag's feedback (rtk) has risen past its threshold, the oai's output, which drove the whole
divider, dips and comes back.

Fix (2026-12-21): the flag (rgi, rtk) stays inside syncdiv and drives the divider only through
rtk and an output inverter, rstgb = not rtk (2 devices): a dip of rgi that does not move rtk
past its threshold does not reach the divider, and the flag's own nodes are lighter (the oai
drives one inverter), so its loop resolves faster.  Rerun of the same schedule at tt on the
new circuit: docs/phdiv.md, reset in the low phase.  What is left is the take's own
metastability: a flag that stays undecided for longer than a gate delay, inside a window of
rstb's fall against tq's rise that the loop's gain narrows exponentially; not measured.
