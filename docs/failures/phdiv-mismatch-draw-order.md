# phdiv: new devices in the middle of a cell change every later mismatch draw

What was seen (2026-12-21): the first run of the divider with FO's half keeper and the reset
take placed in the middle of syncdiv (`python3 sizing/size_phdiv.py --seeds 5-5 --fc 3E --stop
12e-9 ss_0p665_100c`, 05:29) gave seed 5 other switch margins than the same seed on the
circuit before (c 71.4 ps against 76.9 in docs/phdiv.md's table), so it was not the sample
that had shown ob's 10 mV.

Cause: agauss draws delvtrand in netlist order, so a device inserted in a cell takes the draw
that the next device used to get, and every later device shifts by one.  (The table's 76.9
ps is also of the rotator before its gck pull-down went to four fins; the circuit of HEAD run
at seed 5 gives c 71.4 ps and hold ob 0.524 vdd, clk_fab peak 0.084: the 0.523 / 0.084 of the
table, so FO's draws there are the ones that found the 10 mV.)

Fix: the new devices (the half keeper, the reset take) come after every device that was in
syncdiv, just before `.ends`; the seed-5 run of the circuit of HEAD (a copy of the tree at
HEAD, 05:37 to 05:41) and of the new one (05:33 to 05:36) then agree in every figure that the
new devices do not touch (switch margins, ab, c23).
