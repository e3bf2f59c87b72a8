# Bring-up code

The C99 code that brings Asrota up through its register port (`firmware/asrota_bringup.c`, API
in `firmware/asrota_bringup.h`, register names from `firmware/asrota_regs.h`, generated from
the register table).  It powers up, starts the band search, waits for lock with a bounded
count, sets each of the 33 fabric ratios, recovers from a loss of lock, restarts a ring that
does not start and reports a failed calibration with an error code and no lock claimed; it
puts the loop in standby and wakes it at the stored lock point (below, "Standby").  It
runs here against the model closed around the logic's twin through a ctypes shim
(`firmware/shim.py`); it has not run on silicon, on the RTL in a simulator, or on transistors.

## Build

`make build` (or `make firmware` alone) compiles the one source twice with
`gcc -std=c99 -Wall -Wextra -Werror -O2` (no `-march=native`): `build/firmware/asrota_bringup.o`,
the code alone as a product build takes it, and `build/firmware/libasrota_fw.so` (`-fPIC
-shared`) for the shim.  The source also compiles clean with `-pedantic -Wshadow
-Wconversion -Wsign-conversion` (gcc run on 2026-12-24 09:03 UTC, not part of the build).

## Access functions

Every register access goes through two functions of an `asrota_io`:
`int read(void *ctx, uint16_t addr, uint16_t *data)` and
`int write(void *ctx, uint16_t addr, uint16_t data)`, each returning 0 when the access was
made.  Any other value ends the call at once with `ASROTA_ERR_IO`, with no further access.
`asrota_dev` holds the functions and what the code keeps between calls: its count of
accesses, the last STATUS, the lock window and the claim window.  Every wait is a
bounded count of accesses; no loop runs without a bound.

## API

| function | what it does | results |
|---|---|---|
| `asrota_config_default` | lock wait 3000 reads (12 µs at 250 MHz), 2 restarts, SEARCH.R 1 (its reset) | |
| `asrota_init` | binds a device to its access functions; makes no access | `ASROTA_ERR_ARG` for a NULL |
| `asrota_power_up` | CTRL = 0; reads LOCKWIN.W and LOCKCLAIM.W; sets SEARCH.R; clears lol (write 1); CTRL.enable (band search from enable); for each start: waits (8 reads at most) for the start to pass its load, then for lock; restarts (CTRL.restart) a start that ends in ovf or without lock, up to `restarts` times | `ASROTA_OK` with the lock claimed, the band (TUNE) and word (FINEWORD); else `ASROTA_ERR_CAL` (ovf after every start) or `ASROTA_ERR_NO_LOCK`, the DCO stopped |
| `asrota_relock` | CTRL.restart, then as `asrota_power_up` after its enable | as above |
| `asrota_set_ratio` | the bring-up code's ratio write, made only where it can land: `asrota_ratio_settle` (STATUS.fc_busy 0: no handshake, hold or divider reset pending), writes RATIO, reads it back, `asrota_ratio_settle` again (its handshake and hold over: the divider has loaded the code) | `ASROTA_ERR_ARG` for a code not in the ratio table (no access made), `ASROTA_ERR_RATIO` when RATIO does not read back or a wait runs out (nothing written when the first one does) |
| `asrota_ratio_write` | the raw write: RATIO at once, whatever handshake, hold or divider reset runs (the logic keeps it and sends it when the hold ends), and read back | as above |
| `asrota_ratio_settle` | reads STATUS until fc_busy reads 0, at most 4 (FC_HOLD + 1) = 36 reads | `ASROTA_ERR_RATIO` when it stays 1 (the loop idle: div_rstb low; a start or a band search under way) |
| `asrota_walk_ratios` | `asrota_set_ratio` for all 33 rows of the ratio table (3 to 24), STATUS checked after each, then back to ratio 3 (`ASROTA_FC_RESET`) | `ASROTA_ERR_LOST_LOCK` when lock fell during the walk |
| `asrota_watch_lock` | reads STATUS up to `watch` times; at a loss (lol or locked low): clears lol, restarts with a band search, waits for lock, clears a lol raised while it reacquired, and checks that lol stays low and lock holds over one more lock window | `ASROTA_OK` (no loss, or relocked), `ASROTA_ERR_LOL_RECOVERY` (DCO stopped) |
| `asrota_standby` | CTRL read and written with standby set, the other bits kept; STATUS until state is STANDBY (16 reads at most) | `ASROTA_ERR_STANDBY` with the request withdrawn (CTRL written again without it) when STANDBY is not reached |
| `asrota_wake` | STATUS read (standby must be 1), LOCKWIN.W and LOCKCLAIM.W read, CTRL written with standby clear, the other bits kept; the lock claim as after a start, within 8 + 4 LOCKCLAIM.W + `lock_wait` reads | `ASROTA_OK` with the lock claimed and `*fell_back` (STATUS.fallback); `ASROTA_ERR_STANDBY` (nothing written) outside standby; `ASROTA_ERR_CAL` / `ASROTA_ERR_NO_LOCK` with the DCO stopped |
| `asrota_stop` | CTRL = 0, then STATUS until the sequencer is idle (8 reads at most) | |
| `asrota_ratio_eighths`, `asrota_ratio_entry` | the compiled ratio table | |

Result codes: `ASROTA_OK` 0, `ASROTA_ERR_IO` 1, `ASROTA_ERR_ARG` 2, `ASROTA_ERR_NO_LOCK` 3,
`ASROTA_ERR_CAL` 4, `ASROTA_ERR_RATIO` 5, `ASROTA_ERR_LOST_LOCK` 6,
`ASROTA_ERR_LOL_RECOVERY` 7, `ASROTA_ERR_STANDBY` 8 (`asrota_status_name` gives each a short
name).

**The lock claim** rests on STATUS.locked read high, with ovf low, on every read of two lock
windows (2 LOCKWIN.W reads in a row, 128 with the reset), counted from the flag's first high
read; a read of the flag low starts the count again.  The flag is the logic's claim (two good
claim windows of detector transitions) with the gear at its end, the filter at the tracking
gains (register map, "Lock detection"): it rises one edge after the gear's last step, 19 to 68
edges after the claim in the starts of the sweep below, or with the claim where the gear has
ended first (in 88 of the 107 wakes of that sweep that kept their point: a wake's gear steps
from the wake on).  So no read of the flag falls in the acquisition gains' limit cycle, and the
code counts every one.  The two lock windows are the code's own check that the flag stands.
One would also have met the lock rows' 20 ps on every claim of the sweep (at most 15.3 ps); two
are kept: the second costs 64 reads (256 ns) of a claim that stays within 1.46 µs of the
enable, and doubles the span over which the code has seen the flag stand before it reports
lock.

In a sweep of the shim against the model and the logic's twin (2026-12-24 08:58 UTC, 92 s; the
working tree of commit c53c44a with the logic whose flag waits for the gear's end and this
code; the block tables of tests/cases at the three corners; a scratch script, not kept in the
project) of 1086 claims: 141 power-ups (the 17 seeds of tests/test_firmware.py's cases at each
corner and seeds 100 to 129), 372 relocks after a frequency step of ±3 % or ±8 % (seeds 100 to
129 and the step cases' seeds), 279 starts with 1, 2 or 3 dead starts, 108 wakes at the stored
point and 186 wakes after a drift up or down (seeds 100 to 129 and the cases' seeds), the
detector's error over the 128 reads each claim rests on reached at most 15.0 ps (power-ups 9.4
/ 12.3 / 7.1 ps at tt / ss / ff; relocks 7.9 / 10.7 / 6.5; dead starts 8.2 / 15.0 / 7.7; wakes
7.3 / 11.3 / 6.4; wakes after a drift 8.8 / 10.8 / 6.2), and from the flag's rise to 200 cycles
after it (or to the next start) at most 17.0 ps; the flag never fell between its rise and the
claim, nor after the claim within those 200 cycles.  The same sweep with one lock window gave
at most 15.3 ps (64 reads earlier), and with the flag's first claim window skipped (the code of
c53c44a) at most 17.0 ps (16 reads later).  With the reset windows the code claims lock 298 to
364 accesses (1.19 to 1.46 µs) after the enable write in the power-ups of that sweep, the flag
having risen 170 to 236 edges after it, and 165 to 188 accesses (0.66 to 0.75 µs) after the
wake write in the wakes that kept their stored point.

**The fc handshake**: the logic says in STATUS.fc_busy (register map, "fc to the phase
divider") whether a handshake or a hold is pending: a RATIO value not yet out, fc_req's toggle
due or its hold counting, or the divider held in reset (div_rstb low: idle, a start, each band
search trial, a band correction) or inside the FC_HOLD cycles after its release.  A read of 0
means a write at the next access reaches fc at its own edge.  The code no longer counts
accesses to follow the handshake (it could not see the divider's resets): `asrota_set_ratio`
polls fc_busy, at most 36 reads (a handshake with its hold, the kept value's own, a divider
restart's hold, with room), writes only once it reads 0, and polls again after the write;
a wait that runs out returns `ASROTA_ERR_RATIO`.  In the walk each ratio takes FC_HOLD + 4
accesses: the write, the read-back (the toggle's edge), FC_HOLD polls (the last one sees the
hold over), the walk's STATUS check, and the next ratio's one poll.

**A ring that does not start** (a latched start, docs/failures/dco-ring-latched-start.md): the
logic retries a dead start itself (SEARCH.R times); when its retries are spent it raises ovf,
and the code's restart starts it once more.  The registers cannot tell a ring that never
starts from a DCO slower than the target at band 0's fast end (register map, "Retry of a dead
start": the same signature), so the code has no error code of its own for a dead ring: a start
that stays in ovf after every restart is a failed calibration, `ASROTA_ERR_CAL`, and the
report gives the logic's retries it used.  A failed calibration thus costs 1 + `restarts`
starts.

## Standby

The register map's "Standby": CTRL.standby = 1 is taken in the running state only; the
sequencer holds the divider in reset for 2 edges with the ring running (HOLD), then parks the
ring (STANDBY) with the band, fine word, integrator and gear kept.  `asrota_standby` writes the
bit with the other CTRL bits as they read (restart, a pulse, written 0) and polls STATUS until
state is STANDBY: 4 reads from the running state, 16 at most (room for a band correction's
restart).  When the loop does not run (idle, a start, a band search, a retry) it withdraws the
request, so that the sequencer does not take it at a later RUN, and returns
`ASROTA_ERR_STANDBY`.  `asrota_wake` reads STATUS first and returns `ASROTA_ERR_STANDBY`
without a write when STATUS.standby is 0; else it clears the bit and waits for the lock claim
of a start (the flag read high over two lock windows, ovf low).  Its bound is the wake's path
(8 edges, with room), the WAKE_CLAIMS = 4 claim windows the logic's watch gives the stored
point to claim before it falls back, and a start's lock wait for the fallback's band search and
lock (or the stored point's gear and lock windows).  `*fell_back` is STATUS.fallback at the end
(1: the stored point did not lock in time and the logic searched the band again).  It writes no
CTRL.restart: a failed wake ends with the DCO stopped, and the caller powers up again.  A RATIO
write pending at the entry lands as at any divider reset (the divider takes the code at its
pins); in standby `asrota_set_ratio` gives `ASROTA_ERR_RATIO` without a write (STATUS.fc_busy
stays 1), and a raw `asrota_ratio_write` is kept in RATIO and goes out after the wake's release
hold.

The cases (tests/test_firmware.py, the model and the twin, fixed seeds; the results table
below, run of the commit named there):
- a wake at each corner's table, four seeds (cases 9 to 12): `check_standby` (one CTRL write,
  the other bits kept; HOLD for 2 edges with en_dco 1 and div_rstb 0, then STANDBY with the
  ring parked; band and word kept; locked low; STATUS.fallback cleared) and `check_wake`
  (RELEASE, START 2 edges, ALIGN, RUN from the stored band and word, no LOAD and no SEARCH,
  the checks of a lock, lol and STATUS.fallback 0 throughout, `fell_back` 0, the twin's claim
  (lock_detect's `claimed`, which the shim records) within 4 claim windows of the loop's
  closing and the flag not before it, locked at the stored band);
- a wake after the DCO's table moved in standby by the fine range at the stored band plus one
  band step (8.82 ps at tt, 14.21 ps at ss, 5.41 ps at ff, the results table below), slower
  and faster: no word of the stored band reaches 4.0 GHz and the moved table does (both
  checked); the fallback (a LOAD from RUN within 4 claim windows with no claim before it,
  STATUS.fallback from there), a band search and the checks of a lock in another band,
  `fell_back` 1;
- RATIO 0x38 written (`asrota_ratio_write`) just before `asrota_standby`, at each corner: fc
  changes once, never with the divider in reset nor within a hold after its release
  (`check_fc_whole`), the divider's code goes from 0x05 to 0x38 only and is 0x38 after the
  wake; RATIO 0x2B written in standby (tt): kept, out FC_HOLD edges or more after the release;
- refusals and bounds: a standby of an idle loop (16 polls, the request withdrawn,
  `ASROTA_ERR_STANDBY`), a wake of a running loop (one STATUS read, no write), NULL arguments,
  a wake whose lock wait runs out (`ASROTA_ERR_NO_LOCK` after 8 + 4 LOCKCLAIM.W + 1 reads,
  the DCO stopped); wrong expectations that must fail; deliberate bugs (standby reported at
  HOLD; the fallback read before the wait; the claim counted from the loop's closing, at a
  wake as at a power-up).

**Listed misses**: one, a fault of the logic (strict xfail in tests/test_firmware.py, so that a
change that meets it shows): the wake at ff with seed 121
(`test_wake_keeps_the_stored_point_ff_seed_121`) falls back to a band search with the loop
locked at the stored point.  A wake steps the gear from its first stage without waiting for the
claim, and in that run it reached the tracking gains (stage 7) 37 cycles after the loop closed;
at their slow limit cycle the claim windows ending at 16, 32, 48 and 64 cycles held 7, 2, 5 and
1 changes of the decision (LOCKCLAIM.M 3), never two good ones in a row, so the watch fell back
at its end (65 cycles after the loop closed) while the detector's error stayed within 11.5 ps
(within 3.7 ps from the loop's sixth cycle on); the band search then locked, 432 accesses after
the wake write (the shim's run of 2026-12-24 09:01 UTC, the twin of the working tree on
c53c44a).  In the sweep above it is the only one of the 108 wakes at the stored point that fell
back; the wakes of the cases (9 to 12 at each corner) keep their point.  The code reports it as
it is (`ASROTA_OK`, `fell_back` 1).  No row of the results table is a listed miss.

A relock's checks can also meet the logic's lock-window rule for a beat: the lock window that
holds the loss's own slip sets lol again at its end when it counted LOCKWIN.M changes or more,
and when that end falls on the edge of the recovery's lol clear or of its restart write, the
restart is written with lol high and `check_lol_recovery` fails the case, although the code
clears that lol after the relock.  No relock of the sweep above met it with this code; with the
flag's claim window skipped (16 reads later) 14 of its 372 did, the step case of +3 % at ff
among them (lol cleared at access 496 and set again at 497, the restart write, at a lock
window's end).

The standby cases take their start as locked from the code's result (rc and the claim), not
from `check_lock`.

## The shim

`firmware/shim.py` binds the two access functions to Python callbacks.  Each access advances
the loop one reference cycle: `model.loop.Plant` (DCO, divider and detector, all noise
sources on, a fixed seed a case) gives the detector's decision at the reference's rising edge,
`model.logic_twin.AsrotaLogic` (bit-exact to the RTL at every edge, held to it by
tests/test_logic_twin.py) takes it at the falling edge with the access's write, if it is one,
and its outputs go back to the plant.  A read returns reg_rdata as it is before that edge.
ctypes prints and drops an exception raised inside a callback, and the C side then reads an
undefined value; so each callback catches every exception, keeps the first and returns 1, a
defined failure on which the C code stops, and the shim raises `CallbackError` from the kept
exception after the C function returns.  A latched start is `LatchingPlant` (no DCO edge
until en_dco falls again); a frequency step changes the plant's period offset from a given
access on.  The shim records every access and the logic's outputs after it (fc, fc_req,
locked, lol, ovf, state, en_dco, band) with the DCO period in force.

The fabric period of each ratio comes from the model's divider equation,
`model.divider.fabric_period_s` (T_fab = T_dco Nsync (N23 − nsw nstep / 8), the cited
dissertation, Section 5.1.2, Eq. 5.1), for the fc that the twin drives at its last fc_req
toggle (the divider synchronises the toggle and loads fc within the hold); the equation does not
read the register table, so it also checks the table's codes.

## Cases

`tests/test_firmware.py` runs each case on the block tables of all three corners
(tests/cases/blocks_<corner>.json, loaded by the logic bench's loader with the DCO anchored at
each table's recorded lock code; a test holds the loaded period there to the recorded one),
with fixed seeds; each case is held to its expectation by
a check of firmware/shim.py that raises when it is not met.

| case | expectation (check) |
|---|---|
| power-up, band search, lock | `ASROTA_OK`; the band search seen in STATUS.state and in the twin; the claim resting on two lock windows of reads from the flag's rise: the twin's flag low before them, and over them the twin locked with ovf low, a feedback edge next to every reference edge and the detector's error within ±20 ps; still locked at the end; the band reported the twin's, and one whose fine range reaches 4.0 GHz (`check_lock`) |
| the 33 ratios | `ASROTA_OK`; when each ratio's handshake is over, the fc that the twin drives is the row's; its fabric period by the divider equation is the ratio times the DCO period in force and within 0.5 % of the ratio times 250 ps; lock held; every fc change at least FC_HOLD + 1 edges after the last, each followed by an fc_req toggle one edge later; back at ratio 3; fc loads FC_HOLD + 4 edges apart (`check_walk`) |
| a write inside the hold | RATIO 0x38 (24), then 0x2B (16.5) two edges later: fc 0x38 at the first write's edge and through the hold, 0x2B at the hold's end, fc_req toggling an edge after each (`check_hold`) |
| loss of lock | a DCO frequency step of +3 % and of −3 % 50 cycles into the watch (beyond the loop's reach: 3 % is about 1.2 times the fine range of the typical table of tests/cases, 2.44 % of the period; the stepped table still reaches 4.0 GHz, checked): no lol before the step, lol seen after it while the twin has it, cleared by the recovery's own write (a STATUS write clearing lol between the loss and the restart, and the twin's lol low at the restart write: a clear only after the relock fails), relocked in another band by the checks of a lock, lol low at the end (`check_lol_recovery`) |
| a ring that does not start | latched at its first start (the logic's retry starts it: 1 retry, no restart) and at its first two (the logic's retry spent, ovf; the code's restart: 1 retry, 1 restart); the checks of a lock, and one start more than dead starts (`check_restart`) |
| a failed calibration | the corner's table shifted so that its range misses 4.0 GHz by 5 % above and below (the logic bench's off-range tables): `ASROTA_ERR_CAL`, no lock claimed, ovf reported, the twin never locked and its ovf raised, the DCO stopped at the end (`check_failed_cal`) |

Further tests: the standalone object and a fresh compile with the project's flags; the compiled
ratio table against the register map's and the divider equation; the divider equation's known
answers (ratios 3, 24, 15.75 and 16.5, invalid codes refused); a watch with no step (no loss
for its 600 reads); a lock wait of 40 reads (`ASROTA_ERR_NO_LOCK` within its count, the DCO
stopped); bad arguments (no access made); an exception in the read and in the write callback
and a plant run past its length (each raised by the shim with its cause, the C code returning
`ASROTA_ERR_IO` and making no further access); wrong expectations (a swapped pair and a wrong
code in the ratio table, a claim on a failed calibration, the hold's codes swapped or its write
shifted by an edge, one dead start too few, a step placed after the loss) that must fail, and a
claim shifted a read later (the flag high before its reads) or earlier (a read with the flag
low among them); a ratio set with the loop idle (the divider held: 36 STATUS reads, no write,
`ASROTA_ERR_RATIO`) and then once locked (its write reaches fc at its own edge); the listed
miss of the wake at ff with seed 121 (above); and six deliberate bugs, each patched into a copy
of the source (its first line says so) and built with the same flags, that the checks must
catch: a lock claimed at the first locked read, a claim counted from the loop's closing instead
of the flag's first high read (at a power-up and at a wake), ratios set without waiting for the
hold, a recovery that clears lol only after the relock, a standby reported at HOLD and the
fallback read before the wake's wait; and the results table's generator (below) run whole.  The
file takes 15 to 19 s (`timeout 1800 python3 -m pytest -q tests/test_firmware.py`, 2026-12-24
08:57 and 09:03 UTC, 77 tests).

## Results

Printed by `python3 firmware/report.py` (the cases and seeds of tests/test_firmware.py, their
verdicts from the same checks); source: model and logic twin, no transistor, no RTL
simulation and no layout figure.  The block tables are the model bench's block runs on the
schematics (tests/cases/blocks_<corner>.json, their runs dated 2026-12-23 16:15 to 16:16 UTC:
the DCO's cut F, slvt switches without clamps, the fine unit of 0.1950 fF), loaded as the
logic bench loads them: the DCO anchored at the lock code each table records
(model.dco.at_lock_code).

Run 2026-12-24 09:00 UTC, commit c53c44a with the working tree's changes (the logic whose flag waits for the gear's end, in rtl/ and model/logic_twin.py, and this code), 4.9 s; source: model and logic twin (model.loop.Plant around model.logic_twin.AsrotaLogic), the block tables of tests/cases with the DCO anchored at their recorded lock codes (logic_loop.load_table).

| corner | case | verdict | result (counts in accesses, 4 ns each) |
|---|---|---|---|
| tt_0p70_25c | power-up, band search, lock | met | claim 316 after enable (1.26 us), band 51, word 22.05 |
| tt_0p70_25c | 33 ratios, 3 to 24 and back to 3 | met | 33 set, 400 accesses; fabric periods by the divider equation |
| tt_0p70_25c | RATIO 0x2B written inside 0x38's hold | met | 0x2B out 9 edges after 0x38 |
| tt_0p70_25c | frequency step +3 % | met | lol seen 55 after the step, cleared, band 51 to 54, relock 310 |
| tt_0p70_25c | frequency step -3 % | met | lol seen 55 after the step, cleared, band 51 to 49, relock 330 |
| tt_0p70_25c | ring dead at its first start | met | logic retries 1, restarts 0, claim 457 |
| tt_0p70_25c | ring dead at its first 2 starts | met | logic retries 1, restarts 1, claim 594 |
| tt_0p70_25c | range misses 4.0 GHz (above) | met | code 4 (calibration failed), 2 restarts, 339 accesses, no lock |
| tt_0p70_25c | range misses 4.0 GHz (below) | met | code 4 (calibration failed), 2 restarts, 579 accesses, no lock |
| tt_0p70_25c | wake at the stored point, case 9 | met | claim 165 after the wake write, band 51 to 51, fell_back 0, search 0 |
| tt_0p70_25c | wake at the stored point, case 10 | met | claim 165 after the wake write, band 51 to 51, fell_back 0, search 0 |
| tt_0p70_25c | wake at the stored point, case 11 | met | claim 165 after the wake write, band 51 to 51, fell_back 0, search 0 |
| tt_0p70_25c | wake at the stored point, case 12 | met | claim 165 after the wake write, band 51 to 51, fell_back 0, search 0 |
| tt_0p70_25c | wake after a drift of +8.82 ps in standby | met | fell_back 1, band 51 to 48, claim 385 after the wake write |
| tt_0p70_25c | wake after a drift of -8.82 ps in standby | met | fell_back 1, band 51 to 55, claim 373 after the wake write |
| tt_0p70_25c | RATIO 0x38 written just before standby | met | the divider holds 0x38 after the wake, rc 0 |
| ss_0p665_100c | power-up, band search, lock | met | claim 308 after enable (1.23 us), band 19, word 22.08 |
| ss_0p665_100c | 33 ratios, 3 to 24 and back to 3 | met | 33 set, 400 accesses; fabric periods by the divider equation |
| ss_0p665_100c | RATIO 0x2B written inside 0x38's hold | met | 0x2B out 9 edges after 0x38 |
| ss_0p665_100c | frequency step +3 % | met | lol seen 55 after the step, cleared, band 19 to 21, relock 322 |
| ss_0p665_100c | frequency step -3 % | met | lol seen 55 after the step, cleared, band 19 to 17, relock 298 |
| ss_0p665_100c | ring dead at its first start | met | logic retries 1, restarts 0, claim 464 |
| ss_0p665_100c | ring dead at its first 2 starts | met | logic retries 1, restarts 1, claim 593 |
| ss_0p665_100c | range misses 4.0 GHz (above) | met | code 4 (calibration failed), 2 restarts, 325 accesses, no lock |
| ss_0p665_100c | range misses 4.0 GHz (below) | met | code 4 (calibration failed), 2 restarts, 496 accesses, no lock |
| ss_0p665_100c | wake at the stored point, case 9 | met | claim 167 after the wake write, band 19 to 19, fell_back 0, search 0 |
| ss_0p665_100c | wake at the stored point, case 10 | met | claim 165 after the wake write, band 19 to 19, fell_back 0, search 0 |
| ss_0p665_100c | wake at the stored point, case 11 | met | claim 171 after the wake write, band 19 to 19, fell_back 0, search 0 |
| ss_0p665_100c | wake at the stored point, case 12 | met | claim 168 after the wake write, band 19 to 19, fell_back 0, search 0 |
| ss_0p665_100c | wake after a drift of +14.21 ps in standby | met | fell_back 1, band 19 to 16, claim 377 after the wake write |
| ss_0p665_100c | wake after a drift of -14.21 ps in standby | met | fell_back 1, band 19 to 22, claim 377 after the wake write |
| ss_0p665_100c | RATIO 0x38 written just before standby | met | the divider holds 0x38 after the wake, rc 0 |
| ff_0p735_0c | power-up, band search, lock | met | claim 313 after enable (1.25 us), band 99, word 15.42 |
| ff_0p735_0c | 33 ratios, 3 to 24 and back to 3 | met | 33 set, 400 accesses; fabric periods by the divider equation |
| ff_0p735_0c | RATIO 0x2B written inside 0x38's hold | met | 0x2B out 9 edges after 0x38 |
| ff_0p735_0c | frequency step +3 % | met | lol seen 55 after the step, cleared, band 99 to 103, relock 317 |
| ff_0p735_0c | frequency step -3 % | met | lol seen 55 after the step, cleared, band 99 to 94, relock 350 |
| ff_0p735_0c | ring dead at its first start | met | logic retries 1, restarts 0, claim 461 |
| ff_0p735_0c | ring dead at its first 2 starts | met | logic retries 1, restarts 1, claim 640 |
| ff_0p735_0c | range misses 4.0 GHz (above) | met | code 4 (calibration failed), 2 restarts, 333 accesses, no lock |
| ff_0p735_0c | range misses 4.0 GHz (below) | met | code 4 (calibration failed), 2 restarts, 597 accesses, no lock |
| ff_0p735_0c | wake at the stored point, case 9 | met | claim 165 after the wake write, band 99 to 99, fell_back 0, search 0 |
| ff_0p735_0c | wake at the stored point, case 10 | met | claim 165 after the wake write, band 99 to 99, fell_back 0, search 0 |
| ff_0p735_0c | wake at the stored point, case 11 | met | claim 165 after the wake write, band 99 to 99, fell_back 0, search 0 |
| ff_0p735_0c | wake at the stored point, case 12 | met | claim 165 after the wake write, band 99 to 99, fell_back 0, search 0 |
| ff_0p735_0c | wake after a drift of +5.41 ps in standby | met | fell_back 1, band 99 to 96, claim 377 after the wake write |
| ff_0p735_0c | wake after a drift of -5.41 ps in standby | met | fell_back 1, band 99 to 102, claim 390 after the wake write |
| ff_0p735_0c | RATIO 0x38 written just before standby | met | the divider holds 0x38 after the wake, rc 0 |

Every row met.  The code claims lock 316 / 308 / 313 accesses (1.26 / 1.23 / 1.25 µs) after
the enable write at tt / ss / ff, band search included, in the recorded lock band (51, 19, 99),
with the reset windows (LOCKCLAIM 16 / 3, LOCKWIN 64 / 4, GAINACQ 192 / 255); the lock row of
the specification (2 µs, model) is the logic bench's and the model bench's, not judged here.
A wake at the stored point claims 165 to 171 accesses after the wake write, a wake after a
drift (its fallback's band search included) 373 to 390.

## Not done here

- The code has not run against the RTL itself (only against its twin, which
  tests/test_logic_twin.py holds to the RTL every cycle), nor with the transistor loop.
- A preset start (CTRL.preset), open-loop mode and the gains are not used by the bring-up:
  it starts with a band search and the reset gains.
- No interrupt, no bus timing and no multi-device use: one device, polled.
- Standby and wake have run against the twin only (above), not against the RTL in a simulator
  through this code; the logic bench runs its own standby cases on the RTL (docs/logic.md).
