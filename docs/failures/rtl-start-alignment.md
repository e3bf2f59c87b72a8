# Sequencer: feedback divider released at an arbitrary ring phase

**What failed.** In the closed transistor loop the detector's first comparison saw 1.6 ns of
phase error.

**Cause.** The sequencer raised `en_dco` first and released the feedback divider
(`div_rstb`) two reference cycles later, with the ring already running. The divider then
left reset at whatever phase the ring had at that moment, so the time of the first feedback
edge against the reference edge was arbitrary: it could fall anywhere in the feedback
period (16 DCO periods, 4 ns).

**Fix.** The sequencer now releases the divider while the ring is still parked (its clock is
static) and starts the ring one falling reference edge later: `div_rstb` at +2, `en_dco` at
+3, loop closed at +5, first filter update at +6, counted from the edge that writes
CTRL.enable (the register map's start-up sequence). The divider counts from the ring's first
edge, so the first feedback edge lands a fixed time after the reference edge, set by the
ring's start and the divider's reset state. The directed test (sequencer checks in the RTL
tests), the cosim smoke deck and the behavioural loop, whose divider now counts from the
DCO's first edge after `en_dco`, follow the new order. The transistor loop's start phase
error was not rerun here.
