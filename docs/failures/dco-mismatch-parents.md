# DCO mismatch runs: the bus dummies and the bench's loads drew no offset

What was seen: in the DCO bench's 30-seed phase-spacing run only the leaf cells' transistors
had a threshold offset.  spice.with_mismatch rewrote the leaf netlist ($SIGNOFF_NETLIST),
while dco_core's dummy loads on q1..q7 (circuits/dco_core.sp) came in through an .include of
the parents, and the bench's own gate loads were lines of the deck; neither was touched.

Cause: the offsets were added to one of three places where the deck's transistors are.

Fix: the mismatch deck inlines the parents (benches/dco_deck.py parents_inline) and gives
the offset to every transistor line of the whole deck, and refuses a deck that still
includes a parent or holds a transistor without an offset (dco_deck.mismatch).  Tests: every
transistor of a mismatch deck has its offset, and a tiny ngspice run of the same kind draws
the same offsets for one seed twice and different ones for two seeds
(tests/test_dco_measure.py).  With every transistor drawing its offset the worst spacing
over 30 seeds at tt was 3.16 ps (candidate bench run of 2026-12-19, schematic).
