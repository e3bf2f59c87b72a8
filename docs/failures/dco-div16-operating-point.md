# div16 on the bus has no operating point while running

What: with the real div16 on q0 and its reset held released (rstb at vdd), every node went
to NaN in the operating point.

Cause: a TSPC divide-by-2 chain with its reset released has no stable DC state.

Fix: the bench drives div16's rstb low at the start and releases it with en, through a
source resistance with a real edge.
