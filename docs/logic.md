# Asrota's logic

`asrota_ctrl` (rtl/) is the digital half of the bang-bang loop: a synthesisable SystemVerilog
design, one module a file, every flop on the falling edge of the reference (`negedge clk_ref`)
with an asynchronous active-low reset.  The register map (docs/register_map.md) is its
programming interface; the gains and their scheduling are in docs/loop_gains.md.

| module | file | what it does |
|---|---|---|
| `regs` | rtl/regs.sv | the register block (13 registers) and the fc handshake to the phase divider (fc, fc_req, FC_HOLD) |
| `sequencer` | rtl/sequencer.sv | start-up: presets or search start, divider released while the ring is parked, ring started one edge later, band search or (preset start) one divider restart with the ring running, closed loop; retry of a dead start; standby and its wake at the stored codes, the wake's watch and its fallback to a band search; restart, open loop, disable |
| `band_search` | rtl/band_search.sv | binary search of the band with the detector as frequency comparator after an aligned restart of the divider, half-band check, one closed-loop band correction, the ovf flag |
| `pi_filter` | rtl/pi_filter.sv | proportional-integral filter on the detector's decision, gains scheduled by band, saturation, the "pinned" flag |
| `dsm` | rtl/dsm.sv | first-order delta-sigma of the fine word in half units: thermometer L >> 1 and the dithered half unit L & 1; held in standby |
| `fb_count` | rtl/fb_count.sv | the feedback clock's rising edges: a 3-bit Gray counter on fb, two synchroniser flops on clk_ref, the edges of each reference cycle |
| `lock_detect` | rtl/lock_detect.sv | lock claimed on claim windows and lost on lock windows of the detector's transitions (`claimed`), the lock flag `locked` (the claim with the gear at its end), sticky loss of lock (and its set event, `lol_set`, for the wake's watch), the frequency check (slip count on fb's edges, a stopped ring), the one-way gear and its stages (a step at every second change of the decision), a wake's gear of the proportional gain alone (`pgear`) |
| `asrota_ctrl` | rtl/asrota_ctrl.sv | the top: the reset synchroniser, the gear's gains and their end (`at_track`, the lock flag's condition), the scheduling factor, the fine word's load multiplexer |

Each module's header gives its equations and the section of the cited dissertation (Hoeppner,
Clock Generator Circuits for Low-Power Heterogeneous Multiprocessor Systems-on-Chip) it
follows: 4.1.3 (filter and delta-sigma), 4.1.5.1 (gear shifting), 4.1.5.4 (restart at a known
phase), 4.2.1.3 (lock detection), 4.2.2 and 4.3.2 (coarse lock-in by binary frequency
search with the detector).

## Reset

`rst_n` comes from the host, asynchronous to `clk_ref`.  asrota_ctrl passes it through a reset
synchroniser, two flops on the falling reference edge cleared asynchronously by `rst_n` with
D = 1 (`rst_meta`, then `rst_sync_n`; the flow constrains them by these names), and every
module's reset is `rst_sync_n`: asserted at once without a clock, released on `clk_ref` two
falling edges after `rst_n` rises, so the release no longer reaches some 300 flops straight
from the host, and `rst_meta` has a reference cycle to settle when the release meets its edge.
The first two falling edges after the release are still in reset (a register write there is
lost), the third is the logic's first (the twin's `reset()` starts there;
`reset(synchroniser=True)` starts at the release, edge for edge as the RTL).  What moved with
it: every testbench that releases `rst_n` and then writes or counts cycles now clocks the two
edges first (tests/test_rtl.py's asrota_ctrl benches, tests/test_logic_twin.py's trace runner,
tests/test_register_table.py's asrota_ctrl stage, the logic bench's cocotb cases), so their
cycle counts and known answers are unchanged; the co-simulation wrapper counts its write
cycles from `rst_sync_n` (benches/cosim/asrota_cosim.sv) and the smoke deck releases `rst_n`
8 ns earlier, so its times are unchanged.  tests/test_rtl.py `test_reset_synchroniser` and the
twin test's `test_known_reset_synchroniser_edges` hold the two lost edges and the assertion
at once.

## fc and the divider's reset

A taken divider reset clears the phase divider's request synchroniser (S1 to S3) and opens its
code latches, which take `fc` at the pins; its release is asynchronous (circuits/syncdiv.sp).
So regs (rtl/regs.sv) clears `fc_req` to 0 at the edge where `div_rstb` falls (the sequencer
gives that edge's next value, `rstb_d`), holds `fc` while `div_rstb` is low and for FC_HOLD = 8
cycles after the edge r where it rises (fc may change at r + 8), and keeps a RATIO write of
that time in the register (it reads back at once) for a normal handshake at the hold's end:
no reload follows a release, and the last value written gets through whole, also when it is
written during a band search, whose trials pulse `div_rstb` every few edges (it goes out
FC_HOLD cycles after the search's last release).  STATUS.fc_busy (bit 10) reads 1 while a
handshake, a hold or a divider reset is pending; the bring-up code sets a ratio only once it
reads 0 (docs/firmware.md).  Known answers (tests/test_logic_twin.py, on the RTL and the twin):
a write on the very edge that releases `div_rstb` (fc at r + 8, one toggle at r + 9), and one
during a band search's trials (fc_req, 1 from a handshake before, cleared at the restart's
edge; the write out once, whole, FC_HOLD cycles after the search's last release); each fails
on a copy of the RTL and the twin with the old behaviour (no clear, no hold; run 2026-12-22
on a scratch copy, the three fc known answers failed there).

## Start and band search

From CTRL.enable (CTRL.preset = 0) the sequencer parks the ring, releases the divider, starts
the ring one edge later, and hands over to `band_search` at edge +5.  A preset start
(CTRL.preset = 1) instead restarts the divider once with the ring running at +5 (div_rstb low,
STATUS.state 7) and closes the loop at +6, where div_rstb rises again, so that the first
feedback edge comes from a running ring as after every search trial, not from the ring's start
transient (docs/failures/phdiv-parked-reset.md).  Each trial restarts the
divider with the ring running (div_rstb low one edge, high the next); the divider's first
feedback edge then comes about eight DCO periods after the release, near the next rising
reference edge, offset by up to a DCO period (the ring's phase at the release) plus the
divider's delay, and the detector's phase moves by 16 times the period error a cycle (the
dissertation's Eq. 4.28).  Two things shape the comparison:

* **the phase wraps.**  At a large frequency error the detector's phase passes half a
  reference period within a few cycles and its decisions then alternate in runs of equal
  length, which carry no sign: a majority over a fixed window is wrong about half the time
  there (docs/failures/rtl-search-majority-wrap.md).  The comparison therefore weighs the
  first two runs of decisions only: the second run's value when it is more than twice as long
  as the first (the first was the start offset), else the first run's; it ends at the second
  change of the decision or after SEARCH.W decisions.  A large error ends a comparison in two
  or three cycles.
* **the offset limits the resolution.**  Against an offset of up to a DCO period the
  comparison resolves about 0.3 to 1 band in 16 decisions, not a few fine units; a target
  close to the end of a band's fine range may land in the neighbour band.  After the half-band
  check (which picks the band and starts the fine word at 8.0 or 24.0) the closed loop
  corrects that: if the integrator pins at an end of the fine range before the first lock, the
  band steps by one toward it; a second step may only go back (a slew from a far start can
  clamp the integrator for a while and send the first step the wrong way)
  (docs/failures/rtl-search-band-edge.md).

ovf (STATUS bit 2) rises when the search runs off band 0 or band 127, or when the integrator
pins at an end of the fine range and no correction is left; while it is set, lock is never
claimed.  Off band 0 and a preset start's pin at word 0 raise it only after the retries
(below).

## Retry of a dead start

The ring can latch in its common-mode state, p(k) = p(k + 4), and it then stays there while
en_dco is high, at every corner and band (docs/failures/dco-ring-latched-start.md); parking it
(en_dco low, 1 ns or more) and starting it again always started it in that study.  The logic
sees only `up`: a latched ring gives no feedback edge, fb stays low and the detector says
"late" every cycle.  That shows as

* a search start whose every trial is slow and whose check at band 0's fast end (word 0) is
  still slow (band_search's `dead`), or
* a preset start whose integrator runs to the fast end (word 0) and pins there (16 clamped
  updates), before the first lock and before any ovf.

Each of these, while fewer than SEARCH.R (reset 1, 0 to 3) retries were used, is a retry: the
sequencer sets no ovf, drops en_dco and div_rstb at that edge, parks one edge (STATUS.state 6)
and runs the start again from LOAD: the codes loaded again, div_rstb up with the ring parked,
en_dco one edge later, so the ring is parked for three reference cycles (12 ns) and the
divider held in reset for two.  STATUS.retries (bits 9:8) counts the retries of this start; a
new start (enable, CTRL.restart) clears it.  When the retries are spent the start ends as it
did before: ovf, lock never claimed.  A target above the DCO's range gives the same signature
as a dead ring and costs R more starts (some 140 edges each for a search) before its ovf; a
target below it sets ovf at once; a pin at the slow end (32.0), a pin after a lock and the
band corrections are as before.  With SEARCH.R = 0 the logic is edge for edge the one without
the retry; the transistor loop bench's preset start never pins at word 0 and is the same
with the reset R = 1.

A ring that stops while the loop runs (after a lock as well) is seen on the feedback clock
`fb`: no feedback edge on a whole lock window (LOCKWIN.W edges, from the third edge of the
closed loop) is the same retry while retries are left (the lock is lost, lol set, two edges
after the stop by the frequency check, below).  The preset start's dead ring is seen this way
too, W + 2 edges after the loop closes, before its integrator pins.  Once the retries are
spent a stopped ring ends as before: the pin at word 0 raises ovf.  Not covered: a dead ring
in open-loop mode (nothing runs there).  On transistors (`make latched-start`, tt only,
2026-12-21, schematic, docs/failures/dco-ring-latched-start.md, "The retry on transistors"): a
preset start that met the ring latched in its common-mode state was parked by this retry at
cycle 20 (fb_dead), restarted at cycle 23, and the loop locked 94 ns after the restart.

## Standby

The specification's "a standby state that keeps its codes and restarts at the stored lock
point", as built (rtl/sequencer.sv's header; the register map's "Standby" gives the edges):
CTRL.standby (bit 4) asks for it, STATUS.standby (bit 12) reads 1 in the two standby states
HOLD (8) and STANDBY (9), STATUS.fallback (bit 13) says that the last wake fell back to a band
search; STATUS.state is 4 bits wide ([7:4]) and the gear moved from bit 7 to bit 11.  No new
port: standby is a register field.

* **Entry.**  Only from RUN (closed or open loop): a standby written in another state waits.
  At the edge in RUN that sees it `div_rstb` falls with the ring running and the loop stops
  (`run` is low at every RUN edge that sees standby, so no filter update, pin, fb_dead or band
  correction meets the entry: a disable or a restart at that edge wins, nothing else can);
  HOLD lasts two edges (8 ns: the phase divider takes its reset in clk_fab's low phase, at most
  3.25 ns away at ratio 24, so clk_fab stops low with no short phase); at the edge that
  leaves it `en_dco` falls.  Once taken the entry completes even if standby is cleared, and the
  wake then follows at once.
* **Kept.**  The band, the fine word, the integrator, the gear (`trk` and its stage), ovf, the
  delta-sigma's accumulator and outputs (dsm's new `hold`, from the first HOLD edge: the edge
  of the entry itself still dithers the held word) and fc.  No code is loaded; band_search is
  idle in standby (its correction allowance cleared, so a wake never corrects the band: a pin
  after a wake is the watch's fallback); open-loop TUNE and FINEWORD writes are ignored in
  standby (a choice: the stored point stays what it was; write them after the wake).  fc: the
  divider is held, so fc holds as at any reset; a RATIO write in standby goes out FC_HOLD
  cycles after the wake's last release (ALIGN's), and a change pending at the entry lands as
  at any reset (fc at the pins, fc_req cleared, no reload after the wake).
* **Wake.**  At the edge in STANDBY that sees standby = 0: RELEASE (div_rstb high, ring
  parked; STATUS.retries cleared), START (en_dco high, two edges), ALIGN (the divider
  restarted with the ring running), RUN: the preset start's path without its LOAD and with no
  band search, the loop running from the stored codes.  At the wake's edge the gear goes back
  to its first stage for the proportional gain alone (lock_detect's `regear`: gstage 1 with
  trk kept, and `pgear` set until the next new start): KP = max(GAIN.KP, GAINACQ.KP >> g),
  halving at every second change of the decision from the first closed-loop edge down to
  GAIN.KP, while KI stays GAIN.KI; unless SCHED.wake_trk (bit 9) keeps the stored gear, the
  tracking gains at once.  The reason: the restart's first error is the ring's restart phase
  against the reference (+23 to +105 ps in the model's wake runs of 2026-12-22), which the
  tracking gains alone did not claim within the watch at any corner
  (docs/failures/wake-at-tracking-gains.md); the stored word still holds the frequency, so the
  pull-in needs the proportional kick only, and an integral staged with it ran a unit or two
  off the stored word and kept the gear's last stages waiting for the decision to turn
  (docs/failures/lock-flag-at-acquisition-gains.md, "Lock flag raised while the gear still ran
  the acquisition gains").  From the edge that sees standby = 0: the loop closes at +4, its
  first update at +5; with the reset LOCKCLAIM (16 / 3) the earliest claim is at +36, 144 ns
  after the edge (+4 and two claim windows), and the lock flag rises with it when the gear has
  reached its end by then (else one edge after the gear's last step).
* **Watch and fallback.**  Until the wake's claim, at every closed-loop edge with the claim
  low, a fallback when lock_detect sets lol at this edge (`lol_set`, its set event: a lol left high
  from before the standby does not count, a new set does), ovf is high, the integrator pins
  at an end of the fine range, or WAKE_CLAIMS = 4 claim windows (4 x LOCKCLAIM.W edges) of
  the closed loop have passed without the claim (at the next edge, so a lock claimed at the
  fourth window's end still counts).  The watch ends at the claim; the flag follows at the
  gear's end.  The fallback is CTRL.restart with a band search
  whatever CTRL.preset says (an internal flag cleared by the next new start, a disable or a
  restart): LOAD, en_dco and div_rstb low, STATUS.fallback 1 (until a new start or the next
  standby entry), and no ovf at that edge (band_search sees it as a retry; the LOAD clears ovf
  anyway).  In open-loop mode the watch waits and runs once the loop is closed.
* **Retry after a wake.**  A dead preset start's retry (the pin at word 0 before a lock) is
  not taken while a wake is watched: that pin is the fallback.  A ring that stops (fb_dead) is
  retried while SEARCH.R allows: PARK, then RELEASE instead of LOAD, the codes as the retry's
  edge left them (no shadow copy of the stored point: at the tracking gains the loop moves the
  word by at most a lock window of integral steps, some half a fine unit), so en_dco is low for
  two cycles and div_rstb for one, more than the 1 ns park of the study.  With the resets
  (LOCKWIN.W 64, LOCKCLAIM.W 16) the watch's 64 edges end before the empty window's 66, so a
  ring dead at the wake falls back first; the retry path runs with a shorter lock window
  (tests/test_logic_twin.py, LOCKWIN.W 16).
* **Disable, restart.**  enable low returns to idle from standby as from any state (the codes
  then follow the presets), CTRL.restart starts again from LOAD; both clear the wake's watch
  and the fallback's search flag.

Tests (`make test` on the tree of 74bf4fa, 2026-12-24 09:35 UTC: 961 passed, 1 listed miss;
pytest with Icarus, the RTL and the twin): tests/test_rtl.py
`test_standby_entry_wake_and_fallback` (tb_standby, 16 checks on the RTL with its internal
registers) and tests/test_logic_twin.py's standby known answers (the same timelines on the RTL
and the twin edge for edge, the integrator and the modulator's accumulator compared too): the
entry (HOLD at +1 and +2 from the write, STANDBY from +3, div_rstb low at +1, en_dco at +3,
the flag low from +1), the codes, integrator, gear (its last stage, GAIN's reset 3 / 4) and
modulator kept, the wake (RELEASE, START, START, ALIGN, RUN at +1 to +5 from its write; no
LOAD, no search trial); the wake's gear from its edge (cycle 121 of the timeline): the
proportional gain at its first stage, KP 96, halving at every second change of `up` from the
first closed-loop edge (126; up changing at every edge): 48 at 127, 24 at 129, 12 at 131, 6 at
133, 3 from 135, and the integral gain GAIN.KI = 4 at every stage (the integrator stepping by
2 LSB an edge about the stored 4096); the claim at the wake's +37 from its write (cycle 157)
finding the gear at its end, so the flag rises with it; with SCHED.wake_trk set the second
wake keeping the stored gear (3 / 4); fc (a change pending at the entry out at the pins,
fc_req cleared, a RATIO write in standby out at the wake's ALIGN release + 8, one toggle); a
second wake with up constant at the stored gear: no claim in 64 closed-loop edges, the
fallback at the 65th (pgear cleared with the gear at the fallback's load), a band search
although CTRL.preset is 1; a wake before any lock whose integrator pins at its 16th clamp
(edge 64): a fallback, no retry, no ovf; STATUS.fallback cleared by a restart and by the next
entry; standby written in idle and during a start waiting for RUN; open-loop writes ignored,
restart and disable in standby; a ring that stops after a wake retried from the release (the
wake's KP 96 and KI 4 held with up never changing, the watch's fallback 64 closed-loop edges
after the retry's RUN).  The known answer wake_gear (The Python twin, below) follows a wake
with a new start, whose claim stages both gains again.  The plant stimulus of the
RTL-against-twin test has a standby whose wake locks again and one after a 12 ps step in
standby whose wake falls back on lol (a beat) and locks after the search.  The model's wake
figures are in docs/model.md ("Standby and wake"), the logic bench's below ("The logic bench's
standby cases"), the transistor wake run in docs/loop.md ("Standby and wake on transistors").

## Lock, loss of lock and the gear

Lock detection counts the detector's changes in two windows, each restarting at its own end
from the edge the loop closes (model/register_map.py, LOCKCLAIM and LOCKWIN):

* the **claim window**, LOCKCLAIM.W cycles (reset 16) with at least LOCKCLAIM.M changes
  (reset 3) and no slip of the frequency check (below), is good; two good claim windows in a
  row set the claim (lock_detect's `claimed`) and start the gear.  While the claim is set the
  claim windows matter no more.
* the **lock window**, LOCKWIN.W cycles (reset 64): fewer than LOCKWIN.M / 2 changes (reset
  M 4) is poor; two poor lock windows in a row, the first ending while the claim stands,
  clear it and set the sticky `lol`.  Its length is also the frequency check's empty window
  (fb_dead).

The **lock flag** (STATUS.locked, the `locked` port) is the claim with the gear at its end: a
register that takes, at each edge, the claim after the edge and asrota_ctrl's `at_track`
before it (the filter at GAIN's gains, or the gear's last stage).  It rises one edge after the
gear's last step, or with the claim where the gear reached its end before the claim's edge
(a claim after a lost one, or after a wake), and one edge after a start's first claim where
GAINACQ is no larger than GAIN (the gear starts at that claim); it falls with the claim.  So the
flag never stands while the filter runs gains above GAIN: raised at the claim, while the gear
still ran GAINACQ's gains halved once (96 / 127), the flag stood for a microsecond with the
output's deterministic jitter at 29.6 / 35.6 / 34.2 ps p-p at tt / ss / ff in the model of the
loop bench's run from the resets (the twin of c53c44a, the logic before this one), where the
flag at the gear's end gives 2.14 / 2.59 / 1.19 ps (the twin of 74bf4fa); model, the block
tables of tests/cases, noiseless, 2026-12-24 (docs/failures/lock-flag-at-acquisition-gains.md,
"Lock flag raised while the gear still ran the acquisition gains").  With the resets the claim
comes two claim windows (32 cycles) after the loop settles and the flag 19 to 56 cycles after
the claim (the model with the twin of 74bf4fa, 2026-12-24: the 24 lock runs and 40 noiseless
preset starts a corner at the three corners, the runs of that note).

A lock window of 16 loses the lock of the tracking gains' slow limit cycle
(docs/failures/rtl-lock-window-tracking-gains.md), so the long window loses lock and the claim
has its own short one: lock is claimed 32 cycles after the loop settles rather than 128.  With
LOCKCLAIM written equal to LOCKWIN the two windows are one.  The transistor loop bench
(benches/loop.py; docs/loop.md, "What the run does") makes two runs a corner: the step run
writes GAINACQ equal to GAIN (3 / 4, so the filter runs the tracking gains from its first
update and the flag rises one edge after the claim), LOCKCLAIM 4 / 1 and LOCKWIN 10 / 2
(`register_writes`); the run from the resets writes BAND and CTRL only, every gain, window and
FINE register at its reset (`register_writes_resets`).

The gear is one way: acquisition gains (GAINACQ, reset KP 192, KI 255) until the first claim;
from it max(GAIN, GAINACQ >> g), g = 1 at the claim and one more at every second change of the
detector's decision `up` after it (lock_detect's `gstage`, up to 7), whatever the claim does
after, until a new start.  With the resets: (96, 127) from the claim, then (48, 63), (24, 31),
(12, 15), (6, 7) and (3, 4) at the next five second changes: 192 >> 6 = 3 is GAIN.KP and
255 >> 6 = 3 falls under GAIN.KI = 4, so five steps reach GAIN's.  Two changes of `up` are one
period of a stage's limit cycle: the phase error has crossed zero both ways at that stage's
gains, so the integral has come back about the lock word, and the next stage, half the kick,
starts from an offset it pulls in (rtl/lock_detect.sv's header).  The two-way gear lost lock
at tt right after the shift (docs/failures/loop-gear-exit-lock-lost.md), and a single step
from acquisition to tracking left the integral up to a unit off
(docs/failures/loop-gear-shift-bias.md).  A wake from standby re-enters the gear for the
proportional gain alone (Standby, above).  Writing GAINACQ equal to GAIN runs the loop at the
tracking gains from its first cycle.

The resets of GAINACQ and LOCKCLAIM were chosen on the model's lock runs of the logic before
this one (the flag at the claim, the gear stepped at each lock window's end; its claim was
this one's; model.figures.lock_runs: 24 distinct search starts a corner, every
noise source on, the logic's twin with the registers as given, the 1x block tables of
tests/cases as they were then and the 2x ss block parameters of the model bench's run below;
2026-12-22): worst lock_us over the 24 starts, in us,

| LOCKCLAIM W / M | GAINACQ KP / KI | tt 1x | ss 1x | ff 1x | ss 2x |
|---|---|---|---|---|---|
| 64 / 4 (one window) | 96 / 128 | 1.264 | 1.244 | 1.268 | 2.020 |
| 16 / 2 | 96 / 128 | 0.944 | 1.052 | 0.884 | 1.636 |
| 16 / 3 | 96 / 128 | 0.944 | 1.052 | 0.884 | 1.636 |
| 16 / 2 | 192 / 255 | 0.700 | 0.744 | 0.712 | 0.968 |
| **16 / 3 (reset)** | **192 / 255 (reset)** | **0.700** | **0.748** | **0.712** | **0.968** |
| 16 / 3 | 128 / 192 | 0.752 | 0.796 | 0.776 | 1.196 |
| 16 / 3 | 192 / 192 | 0.700 | 0.748 | 0.712 | 1.044 |
| 16 / 3 | 128 / 255 | 0.764 | 0.796 | 0.776 | 1.088 |
| 16 / 3 | 255 / 192 | 0.748 | 0.740 | 0.788 | 0.996 |
| 16 / 3 | 255 / 255 | 0.752 | 0.748 | 0.780 | 0.904 |

192 / 255 was the fastest at every 1x corner and under 1 us at ss 2x; no start ended in ovf,
and with the resets none raised lol or lost its flag after raising it (the 24 starts at each
corner and at ss 2x).  The table was not run again on this logic.  M = 3 rather than 2: a beat
whose decisions run L cycles trips the check every 4 L cycles or so (two slips of a period),
and two good claim windows in a row hold 2 M changes in 32 cycles (runs of at most
31 / (2 M - 1) cycles: 10 with M = 2, 6 with M = 3) and no trip (4 L more than about 32).  With
M = 2 a beat of runs of 8 to 10 cycles (a period error of 5 to 6 %) can leave two claim windows
in a row good between its slips: in twin runs of a synthetic beat (up toggling every L cycles,
one feedback edge missing every 2 L, every phase of both, 600 cycles; 2026-12-22, the claim as
it is now) it was claimed in 16 of 128, 98 of 162 and 44 of 200 phase pairs at L = 8, 9 and 10,
for a cycle or more, which starts the gear's stages, before its next slip drops it with lol;
with M = 3 at no L from 3 to 16.  M = 3 cost 4 ns at ss 1x in the table.
tests/test_logic_twin.py holds one such beat (runs of 9) as a known answer: claimed at cycles
73 and 217 with M = 2 (the flag at 217 alone, where the gear, stepping on since 73, has
reached its end), never with the reset.

lock_us (model and logic bench) counts from the cycle both the flag is high and the detector's
error within the lock rows' 20 ps.  The bring-up code claims lock on the flag read high, with
ovf low, over two lock windows from its first high read (docs/firmware.md, "API", the lock
claim); in its sweep through the shim (1086 claims, 2026-12-24, the twin around the model at
the three corners) the detector's error over a claim's reads reached at most 15.0 ps.

Lock time at the resets (model, the logic's twin of 74bf4fa; `model.figures.lock_us` on the
block tables of tests/cases, 2026-12-24 09:39 UTC): lock_us **0.816 / 0.772 / 0.908 us** at
tt / ss / ff at the stated wire loads, against the target of at most 1 us at every corner (met at all
three; the specification's limit is 2 us); the logic before this one gave 0.684 / 0.608 / 0.804
on the same tables (the flag at the claim).  In the same lock runs (24 starts a corner, a run
of 2026-12-24 09:42 UTC on 74bf4fa) the flag rose 172 to 227 cycles after enable, no run
raised lol or ovf, and no flag fell after its rise.  bandwidth_mhz on the same tables
(`model.figures.bandwidth_mhz`, 2026-12-24 09:40 UTC on 74bf4fa): 12.80 / 7.98 / 14.61 MHz;
jitter_rms_ps (`model.figures.jitter_rms_ps`, the worst over eight lock words, 2026-12-24
09:41 to 09:43 UTC on 74bf4fa, an estimate from simulated noise): 1.486 / 2.535 / 1.266 ps.
With every wire load doubled the lock time was not run on this logic; on the logic before the
claim windows and on the tables of then it was 2.020 us at ss (docs/failures/model-lock-2x.md),
and 0.968 us with the claim windows (the model bench on e7e5dc8, `signoff sim
signoff/asrota.toml -D wires=2 model --corner ss_0p665_100c`, 2026-12-22 09:32 to 09:39 UTC,
the flag at the claim).

Limit of any transition count: a frequency error e beyond the loop's reach makes the detector
beat, with runs of about 1 / (2 |e|) cycles (e the DCO's relative period error).  Runs longer
than about W / (M/2) cycles give poor lock windows and a loss of lock; a faster beat gives as
many changes as a locked loop and is taken for lock (docs/failures/rtl-lol-beat.md).  So a
frequency check runs beside the count, on the feedback clock `fb` (div16's output):

* `fb_count`: a 3-bit Gray counter of fb's rising edges in fb's own domain, two flops on the
  falling reference edge (a sample that meets a change is the old or the new count), and the
  last count: the difference is the feedback edges of one reference cycle, two cycles late.
* the slip count D (lock_detect): from the third edge of a closed loop (the first two see the
  count from before the divider's release), D += edges - 1 each edge.  A locked loop keeps its
  feedback edge next to the reference's rising edge, half a cycle from the sampling edge, so
  every cycle has one edge and D stays 0; an edge at the sampling edge (a phase error of half
  a period) makes it +-1 for a while.  |D| = 2 is a trip (D starts again from 0): the phase has
  moved by 1.5 to 2 feedback periods, which a locked loop never does.  There is no window: a
  period error e trips within about 1.5 / |e| + 2 cycles, whatever its size.
* a trip while the claim stands drops it (and the flag with it) and sets lol at that edge;
  before the claim it spoils its claim window and the good claim window before it (the claim
  needs two fresh good claim windows), so lock is never claimed while the check fails; and
  where the transition count alone would have called a claim window or a lock window with the
  trip in it good (at least its M changes: a beat taken for lock, as in a band far off
  frequency) lol rises at that window's end.
* no feedback edge on LOCKWIN.W edges in a row: `fb_dead`, a retry of the start (above).

A drift slow enough for the loop to track (temperature or supply moving after lock) trips
neither check while the fine word follows it: the loop stays locked, as it should, until the
word reaches an end of its range.  There the integrator clamps, and 16 clamped updates in a
row (PIN, pi_filter) are a pin; after the first lock a pin is never a band correction, so it
sets ovf, and ovf drops the claim and the flag and sets lol at the next edge (lock_detect's
inhibit).  That pin -> ovf -> lol path is the only one that catches the drift at the moment the
loop can no longer follow it: without it lol rises only once the phase has run off and the
transition count sees poor windows: 126 and 158 cycles after the pin in the bench's ramps up
and down (the twin of 2026-12-21, the logic of that day, with that line left out, in the
bench's plant).

In the logic bench (the run of 2026-12-24 on 74bf4fa below: RTL under Icarus, the tables
anchored at their lock codes) a frequency step after lock raises lol 53 cycles (3 %, up and
down), 21 (8 %) and 10 (20 %) after the step, a slow ramp through the pin the edge after ovf
(ovf 3890 and 8915 cycles after the ramp's start, faster and slower), and a preset start at
band 0 lol 22 cycles after enable, lock never claimed.  A band whose range holds half the
locked period (125 ps) would let the loop settle on it with two feedback edges a reference
cycle; the frequency check keeps such a harmonic lock from being claimed.  The anchored
typical table's band 0 spans 111.5 to 117.4 ps (the block tables of tests/cases, tt of
2026-12-23 16:15 UTC), out of reach of 125 ps.  The model's lock runs (model.figures.lock_runs,
24 distinct starts a corner, every noise source on, the 1x tables of tests/cases; the twin of
74bf4fa, 2026-12-24 09:42 UTC) never set lol at any corner.  The model's runs of the
transistor loop bench's start and step of 2026-12-20 (its register writes then, noiseless, 400
cycles, three ring phases a corner, the tables of tests/cases then) gave the lock flag and the
fine word of the logic before the frequency check edge for edge: the check never tripped in
them.  The lock window's reset is 64 with M 4
(model/register_map.py): with the tracking gains' slower limit cycle a window of 16 lost the lock by the transition
count (docs/failures/rtl-lock-window-tracking-gains.md).

## The Python twin

model/logic_twin.py (`AsrotaLogic`) is the same algorithm in Python, bit for bit at the outputs
each falling edge; the model's loop (model/loop.py) runs it, giving it at each falling edge the
feedback's rising edges of the cycle from the model's own edge times (`clock(up, fb)`: 1 a
cycle while the phase holds, 0 or 2 in a cycle where the loop slips a period, 0 while the
divider is held).  Its register addresses and reset values come from model/register_map.py,
the one register-map table that the benches and tests read too.  tests/test_logic_twin.py
drives the RTL under Icarus and the twin with one stimulus (the twin closed around an ideal
loop, fixed seed: search and lock, a frequency step and loss of lock, a pinned preset start,
open-loop writes, both off-range searches, two band corrections and the ovf after them, random
writes, random feedback counts of 0, 2 and 3 and runs of random decisions, and a dead ring: a
search start and a preset start dead once, then alive and locked after a retry, and dead for
good) and compares every output (fine[31:0] bit by bit, fc_req, the gains the filter runs at)
and reg_rdata at all 16 addresses at every edge.  Beside that, known answers written from the
register map and the RTL's equations, not from the twin, each checked on the RTL's trace and
the twin's: the reset value of every address; the gear's gains and the lock flag (a preset
start with up toggling every cycle: 192/255 to the claim at cycle 40, then 96/127, and 48/63,
24/31, 12/15, 6/7 and 3/4 at the second changes of 42, 44, 46, 48 and 50; the flag from 51,
the edge after the gear's last step, and held); the claim from acquisition (claim windows with
exactly M = 3 changes: the claim at cycle 56, seen as the gear's first stage and STATUS.gear,
then ten changes of `up` stepping the gear at every second one, 61, 66, 70, 77 and 82, the
flag at 83; with M - 1 = 2 in the second window: no claim at 56 nor 72, the claim at 88 and no
change after it, so the gear stays at its first stage and the flag stays low); the lock
window at its threshold (the claim at 40, the flag at 51; two changes a window hold the claim
and the flag, one in two windows in a row loses both, lol at 392); a beat of runs of nine
cycles (claimed at cycles 73 and 217 with LOCKCLAIM.M written 2, the flag at 217 alone; never
claimed at the reset 3, the gains at GAINACQ's throughout); `fine` bit by bit against the
thermometer (10, 31 and 1 units); the handshake (after an open-loop start, fc at the write's
edge, fc_req one edge later, both steady through the hold, writes inside it read back at once
and the last one out at the hold's end, STATUS.fc_busy over it), a write at the divider's
release and one during a band search (above, "fc and the divider's reset"), the reset
synchroniser's two lost edges; the frequency check (counts of 0 then 2 never trip, two missing
edges ten cycles apart drop the claim and the flag two edges after the second, cycle 162, a
stopped ring retried after an empty window); and five of loss of lock and the gear, each run
as well on copies of the RTL and the twin with one deliberate test bug
(tests/faults/logic_slips/*.patch, applied by the test to the copies: the patched RTL must
still equal the patched twin, and the known answer must fail):

* ramp: a slow ramp (the ideal loop's period shortening by 0.25 fs a cycle from a lock at 28.0
  units) tracked, locked with lol 0, until the word reaches 32.0, ovf at the 16th edge in a
  row with up 0 and the word at 32.0 (cycle 2248 in the twin of 74bf4fa, 2026-12-24), lol and
  the flag 0 the edge after;
* ovf_drop: a lock dropped by ovf (a toggling lock at fine 31.0, the claim at 40 and the flag
  at 51, then up 0 from 140: the integral at GAIN.KI's 2 LSB a cycle reaches 32.0 at 268, ovf
  at the 16th clamp, 284, lol at 285);
* beat: every claim window's count good, a slip every 20 cycles: never claimed, lol at the
  first claim window with a slip, 40;
* gear: the claim at 40, then two missing feedback edges lose it with lol at 45, in the
  gear's third stage before the flag ever rose; the gains still halve at 46, 48 and 50 down to
  3/4, and the claim again at 88 finds the gear at its end, so the flag rises with it;
* wake_gear: a wake (the wake's edge at 121), then a new start (CTRL.restart at 170): from the
  wake's edge KP at its first stage, 96, halving at 127, 129, 131, 133 and 135 down to 3, KI at
  GAIN.KI = 4 throughout, the claim and the flag at 157; the restart's load clears trk and
  pgear, the acquisition gains from 172, and its claim at 208 stages both gains again (96/127,
  halving at 210 to 218 down to 3/4), the flag from 219.

The six slips and the known answers that fail on them: pin_raises_no_ovf (the pin's ovf left
out, band_search), failing the ramp and the ovf drop; ovf_drops_lock_without_lol (no lol when
ovf drops a claim, lock_detect's inhibit), failing both too; beat_taken_for_lock (a claim
window with a slip still good), failing the beat; gear_steps_only_while_claimed, failing the
gear; pgear_ignored (a wake staging the integral gain too) and pgear_never_cleared (the
proportional gear kept after a new start), failing wake_gear (`make test` on the tree of
74bf4fa, 2026-12-24 09:35 UTC: 961 passed, 1 listed miss; the ramp's pin slip also on the
cocotb bench's own ramp up: tests/cocotb/test_logic_bench.py).  On the logic of 2026-12-21
(one lock window, the flag at the lock, the gear at lock windows' ends) the logic bench's
cases passed with each of the four slips of then (the twin in the bench's plant); its step
cases passed with the beat slip, whose false lock after a 3 % step came 854 to 918 cycles
after it, on 8 of 20 seeds (3 % up and down, 10 seeds each, 1600 cycles after the step, the
typical table of tests/cases then), after the cases' 300; not run again on this logic.  The
same error made in the RTL and the twin alike (run of 2026-12-20 on the logic of that day,
each undone after): a gear that drops to the tracking gains in one step, a reversed
thermometer, a hold of 7 cycles and a slip threshold of 3 each failed their known-answer test
while the RTL-against-twin test still passed.

## The logic bench (`logic`)

benches/logic.py runs the RTL under Icarus through cocotb (benches/logic/logic_cases.py),
closed around the model's DCO, divider and detector (model.dco.period_s, model.divider,
model.detector.decide; benches/logic/logic_loop.py), one reference cycle at a time, with the
block tables of all three corners from tests/cases/blocks_<corner>.json (the model bench's
measurement; the bench fails with every figure printed as failed while they are missing).
Since d4befa6 the loader (logic_loop.load_table) takes each table with the DCO anchored at the
lock code it records (model.dco.at_lock_code, the model bench's DCO: t0 moved so that the
period at the recorded band and fine word is the verifying run's; docs/failures/model-lock-2x.md),
and so do the bring-up code's tests (docs/firmware.md) and the flow's activity run; a table
with no lock code (typed-in parameters, `--tables DIR`) is taken as written, and a garbled
record fails the bench.  The off-range tables set t0 outright and are the same either way.
Cases and figures: its docstring.  Outside signoff: `python3 benches/logic.py [--tables DIR]`.
The plant can latch the ring at its first starts (no feedback edge until en_dco falls): the
dead-start case (typical table, search from enable, the first start latched) counts in lock_us
and fails it unless it makes exactly two starts of the ring, never raises ovf or lol and holds
the lock.  Every lock case fails lock_us when lol rises anywhere in it.  The two slow ramps
(typical table, locked from a search, then from 3.2 us the period drifting by one fine unit of
the table every 400 cycles, about a third of what the integral tracks at the tracking gains)
count in unlock_flag: each passes when the loop holds `locked` with lol 0 from the ramp's start
to the pin, the word is at the end the drift pushes it to (32.0 faster, 0 slower) when ovf
rises, and lol rises the edge after.  benches/logic/logic_loop.py run_twin runs any case with
the twin in place of the RTL (the same record cycle for cycle, tests/cocotb/test_logic_bench.py).

The block tables carry the SHA-256 of every file they came from (the circuits the block decks
read, benches/model.py and benches/asrota_bench's blocks, spice, measure and wire_loads, the
corner table; benches/asrota_bench/provenance.py), and tests/test_block_tables.py fails when
one of them no longer matches: a table is written again (`python3 benches/model.py
--write-case --wires 1 --corners CORNER`, a few CPU minutes of ngspice a corner) whenever a
circuit or those scripts change.  The kit's model files are not in the digest.  The RTL's fb input is driven as a clock with the model's feedback
edge times (each rise at its time against the logic's falling edge, high for eight DCO
periods); simulator time follows the model's (4 ns a reference cycle).

Run of 2026-12-24 09:36 to 09:37 UTC (`signoff sim signoff/asrota.toml logic` on 74bf4fa, the
RTL under Icarus; the block tables of tests/cases, anchored; 41 cases, 51309 cycles, 28 s of
cases; model and logic, no transistor figure; build/signoff/asrota-w1.sim.logic): every row
met.

| figure | value |
|---|---|
| lock_us (worst of 27 starts, 3 corners x 3 BAND presets x 3 reference phases, and the dead start) | 1.284, the dead start (two starts: the latched one and the retry; ovf 0, lol 0); the 27 starts 0.712 to 0.764 us at tt (band 51), 0.704 to 0.768 at ss (band 19), 0.748 to 0.896 at ff (band 99); lol 0 in every lock case |
| offrange_flag | 1 |
| unlock_flag (the worst of 9 cases) | 1: lol 53 cycles after a 3 % step up and down, 21 after 8 %, 10 after 20 %; slow ramp faster: from a word of 22.46 units at the ramp's start to 32.00, ovf at cycle 4690, lol the edge after; slower: from 22.14 to 0.00, ovf at cycle 9715; a preset start at band 0: lol 22 cycles after enable, lock never claimed |
| reset_unknown | 0 |
| standby cases | wake_lock_cycles 36, wake_trials 0, wake_fallback 0, drift_fallback 1, drift_locked 1, drift_lock_cycles 249 (The logic bench's standby cases, below) |

The runs below were made on the logic before this one (the lock flag at the claim, the gear
stepped at each lock window's end, a wake staging both gains) or on earlier logic, as each
says; their lock times count to a flag that rose at the claim.

Run of 2026-12-22 15:41 UTC (`signoff sim signoff/asrota.toml logic` on c9182ca: the reset
synchroniser, the fc hold at the divider's reset and STATUS.fc_busy; the cases clock the
synchroniser's two edges before their cycle 0; the block tables of tests/cases, anchored; 39
cases, 49038 cycles, 39 s of cases, 41 s in all; model and logic, no transistor figure): the
four rows met with the figures of the run below, case for case (lock_us 1.188, the dead start;
the 27 starts 0.624 to 0.688 us at tt, 0.604 to 0.668 at ss, 0.648 to 0.664 at ff; lol 53, 21
and 10 cycles after the steps, the ramps' ovf at cycles 4242 and 10192, the wrong band's lol
86 cycles after enable; offrange_flag 1, unlock_flag 1, reset_unknown 0).

Run of 2026-12-22 10:03 UTC (`signoff sim signoff/asrota.toml logic --out
build/signoff/logic-merged` on the merge of the claim windows, e7e5dc8, with the anchored
loader, d4befa6; LOCKCLAIM 16 / 3, LOCKWIN 64 / 4, GAINACQ 192 / 255 at their resets; the
block tables of tests/cases, written again on 1588f5f, the DCO anchored at their lock codes;
39 cases, 49038 cycles, 34 s of cases; model and logic, no transistor figure): the four rows
met.

| figure | value |
|---|---|
| lock_us (worst of 27 starts, 3 corners x 3 BAND presets x 3 reference phases, and the dead start) | 1.188, the dead start (two starts: the latched one and the retry; ovf 0, lol 0); the 27 starts 0.624 to 0.688 us at tt (band 53), 0.604 to 0.668 at ss (bands 17, 18), 0.648 to 0.664 at ff (band 104); lol 0 in every one |
| offrange_flag | 1 |
| unlock_flag (the worst of 9 cases) | 1: lol 53 cycles after a 3 % step up and down, 21 after 8 %, 10 after 20 %; slow ramp faster: from a word of 23.38 units at the ramp's start to 32.00, ovf at cycle 4242, lol the edge after; slower: from 23.58 to 0.00, ovf at cycle 10192; a preset start at band 0: lol 86 cycles after enable, lock never claimed |
| reset_unknown | 0 |

Before, the same day: with the claim windows on the tables as written (e7e5dc8, 09:43 UTC)
lock_us 1.252 (the dead start); with the single lock window on the anchored tables (d4befa6,
09:06 UTC) 1.572; with neither (f56fcfe, 09:03 UTC, the CI run on ba8b560's figure) 1.568.
The lock bands are the recorded lock codes' (54, 17, 104 at fine 10, 25, 19) or a neighbour
whose fine range reaches 250 ps too (tt band 53), where the bench on the tables as written
found bands 2 to 7 below them (the lock band of the unanchored sum).

Run of 2026-12-21 12:17 UTC (`signoff sim signoff/asrota.toml logic` on d9cd348, the tables of
tests/cases written again that day from the present blocks, 39 cases, 49090 cycles, 41 s;
model and logic, no transistor figure): the four rows met.

| figure | value |
|---|---|
| lock_us (worst of 27 starts, 3 corners x 3 BAND presets x 3 reference phases, and the dead start) | 1.568, the dead start (two starts: the latched one and the retry); of the 27 starts 1.272 (ff, band preset 0 and 127, phase 1.3 ns); tt 0.980 to 1.008, ss 0.960, ff 1.008 to 1.272; bands 49 or 50, 15, 97; lol 0 in every lock case and in the dead start, ovf 0 in the dead start |
| offrange_flag | 1 |
| unlock_flag (the worst of 9 cases) | 1: lol 53 cycles after a 3 % step up and down, 21 after 8 %, 10 after 20 %, no lock claimed after it; slow ramp faster: tracked from a word of 27.90 units at the ramp's start to 32.00, ovf at cycle 2552 and lol at 2553, 1753 cycles after the ramp's start; slower: from 27.60 to 0, ovf at 11934, lol at 11935 (11135 cycles); the wrong band (preset start at band 0) lol 70 cycles after enable, never locked; worst from a step to lol 53 cycles (0.212 us) |
| reset_unknown | 0 |

The tables' div16 delay, which the tables before carried from the previous div16 at tt and ff:
129.5 ps at tt (170.3 before), 169.6 at ss (unchanged), 105.0 at ff (121.9 before); block runs of
2026-12-21 11:49 to 12:17 UTC, schematic, 9.1, 11.1 and 11.5 CPU minutes at tt, ss and ff.

Run of 2026-12-20 (`signoff sim signoff/asrota.toml logic --out build/signoff/logic`, the
tables of tests/cases then, whose tt and ff tables held the previous div16's delay, 37 cases,
34500 cycles, 25 s on one core; model and logic, no transistor figure), with the frequency
check, the handshake and the reset gains KP 5, KI 4 and lock window 32 / 4: the four rows met.

| figure | value |
|---|---|
| lock_us (worst of 27 starts: 3 corners x 3 BAND presets x 3 reference phases) | 1.224 (ss, band preset 0, phase 2.6 ns); tt 0.880 to 1.068, ss 0.696 to 1.224, ff 0.760 to 0.892; bands 46, 14 or 15, 93 |
| offrange_flag | 1 |
| unlock_flag (the worst of 7 cases) | 1: lol 53 cycles after a 3 % step up and down, 21 after 8 %, 10 after 20 %; the wrong band (preset start at band 0) lol 38 cycles after enable, never locked; worst from a step to lol 53 cycles (0.212 us) |
| reset_unknown | 0 |

`deadstart_search: 2 starts, lock 1.444 us, ovf 0` (the same run, outside the figures then).

The runs below were made with the logic before the frequency check, with GAIN's reset at
KP 24, KI 32 and a lock window of 16 / 4, and the single unlock case of a 3 % period step.
Run of 2026-12-19 14:13 (`--tables tests/cases`, the model bench's
tables there at the time, 11 s, model and logic): `deadstart_search: 2 starts, lock 1.316 us,
ovf 0`; the four figures lock_us 1.096 (ss), offrange_flag 1, unlock_flag 1, reset_unknown 0;
every lock case and the unlock case started once (no retry), so their traces are those of the
logic without the retry; offrange_above (every code faster) started once, offrange_below (every
code slower: the target above the range) twice, ovf at the end of the second search.

Run of 2026-12-19 13:30 (design run, `--tables build/logic/tables`, 11 s on one core; the
tables were not the model bench's: tt and ss from the model's typed-in test parameters
tests/cases/model/params_tt.json and params_ss.json, ff a linear table typed in from the DCO
bench's ff figures, lock band 95, kband -32.6 MHz, kfine -1.21 MHz; model and logic, no
transistor figure):

| figure | value |
|---|---|
| lock_us (worst of 27 starts: 3 corners x 3 BAND presets x 3 reference phases) | 1.064 (ss); tt 0.752 to 0.888, ff 0.744 to 0.808 |
| offrange_flag | 1 |
| unlock_flag | 1 |
| reset_unknown | 0 |

Run of 2026-12-19 13:31 with the model bench's measured typical table
(tests/cases/blocks_tt_0p70_25c.json, block runs of 2026-12-19 13:26, schematic) and the trial
ss and ff tables above (`--tables build/logic/tables2`, 12 s): at tt lock 0.812 to 1.008 us, in
band 46 every time (the table's gap-free range has a gap of more than a band's fine span at
one major carry, not near 4.0 GHz); offrange_flag 1 and unlock_flag 1 (both from the measured
tt table); lock_us 1.064 (the trial ss table); reset_unknown 0.  The measured ss and ff tables
did not exist yet, so the bench as signoff runs it still stops on them.

The same bench under `signoff sim` (a scratch copy of the configuration with the bench entry
below and `--tables build/logic/tables`, 2026-12-19 13:24) read the four figures and judged
the rows logic_lock, logic_offrange, logic_unlock and logic_reset met.  The bench entry:

    [[bench]]
    name = "logic"
    command = "python3 benches/logic.py"
    no_corners = "logic simulation has no process corner: the RTL runs once, closed around the model's block tables of all three corners"

The same twin in the model's loop with those two parameter files, 24 fixed seeds each (three
BAND presets, eight reference phases, every noise source on): worst lock 232 cycles (0.93 us)
at tt and 282 (1.13 us) at ss, always in the lock band, no loss of lock and no ovf.  A stress
run of the twin in the model's loop (40 linear tables with the three corners' gains, lock
points drawn over bands 5 to 122 and fine 2 to 30, every binary band weight off by 4 % rms,
divider delays 20 to 200 ps, detector offsets within +-5 ps, three seeds each; 93 runs with a
reachable target): all locked, within 332 cycles where the table's fine gain follows the band
scheduling's 1/(B0 + band), and within 424 cycles (1.7 us) where it does not (the fast
corner's 1.21 MHz a unit put at bands 12 and 21).  These are
not the signed-off figures: signoff runs the bench on the model bench's tables when they
exist.

## Open

* The frequency check runs in the transistor loop: every loop bench run since f1518e5
  (2026-12-20 11:10 UTC) feeds fb to the logic through d_cosim with the phase divider that
  takes fc_req, the CI runs on 2535326 and 01bb967 among them (schematic).
* SEARCH.S > 0 shortens the first run the comparison weighs and can turn a large error's
  decision; keep S = 0 unless the DCO needs settling after a band change.
* A wrong band far off frequency is not taken for lock (the frequency check) and raises lol,
  but nothing moves the loop out of it: the band search does not run again by itself.
* Standby (above): the RTL and the twin, the bring-up code's calls (docs/firmware.md), the
  logic bench's cases (below), the model's wake figures (docs/model.md) and the transistor
  wake run (docs/loop.md, "Standby and wake on transistors") are each documented where they
  are.  The flow on this RTL (`signoff sim signoff/asrota.toml flow` on a copy of the tree with
  the RTL of 74bf4fa, 2026-12-24 08:59 to 09:30 UTC): route clean, setup_slow +0.104 ns,
  hold_slow +0.058, setup_fast +0.650, hold_fast +0.029, 454.2 um2, logic power 0.1145 mW.
* The beat slip (a window with a slip still counted good) is caught by the twin test's known
  answer on the RTL and the twin, not by the logic bench's cases: its false lock after a 3 %
  step came after the step cases' end on the seeds that showed it (on the logic of
  2026-12-21, above; not run again on this logic).
* The block tables' digest covers the project's files only, not the kit's model files.
* The anchor keeps the band steps measured near the lock band, so far from it the anchored
  table departs from the block runs: at tt its band 0 (111.5 ps at fine 0) lies 7.4 ps faster
  than the calibration run measured it (119.0 ps; the block tables of tests/cases, tt of
  2026-12-23 16:15 UTC).  The wrong-band case passes (lol, no lock claimed); a table with the
  measured band 0 beside the anchored t0 is the model bench's next `--write-case`
  (docs/failures/model-lock-2x.md, Open).
* A wake's gear steps from the wake on without waiting for the claim, so it can reach the
  tracking gains within the watch, and at their slow limit cycle the claim windows can see
  fewer than LOCKCLAIM.M changes: the watch then falls back to a band search with the loop
  locked (the bring-up code's wake case at ff, seed 121, tests/test_firmware.py: the one
  listed miss of `make test`, 2026-12-24 09:35 UTC; docs/firmware.md).
* The logic bench's wake case over seeds 100 to 131 (the twin in its plant, 2026-12-24): its
  flag 36 to 44 cycles after the wake at the typical table, within logic_wake_lock's 44, but
  36 to 54 at the slow table, which the row does not judge (its case runs the typical table).

## The logic bench's standby cases

Two cases of the logic bench (`logic`, benches/logic/logic_loop.py `standby_cases`), on the
typical table with its seeds (102, 103) and the reference phase 1.3 ns: band search from
enable, CTRL.standby written at cycle 600 (locked by then) and cleared at cycle 700, enable
kept; `standby_wake` as it is (1000 cycles), `standby_drift` with the DCO's period moved at
cycle 610, the ring parked, by the fine range at the table's lock band plus one band step
(8.6 ps: more than a band and beyond any stored word's reach; 1300 cycles).  The cocotb bench
records the sequencer's state and STATUS.fallback beside the outputs, and the twin gives the
same record (tests/cocotb/test_logic_bench.py runs both cases on the RTL against it).  Figures
(printed as bench figures, `NAME = number`; the configuration's rows logic_wake_lock (at most
44 cycles: 50 ns plus two claim windows of 16), logic_wake_trials and logic_wake_fallback (at
most 0), logic_drift_fallback and logic_drift_locked (at least 1) judge them):
`wake_lock_cycles` (reference cycles from the edge that sees standby = 0 to the edge from which
the lock flag stays up; failed when the case was not locked at the standby write, did not enter
HOLD at the edge after it and reach STANDBY, did not go to RELEASE at the wake's edge, raised
lol, or ends unlocked), `wake_trials` (band-search trials after that edge: divider restarts in
SEARCH), `wake_fallback` (STATUS.fallback after it), and `drift_fallback`, `drift_locked` (the
drift case ends locked with the detector's error within ±20 ps) and `drift_lock_cycles`.

Run 2026-12-24 09:36 to 09:37 UTC, `signoff sim signoff/asrota.toml logic` on 74bf4fa (RTL
under Icarus, model plant; the run of "The logic bench (`logic`)" above): `wake_lock_cycles =
36` (144 ns: the wake's 4 edges and two claim windows, the claim finding the wake's gear at its
end, so the flag with it), `wake_trials = 0`, `wake_fallback = 0`, `drift_fallback = 1`,
`drift_locked = 1`, `drift_lock_cycles = 249`; every row met.  Over seeds 100 to 131 of the
wake case (the twin in the bench's plant, 2026-12-24): 36 to 44 cycles at the typical table, 36
to 54 at the slow one.

The two runs below were made on the logic before this one (a wake staging both gains, the
flag at the claim) and before that.

Run 2026-12-22 22:03 UTC, `signoff sim signoff/asrota.toml logic` on 9dfa34a with the bench
files as committed next in 70b2f6f (RTL of efe7107 under Icarus, model plant; 44 s for the whole bench, 41 cases,
51338 cycles, on a loaded machine): `wake_lock_cycles = 224`, `wake_trials = 9`,
`wake_fallback = 1`, `drift_fallback = 1`, `drift_locked = 1`, `drift_lock_cycles = 239`;
lock_us 1.188, offrange_flag 1, unlock_flag 1, reset_unknown 0 as before.

Run 2026-12-22 22:27 UTC, `signoff sim signoff/asrota.toml logic` on 37cab45 (the wake's
gear restart of 8722802; RTL under Icarus, model plant): `wake_lock_cycles = 36` (144 ns: the
wake's 4 edges and two claim windows, the earliest the claim allows), `wake_trials = 0`,
`wake_fallback = 0`, `drift_fallback = 1`, `drift_locked = 1`, `drift_lock_cycles = 240`;
every row met; lock_us 1.188, offrange_flag 1, unlock_flag 1, reset_unknown 0 as before.

**The first run missed** (the run above on 9dfa34a, the RTL of efe7107): the wake fell back to
a band search (9 trials) where the stored point should lock with none.  Its first detector
error after the wake's RUN was 97.8 ps (the divider's ALIGN restart with the ring running puts
the first feedback edge at the divider's delay plus the ring's phase from the reference edge);
at the stored tracking gains (KP 3, KI 4: the gear kept) the loop pulled it in at about 1.3 ps
a cycle, without a detector transition, and it was still 15 ps at the fallback, 65 edges after
the loop closed, when the WAKE_CLAIMS = 4 claim windows had passed without the lock flag.  In a
design run of the twin in this plant (2026-12-22, that code), reference phases 0, 1.3 and
2.6 ns with seeds 102, 110 and 120 at each corner's table, every one of the 27 wakes fell back,
with first errors of 48 to 103 ps (tt), 49 to 150 ps (ss) and 19 to 131 ps (ff).  The wake
restarts the gear at its first stage, for the proportional gain alone (Standby, above;
docs/failures/wake-at-tracking-gains.md).
