# Divider bench: a code changed while the divider's latches were open was taken instead

What failed: a first code-load design run (phdiv alone on the bench-only phase source of
sizing/size_phdiv.py, 2026-12-20, ss_0p665_100c and ff_0p735_0c) changed fc every 6 ns with a
toggle of fc_req 4 ns after each change: 3 -> 4.5 -> 3 -> 5.25.  The output went 3 -> 4.5 ->
5.25: the code for 3 was never in force, and the load its toggle made took 5.25's code.

Cause: not the divider.  A toggle is loaded one to two output periods after it (up to
2.25 ns at ratio 4.5, plus a mux cycle), and the latches stay open for the high phase that
starts at the load (half a new period); the run changed fc to the next code 2 ns after the
toggle, before that load, so the latches took the next code.  The logic holds fc and fc_req
for 32 ns after a toggle, longer than the longest load and open phase (15 ns at ratio 24);
the run did not keep the protocol.

Fix: the design runs (LOAD_SEQ in sizing/size_phdiv.py) and the divider bench's schedule
(benches/divider.py schedule()) change fc only once the load before has surely happened and
its latches have closed: half a new period after the new ratio's first output edge (its
latest bound for the toggles at fixed instants) and M_FC (0.15 ns) more.  The schedule test
(tests/test_divider_measure.py, an ideal divider with the request path's timing) fails a
schedule that changes fc while a latch is open.
