# Divider bench: the DCO period drifts through the first ratios (new DCO)

Seen (divider bench, `signoff sim ... divider`, runs of 2026-12-19 15:00 to 15:41,
schematic, the DCO with sub-binary band bits and pulled-up band switch nodes): period error
0.281 / 0.605 / 0.0096 % at tt / ss / ff, worst at ratio 3; ss over the row's 0.5 % (with
the DCO before, 0.055 / 0.071 / 0.019 %).  In chain 0 at ss the DCO period fell from 251.7 ps
at 2 ns to 250.0 at 20 ns and 249.8 from 40 ns on; the chains' DCO period is their mean, and
ratio 3, the first code of two chains, was measured in the drift.

Cause: the deck starts from all nodes at 0 (uic).  Every band unit's switch node now has a
1 MOhm pull-up (docs/failures/dco-band-switch-nodes.md): an off unit's node charges through
it over tens of ns, and until it has the unit loads its ring node more than it will
(docs/failures/model-bench-band-node-settling.md has the same drift in the block runs).

Fix: the divider deck gives every switch node the level it settles at while the ring runs
(asrota_bench.blocks.switch_node_ic, the block runs' own initial condition).  Not rerun before
the commit that carries it; the whole sign-off run of .ci/run on that commit is its run.
