# Asrota register map

The register block of the logic `asrota_ctrl` (rtl/regs.sv): 16 addresses of 16 bits on the
port `reg_addr[3:0] reg_wdata[15:0] reg_we reg_rdata[15:0]`.  A write takes effect on the
falling reference edge (`clk_ref`) at which `reg_we` is high; `reg_rdata` is combinational from
`reg_addr`.  All registers return to their reset values on `rst_n` low (asynchronous).
Unused bits read 0 and ignore writes; addresses 0xC to 0xF read 0 and ignore writes.
The table below is the one in `model/register_map.py`, which the model, the benches and the
tests read; tests/test_rtl.py holds this document and the RTL to it (every register and field,
its bits and its reset value).

| addr | name | access | bits | reset | meaning |
|---|---|---|---|---|---|
| 0x0 | CTRL | rw | [0] enable | 0 | 1 starts the sequencer (below); 0 stops the DCO at once (en_dco = 0, div_rstb = 0) and returns to idle |
| | | | [1] open_loop | 0 | 1 holds the codes: the filter, lock detection and the band search stop; TUNE and FINEWORD writes then set the band and the fine word |
| | | | [2] preset | 0 | 1: start from the BAND and FINE presets, no band search (the start the transistor loop bench uses); 0: band search from enable |
| | | | [3] restart | 0 | write 1: the start runs again one edge later (ring parked, presets or search, gear back to acquisition, ovf cleared); reads 0 |
| 0x1 | RATIO | rw | [5:0] fc | 0x05 (ratio 3) | the fabric ratio's code: reads back what was written at once; reaches `fc[5:0]` of the phase divider as one synchronised load with `fc_req` (below, "fc to the phase divider"). Codes: table below |
| 0x2 | GAIN | rw | [7:0] KP | 3 | tracking proportional gain (reached a window at a time after the first lock): kick = (KP F) >> 3 in 1/256 fine unit, F below; 3 is 34/256 fine unit at band 54, the tracking gain the transistor loop bench signs off |
| | | | [15:8] KI | 4 | tracking integral gain: step = (KI F) >> 7 in 1/256 fine unit; 4 is 2/256 unit at band 54 |
| 0x3 | LOCKWIN | rw | [7:0] W | 64 | lock window in reference cycles (0 means 256); also the frequency check's empty window (a ring that stopped) |
| | | | [15:8] M | 4 | detector transitions a window needs for lock |
| 0x4 | BAND | rw | [6:0] band | 64 | band preset: coarse band of a preset start, and the band in idle |
| 0x5 | FINE | rw | [13:0] fine | 0x1000 (16.0 units) | fine preset (integer [13:8], fraction [7:0]): fine word of a preset start and in idle, in 1/256 unit; values above 32.0 load 32.0 |
| 0x6 | STATUS | r, w1c | [0] locked | 0 | lock flag (lock detection, below) |
| | | | [1] lol | 0 | loss of lock, sticky (lock detection, below: two poor windows in a row after a lock, a slip of the frequency check while locked, or a beat taken for lock); writing 1 to this bit clears it |
| | | | [2] ovf | 0 | the target lies beyond the DCO's range: the band search ran off band 0 or band 127, or the fine word saturated in its band (off band 0's fast end, and a preset start's word pinned at 0, only once SEARCH.R retries are spent: below); sticky until a new start; while set, lock is never claimed |
| | | | [3] sat | 0 | the last filter update clamped the word or the integrator at 0 or 32.0 |
| | | | [6:4] state | 0 | sequencer state: 0 idle, 1 load, 2 divider released (DCO parked), 3 DCO started, 4 loop running, 5 band search, 6 parked for a retry, 7 divider restarted for a preset start |
| | | | [7] gear | 0 | 1: from the first lock until a new start, the gains step down a window at a time to the tracking gains (GAIN); 0: acquisition gains (GAINACQ) |
| | | | [9:8] retries | 0 | retries of a dead start, or of a ring that stopped while the loop ran, used by this start (below); cleared by a new start (enable, CTRL.restart) |
| 0x7 | TUNE | r, w (open loop) | [6:0] band | 64 | coarse band in use (`band[6:0]`); a write in open-loop mode sets it |
| 0x8 | FINEWORD | r, w (open loop) | [13:0] word | 0x1000 | current fine word (integer [13:8], fraction [7:0]); a write in open-loop mode sets it (values above 32.0 give 32.0) |
| 0x9 | GAINACQ | rw | [7:0] KP | 96 | acquisition proportional gain (until the first lock), as GAIN.KP; 96 is 4.36 units at band 54, the acquisition gain the transistor loop bench signs off |
| | | | [15:8] KI | 128 | acquisition integral gain, as GAIN.KI; 128 is 93/256 unit at band 54 |
| 0xA | SCHED | rw | [7:0] B0 | 39 | gain scheduling offset: F = band + B0 |
| | | | [8] off | 0 | 1: scheduling off, F = 128 (KP then in 1/16 unit, KI in 1/256 unit) |
| 0xB | SEARCH | rw | [7:0] W | 16 | band search: decisions a comparison looks at, at most (0 means 1) |
| | | | [11:8] S | 0 | band search: settle decisions skipped after each restart of the divider (S > 0 shortens the first run that the comparison weighs: keep 0 unless the DCO needs time to settle after a band change) |
| | | | [13:12] R | 1 | retries of a dead start (0 to 3): a start that finds the DCO dead or off its range parks the ring and runs again up to R times before ovf (below); 0: no retry |

Reset values of the whole registers (reg_rdata after reset):

| register | reset |
|---|---|
| CTRL | 0x0000 |
| RATIO | 0x0005 |
| GAIN | 0x0403 |
| LOCKWIN | 0x0440 |
| BAND | 0x0040 |
| FINE | 0x1000 |
| STATUS | 0x0000 |
| TUNE | 0x0040 |
| FINEWORD | 0x1000 |
| GAINACQ | 0x8060 |
| SCHED | 0x0027 |
| SEARCH | 0x1010 |

## Fine word, gains and their sign

The fine word counts **loaded** fine units, in 1/256 unit: integer part 0..32, 8 fraction
bits, saturating at 0 and 32.0.  A first-order
delta-sigma modulator (rtl/dsm.sv) quantises twice the word to whole half units L (its
fraction word[6:0] is accumulated and the carry adds one half unit); the thermometer
`fine[31:0]` takes L >> 1 (`fine[i] = 1` for i below it) and the dithered half unit `dsm`
takes L & 1.  `fine[i] = 1` switches unit i's capacitor on, and a loaded unit slows the ring,
so **a larger word is a lower DCO frequency**.  Units loaded = ones in `fine` + `dsm` / 2,
whose mean is word / 256.

The detector's `up` = 1 says the feedback edge was late (the DCO must speed up), so the filter
**removes** loaded units on `up` = 1 and adds them on `up` = 0:

    e = -1 when up = 1, +1 when up = 0
    F        = band + B0            (SCHED.off = 0)       or 128 (SCHED.off = 1)
    kick     = (KP * F) >> 3        (1/256 unit)
    step     = (KI * F) >> 7        (1/256 unit)
    word     <= integral + e * kick
    integral <= integral + e * step

(KP, KI) are GAINACQ's until the first lock, then max(GAIN, GAINACQ >> g) with g = 1 at the
first lock and one more at every lock window's end (up to 7): the gains halve a window at a
time down to GAIN's (the gear, one way: a loss of lock does not return to acquisition; a new
start does).  With the reset values: (96, 128) until the lock, then (48, 64), (24, 32),
(12, 16), (6, 8) and from the fifth window's end (3, 4), where GAINACQ >> 5 is GAIN itself.
The gain scheduling holds the kick's
frequency step over the corners: the DCO's fine step in frequency at the lock point scales as
1/(B0 + band) (docs/loop_gains.md).  With the defaults at band 54 (the typical corner's lock
band) the tracking kick is 34/256 unit and the integral step 2/256 unit; with SCHED.off the old
units hold (KP in 1/16 unit, KI in 1/256 unit).  The reset gains are the gains the transistor
loop bench signs off, at which the model's loop bandwidth lies under the specification's
25 MHz: 14.7 / 8.5 / 21.1 MHz at tt / ss / ff, against 34.2 / 20.3 / 44.8 MHz at the earlier
reset (KP 5, KI 4) with the DCO's band cells (model, model.figures.bandwidth_mhz on the block
parameters of the model bench's runs of 2026-12-20 21:27 to 22:10; Loop gains,
"Tracking gains for the band-cell DCO").  The lock window's reset (W 64, M 4) holds the lock of the tracking gains' slow,
noise-driven wander: with W 16, and at ss with W 32, the model's lock runs lost it by the
transition count (docs/failures/rtl-lock-window-tracking-gains.md).

## Start-up sequence

Counted in falling reference edges from the one that writes CTRL.enable = 1 (+0; the
sequencer sees enable at +1).  A restart (CTRL bit 3) runs the same sequence, counted from its
write, from any state.

| edge | what happens | STATUS.state after it |
|---|---|---|
| +1 | the sequencer sees enable; en_dco = 0, div_rstb = 0; codes loaded (preset start: BAND and FINE; search: band 64, word 16.0) | 1 load |
| +2 | codes loaded the last time; gear back to acquisition; ovf cleared; `div_rstb` rises while the ring is parked (`en_dco` = 0) | 2 divider released |
| +3 | `en_dco` rises: the ring starts | 3 DCO started |
| +5 | `div_rstb` falls with the ring running: preset start, its one aligned divider restart; search, the search's first divider restart (band 64, word 16.0) | 7 divider restarted / 5 band search |
| +6 | `div_rstb` high again; preset start: the loop closes (pi_filter and lock detection run) | 4 loop running / 5 band search |
| +7 | preset start: first filter update (on the detector's decision at the reference rising edge before it) | 4 |

The divider first leaves reset while its clock is static (+2), then is held in reset for
one reference cycle while the ring runs (+5 to +6; docs/failures/phdiv-parked-reset.md).
Released at +6 with the ring running, the first feedback edge comes a fixed time after that reference edge, set by the
DCO period and the divider's delay, as after every search trial.  Until the first update the
codes are those loaded.  Clearing enable returns at once to idle:
`en_dco` and `div_rstb` fall together at the edge that sees enable = 0, `locked` falls at the
same edge, and the codes follow the presets.

## Band search

Binary search of the band with the detector as frequency comparator (the cited dissertation,
Sections 4.2.2 and 4.3.2; rtl/band_search.sv).  Each trial sets its band with the fine word at
16.0 and restarts the feedback divider aligned to the reference: `div_rstb` low at one falling
edge (the ring keeps running), high at the next; the detector's phase then starts near zero
and moves by the period error every reference cycle.  After S settle decisions the comparison
looks at the runs of equal decisions: the second run's value when it is more than twice as
long as the first (the first was the start offset), else the first run's.  It ends at the
second change of the decision or after W decisions.  Trials 64, then 32 or 96, ... (7 bits);
then a half-band check at the slow end of the band found (word 32.0): still fast, the next
band with the fine word at 8.0, else the band found with the word at 24.0.  When every trial
was slow the check is band 0 at its fast end (word 0): still slow, a retry of the start while
SEARCH.R allows one (below), else ovf; else band 0, word 8.0.
At band 127 a check still fast sets ovf.  The last restart (at the band and word found) closes
the loop.  With the defaults the search takes at most 8 (1 + S + W) + 1 = 137 edges, less when
the comparisons end early at large frequency errors.

The comparison cannot resolve a few fine units against the restart's phase offset (up to a DCO
period), so a target close to a band's end may land in the neighbour band.  After a search,
before the first lock, the closed loop corrects that: when the integrator clamps at an end of
the fine range on 16 updates in a row, the band steps by one toward that end (clamped at 32.0:
band + 1 with the word at 8.0; at 0: band - 1 with the word at 24.0), with one more aligned
restart of the divider (STATUS.state 5 for two edges).  A second correction may only go back
the other way (a loop slewing from a start far off can clamp for a while and send the first
one the wrong way); there is no third.

ovf is also set by a clamp of 16 updates in a row that is not corrected: a third one, a second
one the same way, one at band 127 or 0, one after the first lock, or one after a preset start
(the fine word saturates at an end of the band found; a preset start's clamp at 0 before any
lock is first a retry, below).  Once set, ovf stays until a new start
and lock is never claimed: `locked` stays 0 (a lock that was set is lost, and lol is set).

## Retry of a dead start

A ring latched in its common-mode state never starts while `en_dco` is high
(docs/failures/dco-ring-latched-start.md): the divider gives no feedback edge, the detector
says "late" (`up` = 1) at every reference edge.  A search start then ends with every trial
slow and the check at band 0's fast end still slow; a preset start's integrator runs to the
fast end (word 0) and clamps there for 16 updates.  Either, when it would set ovf and fewer
than SEARCH.R retries were used (the preset start's clamp only before the first lock and
before any ovf), is a retry instead: at that edge `en_dco` and `div_rstb` fall, STATUS.state
reads 6 (parked) for one edge and STATUS.retries counts one more, and the start runs again
from load (+1 of the start-up table, counted from the retry's edge): codes loaded, `div_rstb`
rises at +2 with the ring parked, `en_dco` at +3.  The ring is parked for three reference
cycles and the divider held in reset for two (the study found 1 ns of park enough at every
corner and band).  When the retries are spent the start ends as it did before: ovf, lock never
claimed.  No ovf is set at a retry's edge; ovf and the gear are cleared at its load.

A target above the DCO's range (faster than band 0 at word 0) gives the same signature as a
dead ring, so it costs R more searches (with the defaults 137 edges and a few more each) before
ovf; a target below the range (slower than band 127) sets ovf at the first search.  With
SEARCH.R = 0 the logic starts edge for edge as it did without the retry.  A preset start that
never pins at word 0 (the transistor loop bench's) is not changed by it.

## Lock detection

While the loop runs, each window of W reference cycles counts the changes of `up` (the cited
dissertation, Section 4.2.1.3, counts transitions in a window the same way).  A window is
good with at least M changes and no slip (below), poor with fewer than M/2.  Two good windows
in a row set `locked`; two poor windows in a row clear it and, if it was set, set the sticky
`lol`; a single poor window between others, and a window between M/2 and M, hold it.
Open-loop mode, idle and a restart clear `locked` (without lol).

A transition count alone takes a beat faster than about M / (2 W) of the period (runs of
equal decisions shorter than W / M cycles) for lock.  So a frequency check runs beside it, on
the feedback clock `fb`: a 3-bit Gray counter of fb's rising edges, in fb's own domain, is
synchronised into the reference's by two flops, and the difference of successive samples is
the number of feedback edges in a reference cycle.  From the third edge of a closed loop on,
a slip count D adds (edges - 1) at every edge.  A locked loop keeps its feedback edge next to
the reference's rising edge, half a cycle from the sampling edge, and never slips a whole
period: D stays 0 (at most 1 while an edge sits at the sampling edge).  |D| = 2 is a slip: a
phase drift of 1.5 to 2 feedback periods, which a period error e reaches within about
1.5 / |e| + 2 cycles (3 %: 53 cycles; 8 %: 21; 20 %: 10, logic bench).  A slip

* while `locked`: `locked` falls and `lol` rises at that edge;
* before lock: its window and the good window before it do not count, so `locked` is never
  claimed while the check fails; a window that the count alone would call good with a slip in
  it is a beat taken for lock (a band far off frequency): `lol` rises.

A ring that stops while the loop runs gives no feedback edge: W edges in a row without one
(a lock is lost two edges after the stop, by the slip count) are a retry of the start while
SEARCH.R allows (as a dead start, below); once the retries are spent, the pin of the fine word
raises ovf as before.

## fc to the phase divider

`fc[5:0]` crosses to the phase divider's clock as one synchronised load with a request
`fc_req` (all on falling reference edges):

* after reset fc = 0x05 (RATIO's reset), fc_req = 0;
* a RATIO value other than fc's reaches fc at an edge where no handshake runs (the write's
  own edge when the last one is over: cycle n); fc_req toggles at the next edge (n + 1), with
  fc steady for the whole cycle before it;
* fc and fc_req then hold for FC_HOLD = 8 reference cycles (32 ns), within which the divider
  loads the new code; the earliest next change of fc is 8 cycles after the toggle;
* a RATIO write inside that time is kept in the register (RATIO reads it back at once) and
  taken to fc when the hold ends: the last value written always gets through, and fc never
  changes while a load may be under way.

The divider synchronises fc_req through two static flops on its own clock and loads all six
bits at once at its own safe state (the architecture document).

## Fabric-clock ratios

T_fab = T_dco * Nsync * (N23 - nsw * nstep / 8) (the cited dissertation, Section 5.1.2,
Eq. 5.1) with fc[5:4] = Nsync/2 - 1, fc[3] = N23 - 2, fc[2:1] = nsw (at most N23),
fc[0] = nstep - 1.  The table below was generated by `python3 benches/cosim/ratio_table.py`
(do not edit it by hand; tests/test_rtl.py checks it against the script).  Where several codes
give a ratio it lists the one with the fewest phase switchings (nsw), then the smallest Nsync,
then nstep = 1.  Codes with nsw > N23 (0x06, 0x07, 0x16, 0x17, 0x26, 0x27, 0x36, 0x37) are not
valid.

<!-- ratio-table start: generated by benches/cosim/ratio_table.py -->
| ratio (T_fab / T_dco) | f_fab at 4.0 GHz (MHz) | fc | Nsync | N23 | nsw | nstep |
|---|---|---|---|---|---|---|
| 3 | 1333.3 | 0x05 | 2 | 2 | 2 | 2 |
| 3.5 | 1142.9 | 0x03 | 2 | 2 | 1 | 2 |
| 3.75 | 1066.7 | 0x02 | 2 | 2 | 1 | 1 |
| 4 | 1000.0 | 0x00 | 2 | 2 | 0 | 1 |
| 4.5 | 888.9 | 0x0F | 2 | 3 | 3 | 2 |
| 5 | 800.0 | 0x0D | 2 | 3 | 2 | 2 |
| 5.25 | 761.9 | 0x0E | 2 | 3 | 3 | 1 |
| 5.5 | 727.3 | 0x0B | 2 | 3 | 1 | 2 |
| 5.75 | 695.7 | 0x0A | 2 | 3 | 1 | 1 |
| 6 | 666.7 | 0x08 | 2 | 3 | 0 | 1 |
| 7 | 571.4 | 0x13 | 4 | 2 | 1 | 2 |
| 7.5 | 533.3 | 0x12 | 4 | 2 | 1 | 1 |
| 8 | 500.0 | 0x10 | 4 | 2 | 0 | 1 |
| 9 | 444.4 | 0x25 | 6 | 2 | 2 | 2 |
| 10 | 400.0 | 0x1D | 4 | 3 | 2 | 2 |
| 10.5 | 381.0 | 0x23 | 6 | 2 | 1 | 2 |
| 11 | 363.6 | 0x1B | 4 | 3 | 1 | 2 |
| 11.25 | 355.6 | 0x22 | 6 | 2 | 1 | 1 |
| 11.5 | 347.8 | 0x1A | 4 | 3 | 1 | 1 |
| 12 | 333.3 | 0x18 | 4 | 3 | 0 | 1 |
| 13.5 | 296.3 | 0x2F | 6 | 3 | 3 | 2 |
| 14 | 285.7 | 0x33 | 8 | 2 | 1 | 2 |
| 15 | 266.7 | 0x32 | 8 | 2 | 1 | 1 |
| 15.75 | 254.0 | 0x2E | 6 | 3 | 3 | 1 |
| 16 | 250.0 | 0x30 | 8 | 2 | 0 | 1 |
| 16.5 | 242.4 | 0x2B | 6 | 3 | 1 | 2 |
| 17.25 | 231.9 | 0x2A | 6 | 3 | 1 | 1 |
| 18 | 222.2 | 0x28 | 6 | 3 | 0 | 1 |
| 20 | 200.0 | 0x3D | 8 | 3 | 2 | 2 |
| 21 | 190.5 | 0x3E | 8 | 3 | 3 | 1 |
| 22 | 181.8 | 0x3B | 8 | 3 | 1 | 2 |
| 23 | 173.9 | 0x3A | 8 | 3 | 1 | 1 |
| 24 | 166.7 | 0x38 | 8 | 3 | 0 | 1 |
<!-- ratio-table end -->
