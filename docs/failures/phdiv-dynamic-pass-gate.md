# phdiv: a pass gate fed from a dynamic TSPC node corrupted the K register

What did not work: ratio 24 (fc 0x38) came out as 30 on the first syncdiv.  The K registers'
outputs drifted during the low phase of clk_fab (0.70 V to 0.03 V on j1).

Cause: the compare XNORs were transmission-gate muxes passing j1 and j1b, where j1b was the
register's own stage-3 node, dynamic while its clock (tq) is low.  Each time the counter bit
switched, both pass gates conducted for a moment and shorted j1b to the static inverter output
j1, overwriting the stored value.  The toggle mux had the same fault on tqb.

Fix: pass gates only pass static nodes: added inverters j1s = not j1, j0s = not j0 and
tqs = not tq (circuits/syncdiv.sp).  Dynamic stage-3 nodes drive gates only.
