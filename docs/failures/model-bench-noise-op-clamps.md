# Model bench: with the switch-node clamps, one noise bias point's operating point was garbage

What was seen: the model bench at ss_0p665_100c on 2c154ab (2026-12-23, `signoff sim
signoff/asrota.toml model --corner ss_0p665_100c`, schematic), the first run after the DCO's
switch nodes got their clamps (circuits/dco_stage.sp): dco_sigma_period_fs 3333 against 226
in the committed block table, the flicker corner at 1.3 kHz against 330 kHz, jitter_rms 405 ps,
the model's loop never locked (lock_us failed, the wake figures failed).  No ngspice error.

Cause: the DCO noise deck (asrota_bench/blocks.py noise_deck) runs a .noise analysis of one
stage at 24 bias points of the cycle, each from its own operating point.  With the clamps,
every off switch node has only off devices to the rails at DC (the clamp and the switch, pA of
leakage, GOhm), and at bias point 20 of 24 the operating point came out with the enable
inverter's output at -4.8e25 V and the tristate source node xpp at -2.3e25 V (ngspice printed
"singular matrix" warnings only); the park device, whose gate that node is, then gave
2.1e-17 A^2/Hz of white noise, a million times the whole stage's at the other points.  The
same bias point with the previous dividers (a copy of the deck with the cell of 6e062ba) gave
6.2e-24 A^2/Hz at most from any device.

Fix: a `.nodeset` in the noise deck of the nodes that en high fixes (OP_NODES: the enable
inverter's output at vss, the pmos enable devices' sources at vdd, the nmos ones' at vss), and
every bias point's operating point written and checked within 0.1 V of the rails before its
noise is used (noise_op_check, tests/test_blocks.py), so a garbage point fails the bench
instead of entering the estimate.  Tried first: `.option rshunt=1e12` (1 TOhm to ground on
every node) mended point 20 of that run (the enable output at 3.7 uV, the largest source
1.4e-23 A^2/Hz, the main nmos), but the next run on d62c48b stopped on the check at point 19
(enb 5.3 V, xpp -5.6e12 V); with the nodeset, with or without the shunt, all 24 points of
that run's deck came out within the rails (a copy of the deck run by hand, 2026-12-23).
