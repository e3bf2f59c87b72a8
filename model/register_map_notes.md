<!-- The source text of docs/register_map.md: `make registers` (python3 -m model.gen_registers)
fills the @@...@@ places from model/register_map.py and writes the document.  Edit this file
and the table, not the document. -->
# Asrota register map

The register block of the logic `asrota_ctrl` (rtl/regs.sv): 16 addresses of 16 bits on the
port `reg_addr[3:0] reg_wdata[15:0] reg_we reg_rdata[15:0]`.  A write takes effect on the
falling reference edge (`clk_ref`) at which `reg_we` is high; `reg_rdata` is combinational from
`reg_addr`.  All registers return to their reset values on `rst_n` low (asynchronous, at
once).  The release goes through the logic's reset synchroniser (two flops on the falling
reference edge, `rst_meta` and `rst_sync_n`): the first two falling edges after `rst_n` rises
are still in reset, and a write presented at either is lost; the third is the first edge that
takes a write.
Unused bits read 0 and ignore writes; addresses 0xD to 0xF read 0 and ignore writes.
The tables of this document are generated from the one table in `model/register_map.py`,
which the model, the benches and the tests read, by `make registers`
(`python3 -m model.gen_registers`), which also writes the bring-up code's header
firmware/asrota_regs.h and the logic twin's decode model/register_decode.py from it.
tests/test_register_table.py measures the RTL's decode (every address, the bits of every
field, its access and its reset value, and the fc handshake's hold) by simulating rtl/regs.sv
and asrota_ctrl with Icarus, parses the sequencer's state codes and FC_HOLD from the RTL, and
holds them to the table; it also holds the generated files to the generator's output.

Access: rw read and write; r read only; w1c write 1 to clear; w (open loop) written in
open-loop mode only, reading the value in use; CTRL.restart is a pulse (write 1, reads 0).

@@REGISTER_TABLE@@

Reset values of the whole registers (reg_rdata after reset):

@@RESET_TABLE@@

## Sequencer state codes

STATUS.state reads the sequencer's state (rtl/sequencer.sv's `state_t`; in the bring-up
code's header `ASROTA_STATE_<name>`):

@@STATE_TABLE@@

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

(KP, KI) are GAINACQ's until the first claim of lock, then max(GAIN, GAINACQ >> g) with g = 1
at the claim and one more at every second change of the detector's decision `up` after it (up
to 7): the gains halve once a period of each stage's limit cycle, down to GAIN's (the gear,
one way: a loss of lock does not return to acquisition; a new start does).  With the reset
values: (192, 255) until the claim, then (96, 127) from the claim, (48, 63), (24, 31),
(12, 15) and (6, 7) at the next four second changes, and from the fifth (3, 4): 192 >> 6 = 3
is GAIN.KP and 255 >> 6 = 3 falls under GAIN.KI = 4.  The gear's end (the tracking gains in
force, or g = 7) is the lock flag's condition (Lock detection, below).  Writing GAINACQ equal
to GAIN runs the loop at its tracking gains from its first cycle, and the flag then rises one
edge after the claim (the gear's end is read before the edge, and the gear starts at the
claim).
The gain scheduling holds the kick's
frequency step over the corners: the DCO's fine step in frequency at the lock point scales as
1/(B0 + band) (docs/loop_gains.md).  With the defaults at band 54 (the typical corner's lock
band) the tracking kick is 34/256 unit and the integral step 2/256 unit; with SCHED.off the old
units hold (KP in 1/16 unit, KI in 1/256 unit).  The reset gains are the gains the transistor
loop bench signs off, at which the model's loop bandwidth lies under the specification's
25 MHz: 14.7 / 8.5 / 21.1 MHz at tt / ss / ff, against 34.2 / 20.3 / 44.8 MHz at the earlier
reset (KP 5, KI 4) with the DCO's band cells (model, model.figures.bandwidth_mhz on the block
parameters of the model bench's runs of 2026-12-20 21:27 to 22:10; Loop gains,
"Tracking gains for the band-cell DCO"); 14.61 / 7.82 / 20.78 MHz in the sign-off run of .ci/run
on 01bb967 (2026-12-21 08:22 UTC, model).  The lock window's reset (W 64, M 4) holds the lock of the tracking gains' slow,
noise-driven wander: with W 16, and at ss with W 32, the model's lock runs lost it by the
transition count (docs/failures/rtl-lock-window-tracking-gains.md); the claim has a window of
its own (LOCKCLAIM, reset W 16, M 3), so that lock is claimed 32 cycles after the loop settles
rather than 128.  The acquisition reset (192, 255) and LOCKCLAIM's were chosen on the model's
lock runs (the logic's twin; docs/logic.md, "Lock, loss of lock and the gear").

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
and lock is never claimed: the claim and `locked` stay 0 (a lock that was set is lost, and
lol is set).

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

## Standby

A standby that keeps its codes and restarts at the stored lock point (rtl/sequencer.sv's
header).  CTRL.standby = 1 asks for it; the sequencer sees the bit one edge after its write,
as it sees enable, and takes it only in the running state (4, closed or open loop): written
in another state it waits until the start reaches that state.  Counted in falling reference
edges from the edge that sees standby = 1 (+0):

| edge | what happens | STATUS.state after it |
|---|---|---|
| +0 | `div_rstb` falls with the ring running (`en_dco` stays 1); the filter and lock detection stop (`locked` falls, lol kept); STATUS.fallback cleared | 8 standby, divider held (HOLD) |
| +1 | the ring runs on with the divider in reset | 8 |
| +2 | `en_dco` falls: the ring parks | 9 standby, ring parked (STANDBY) |

The divider is held in reset for two reference cycles (8 ns) with the ring running, so it
takes its reset in its output's low phase (at most 3.25 ns away at ratio 24) and the fabric
clock stops low with no short phase; then the ring parks.  Once taken the entry completes
(states 8, then 9) even if standby is cleared meanwhile, and the wake follows at once.  In
states 8 and 9 (STATUS.standby = 1) the band, the fine word, the integrator, the gear (its
stage too), ovf, the delta-sigma's accumulator and outputs and fc are kept, nothing is
loaded, and an open-loop TUNE or FINEWORD write is ignored.  fc: `div_rstb` is low, so fc
holds as at any divider reset (fc to the phase divider, below); a RATIO write in standby
reads back at once and goes out FC_HOLD cycles after the wake's last release (+4 below).

The wake: CTRL.standby = 0, counted from the edge that sees it (+0):

| edge | what happens | STATUS.state after it |
|---|---|---|
| +0 | `div_rstb` rises with the ring parked; STATUS.retries cleared; the gear back at its first stage (max(GAIN, GAINACQ >> 1), halving at every second change of the decision to GAIN's) unless SCHED.wake_trk keeps the stored gear | 2 divider released |
| +1 | `en_dco` rises: the ring starts | 3 DCO started |
| +3 | `div_rstb` falls with the ring running (the preset start's aligned restart) | 7 divider restarted |
| +4 | `div_rstb` high again: the loop closes from the stored codes | 4 loop running |
| +5 | first filter update | 4 |

No load and no band search: the path of a preset start without its load.  Until it claims
lock the wake is watched; it falls back to a band search (as CTRL.restart, with a band search
whatever CTRL.preset says; STATUS.fallback = 1) at the first closed-loop edge where lol is
set, ovf is high, the integrator pins at an end of the fine range (16 clamped updates), or
WAKE_CLAIMS = @@WAKE_CLAIMS@@ claim windows (LOCKCLAIM.W edges each) of the closed loop have
passed without a claim (at the next edge: with the reset W 16, at +69).  The fallback
sets no ovf; STATUS.fallback stays 1 until a new start (enable, CTRL.restart) or the next
standby entry.  A ring that stops after the wake (no feedback edge over a lock window) is
retried as at a start while SEARCH.R allows, but from the divider's release (state 6, then 2)
with the codes as they are, not from load.  In open-loop mode the watch waits until the loop
is closed.  Clearing enable returns to idle from standby as from any state (the codes then
follow the presets); CTRL.restart starts again from load.

## Lock detection

While the loop runs, two windows count the changes of `up` (the cited dissertation, Section
4.2.1.3, counts transitions in a window the same way), each from the edge the loop closes and
each restarting at its own end:

* the **claim window**, LOCKCLAIM.W reference cycles (reset 16), claims lock.  It is good with
  at least LOCKCLAIM.M changes (reset 3) and no slip (below).  Two good claim windows in a row
  set the claim (and start the gear).  Once the claim is set the claim windows matter no more
  until it is lost.
* the **lock window**, LOCKWIN.W cycles (reset 64), loses lock.  It is poor with fewer than
  LOCKWIN.M / 2 changes (reset M 4: at most one).  Two poor lock windows in a row, the first
  ending while the claim stands, clear it and set the sticky `lol`; a single poor window
  between others, and a window of M/2 changes or more, hold it.

STATUS.locked, the lock flag, is the claim with the gear at its end: a register that takes, at
each edge, the claim after the edge and the gear's end before it (the filter at GAIN's gains,
or the gear's last stage).  It rises one edge after the gear's last step, or with the claim
where the gear reached its end before the claim's edge (a claim after a lost one, or after a
wake), and one edge after a start's first claim where GAINACQ is no larger than GAIN; it falls
with the claim.  So the flag never stands while
the filter still runs gains above GAIN, whose limit cycle steps the output's phase by many
picoseconds a reference cycle.  With the resets the claim comes two claim windows (32 cycles)
after the loop settles and the flag 19 to 56 cycles after the claim (the model's lock runs and
preset starts at the three corners, the gear's five steps); the long lock window holds a locked loop's slow limit cycle at the tracking gains.
With LOCKCLAIM equal to LOCKWIN the two windows are one.  Open-loop mode, idle and a restart
clear the claim and the flag (without lol).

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

* while the claim stands: the claim and `locked` fall and `lol` rises at that edge;
* before the claim: its claim window and the good claim window before it do not count, so lock
  is never claimed while the check fails; a claim window or a lock window that the count
  alone would call good (at least its M changes) with a slip in it is a beat taken for lock
  (a band far off frequency): `lol` rises at that window's end.

A beat whose decisions run L cycles slips every 4 L cycles or so (two slips of a period make
the check trip); a claim needs two good claim windows free of a slip, 2 W cycles, and a claim
window counts about W / L changes.  With M = 3 no beat with a good count leaves two claim
windows in a row free of a slip; with M = 2 a beat of runs of 8 to 10 cycles can (LOCKCLAIM.M's
text above).

A ring that stops while the loop runs gives no feedback edge: W edges in a row without one
(a lock is lost two edges after the stop, by the slip count) are a retry of the start while
SEARCH.R allows (as a dead start, below); once the retries are spent, the pin of the fine word
raises ovf as before.

## fc to the phase divider

`fc[5:0]` crosses to the phase divider's clock as one synchronised load with a request
`fc_req` (all on falling reference edges):

* after reset fc = @@FC_RESET@@ (RATIO's reset), fc_req = 0;
* a RATIO value other than fc's reaches fc at an edge where no handshake runs and the divider
  is not held (below) (the write's own edge when the last one is over: cycle n); fc_req
  toggles at the next edge (n + 1), with fc steady for the whole cycle before it;
* fc and fc_req then hold for FC_HOLD = @@FC_HOLD@@ reference cycles (@@FC_HOLD_NS@@ ns),
  within which the divider loads the new code; the earliest next change of fc is @@FC_HOLD@@
  cycles after the toggle;
* a RATIO write inside that time is kept in the register (RATIO reads it back at once) and
  taken to fc when the hold ends: the last value written always gets through, and fc never
  changes while a load may be under way.
* the divider's reset (`div_rstb` low: idle, a start, each band-search trial, the band
  correction, a retry): at the edge where div_rstb falls fc_req is cleared to 0 (the taken
  reset clears the divider's request synchroniser, and its code latches take fc at the pins),
  and a handshake under way ends there; fc holds while div_rstb is low and for FC_HOLD cycles
  after the edge r where it rises (fc may change at r + @@FC_HOLD@@ at the earliest), so no
  reload follows the release.  A RATIO write in that time, at r too, reads back at once and
  goes to fc by the handshake above when the hold ends.
* STATUS.fc_busy is 1 while a handshake or a hold is pending (a RATIO value not yet out, the
  toggle due, the hold counting, the divider in reset or inside the hold after its release);
  when it reads 0, a RATIO write at the next access reaches fc at its own edge.  The bring-up
  code writes RATIO only once it reads 0, and waits for it again after the write (bounded,
  docs/firmware.md).

The divider synchronises fc_req through two static flops on its own clock and loads all six
bits at once at its own safe state (the architecture document).

## Fabric-clock ratios

T_fab = T_dco * Nsync * (N23 - nsw * nstep / 8) (the cited dissertation, Section 5.1.2,
Eq. 5.1) with fc[5:4] = Nsync/2 - 1, fc[3] = N23 - 2, fc[2:1] = nsw (at most N23),
fc[0] = nstep - 1.  The table below is generated from the table's 33 ratios (the bring-up
code's header holds them as `ASROTA_RATIO_TABLE`, the ratio in eighths and the code).  Where
several codes give a ratio it lists the one with the fewest phase switchings (nsw), then the
smallest Nsync, then nstep = 1 (model/register_map.py checks its rows against these rules at
import).  Codes with nsw > N23 (@@INVALID_FC@@) are not valid.

@@RATIO_TABLE@@
