# Directed RTL testbench: reset never asserted

**What failed.** The first run of the directed Icarus tests (tests/test_rtl.py, `tb_directed`
and `tb_lock`) failed 9 and 13 checks with every register X (word `xxxx`, fine `xxxxxxxx`),
while the reset test passed.

**Cause.** Those testbenches declared `logic rst_n = 1'b0;`.  A declaration initializer sets
the value at time 0 without an event, so `always_ff @(negedge clk or negedge rst_n)` never saw
a falling reset edge, and the first clock edges came with rst_n already high.  The reset test
assigned `rst_n = 1'b0` inside its initial block, where the X-to-0 step is an event.

**Fix.** rst_n has no initializer in any testbench; each initial block drives it to 0 at time
0.  The RTL itself was right: its reset is asynchronous and the reset test samples the outputs
1 ps after reset, before any clock edge.
