#!/usr/bin/env python3
"""Phase-divider bench (command bench "divider"): the ring (dco_core) and the phase divider
(phdiv) at frozen DCO codes, nominal devices, every block loaded as in the loop
(asrota_bench.blocks.q0_side_loads and fab_output): q0 also drives the real div16 (its reset
shared with phdiv's, as the logic's div_rstb drives both) and the clk_4g outbuf into its 5 fF;
phdiv's output carries its wire and the clk_fab outbuf into its stated 10 fF with the 8x
clock-output wire.

Ratio changes as the logic makes them (the specification's interface: fc as one synchronised
load): bench sources with real edges (T_EDGE) behind a source resistance (R_SRC) drive fc[5:0]
and fc_req; for every change fc takes the new code and fc_req toggles T_LEAD = 1 ns later.
The logic sets fc one reference cycle (4 ns) before the toggle; the divider needs fc steady
only from its load, one and a half output periods or more after the toggle (1.1 ns at ratio
3), so a 1 ns advance gives the code at least 2.1 ns before the load where the logic gives it at
least 5.1: the load is tested with less set-up than the logic gives, and a predicted chain
holds every ratio but 3 and 3.5 (five periods) for its four measured periods only, where the
4 ns advance held the ratios up to 10 for five to nine (453 against 500 ns simulated a corner
at a 250 ps DCO period).
fc then stays steady until the divider's code latches have surely closed
after the load (they are open for the high phase that starts at the load: half a new period
after the new ratio's first output edge, by the schedule's bound on that edge) and M_FC more;
that is shorter than the logic's 32 ns hold, which the divider does not need (its load is
measured in time: latency below).  Four chains of changes (spice.run_many, one ngspice thread each) walk all
33 ratios of the register map; every chain starts with the reset code (ratio 3, fc 0x05, the
RATIO register's reset value, taken while rstb is low) and ends by leaving its last ratio for
ratio 3; chain 0 holds 3 -> 24 -> 3, so every ratio is entered and left, and 3 -> 24 and
24 -> 3 are both in (chains()).

Two kinds of change:
  predicted  (chains 1 to 3, and chain 0): fc_req toggles in the middle of the window from
             which the divider takes the code at a chosen output edge.  The divider's edges
             are predicted from a pre-run of the chains' own deck (the reset code held), and
             its request path takes a toggle at the first tq falling edge after it (S1; tq:
             the divider's output before retiming, rising DELTA ahead of clk_out's rising
             edge), passes it to S2 at the next falling edge, a whole output period later, and
             loads at the tq rising edge half a period after that; the window is one output
             period wide, so a prediction off by up to a quarter of it still gives the chosen
             edge.
             The next code is taken at the edge that ends the ratio's fourth period, or later
             where fc's advance and the latches' open half period need more time (ratios 3
             and 3.5).
  fixed      (chain FIXED_CHAIN, the fast ratios, at least eight changes): fc_req toggles at
             instants the bench does not take from the divider's edges: on the grid of the
             old ratio's nominal output period (ratio * 250 ps) counted from reset release,
             plus the fixed offset FIXED_OFFSETS[i] = i/8 of that period for the chain's i-th
             change (i mod 8), at the first such instant that the bounds allow.  Such a toggle
             may come at any phase of the divider's own clocks, near its synchronizer's
             sampling edge included; the schedule holds each code for the latest take the
             request path allows (2.5 output periods and DELTA_MAX after the toggle) plus four
             periods.  The toggles' measured phases (the toggle's time after the last rising
             edge of clk_out, as a share of the old period) are printed.
Every change counts in every figure.  Every code is in force for at least two output periods
(divider_measure.HOLD) before the next request or the reset, the measured ones for four; the
last code of a chain, which had one period before, now has two (about 0.75 ns more a chain).
Resets (chain RESET_CHAIN, the fixed chain, whose schedule takes nothing from the divider's
edges and which has spare length; reset_times()): rstb, the reset phdiv and div16 share as the
logic's div_rstb drives both, is pulled low for one reference cycle (T_RESET_LOW, 4 ns, as the
logic's band-search trials do, rtl/sequencer.sv) by the same source with real edges behind
R_SRC, then released, twice.  As the logic does (the specification's fc handshake, with
FC_HOLD after div_rstb rises): fc_req's source is cleared to 0 at rstb's fall, with an edge of
its own centred on the same instant, fc holds its code through the reset and the release, and
fc_req's later toggles start from 0 (request_levels()); the bench's next change comes sooner
than the logic's 32 ns hold after the release, as every change here does (above).
  pending  on the chain's change pending_index() (7 -> 10, fc 0x13 -> 0x1D, its eleventh: a
           toggle 0 -> 1): fc takes the new code, fc_req toggles T_LEAD later, and rstb falls
           PEND_AT = 1.25 old nominal periods after the toggle: after S1 has surely taken it
           (at the first tq falling edge after the toggle, at most a period later) and before
           the earliest load (1.5 periods after the toggle), at any phase (pending_ok()).  The
           divider takes the reset (clearing S1..S3, its latches open at the pins, which hold
           the new code), and must run at the new code from the first period after the
           release; the next change (10 -> 3) is made by the handshake from fc_req = 0.  The
           old code holds its four measured periods at their latest before the reset.  Where
           rstb fell is printed against clk_fab's period and the request path: S1's take, the
           divider's take of the reset, and whether the latches loaded before it (the divider's
           own nodes rstgb, ld and S1's output, divider_measure.pending_load; a load before
           rstb's fall fails the measure: the reset did not land on a pending change).
  plain    after the chain's last code's two periods at their latest, no change pending; the
           divider must run on at that code (ratio 3).
After each release the record runs on for the held code's four periods after the first clk_fab
edge (allowing release_latency(): T_RST_LATENCY at ratio 3 and T_RST_SLOPE DCO periods more a
unit of ratio).  The instants follow from the schedule's bounds only, so they fall anywhere in
clk_fab's period: the bench prints where.  The plain reset adds about 10 ns to that chain (4 ns
low, up to 2 ns to the first edge, four 750 ps periods, margins), about 2000 of the bench's
about 100000 time points; the pending one about 4.5 ns more (4 ns low and the first edge's
bound after the release against the handshake's latency, the old code's fourth period before
the reset); the dealing of chains() counts both (10 and 10.5 change chains), and the longest
chain (chain 1, 115.77 ns at a 250 ps DCO period) is set by another chain as before.

Figures (benches/divider_measure.py; the edge from which a code is in force is found in the
waveform, never taken from the schedule):
  period_error_pct  worst over all 33 ratios of |mean clk_fab period over four output periods -
                    ratio * T_dco| / (ratio * T_dco), in %, with T_dco measured on q0 in the
                    same run; for each ratio the worse of its first four periods (from the edge
                    that starts its first period) and its last four (to the edge that starts
                    the next code's)
  ratios            distinct ratios measured
  min_phase_pct     shortest high or low phase of clk_fab across a ratio change, as a share of
                    the shorter of the two periods either side of it, worst over all changes
  two_hot_cycles    output cycles in which more than one select (s0..s7, the mux's nmos
                    enables, above vdd/2) is on, sampled once a cycle at a fixed instant away
                    from the switch: T_GUARD (20 ps) before the last falling edge of the mux
                    node m before each clk_out rising edge (the end of a mux cycle: a switch
                    starts at m's falling edge and is over before the next one), every cycle
                    from T_SAMPLE on; the hand-over's own overlap of a few ps is never sampled
  torn_changes      changes after which some output period (from the toggle to the next one) is
                    neither the old ratio nor the new one, or the old ratio comes back after
                    the new one; and resets after which one of the four periods after the
                    release is not the code held at the pins (the old code back after a
                    pending reset, or a count of neither; the codes after a torn pending reset
                    are not measured and named in a note).  Each period is read as a whole count of eighths of T_dco
                    (divider_measure.eighths: period / (T_dco / 8) rounded; the divider makes
                    whole eighths, 4.2 % apart at ratio 3, and a hand-over's few ps move no
                    count), and a change is in force from the first period whose count is the
                    new ratio's.  A period more than a quarter of an eighth (7.8 ps) off a
                    whole count, a change the divider never takes, or a code held for fewer
                    than two periods fails the measure.  (Before, a period was "of a ratio"
                    within 0.7 % of it, a bound whose comment assumed a 1 to 2 ps hand-over:
                    at ss the first ratio-3 period after 23 -> 3, 0.79 % short from the mux's
                    pull-up hand-over, was read as no ratio and the bench measured nothing.)
  first_period_error_ps
                    worst over every change (every chain, the change back to 3 included) of
                    |first period of the new ratio - ratio * T_dco|, in ps; the change is
                    named in a note with the signed value ([[goal]] at most 2 ps)
  reset_min_phase_pct
                    worst over the resets: shortest high or low phase of clk_fab from its last
                    rising edge before rstb's assertion (the source's step) to the rising edge
                    that ends the fourth period after the release (periods counted from the
                    first rising edge after the release, each read against the held code's
                    count of eighths: torn_changes), as a share (%) of the shorter of the last
                    full period before the assertion and the first full period after the
                    release (divider_measure.reset_phase_share, worst_reset_share; [[goal]] at
                    least 40).  A note for each reset says where the assertion fell: its time
                    after that last rising edge as a share of the period before, and whether
                    clk_fab was high then; for the pending one also where it fell against the
                    request path
  (printed notes: the latency from each toggle to the new ratio's first clk_out edge, worst
  overall and worst out of ratio 24, against the logic's 32 ns hold; cycles with no select on;
  the fixed toggles' phases; each chain's cost)
A failed measure prints every figure as failed and exits 1.  The first three figures are the
specification's rows; the other four are [[goal]] entries of signoff/asrota.toml.

Time step: at most 5 ps (50 steps a 4 GHz DCO cycle), trap integration.
DCO codes: the band and fine code nearest 4.0 GHz at this corner, found by the bench's own
short runs (asrota_bench.blocks.find_lock_code: the code alone, without the model's steps,
in three to five runs a corner in its design runs of 2026-12-20; a code it can't find fails
the bench); the DCO period is measured in the same run as the ratios.
Cost: every run's time points, iterations and the CPU time of its process (the children's
rusage, resource.getrusage(RUSAGE_CHILDREN)), printed as notes; measured figures in
docs/phdiv.md, bench cost.
Command line: --wires N, the wire-load scale (required; signoff/asrota.toml passes
`--wires $wires`): every stated wire load of the deck times N (asrota_bench.spice).
"""
from __future__ import annotations

import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "cosim"))

from asrota_bench import measure, spice  # noqa: E402
import divider_measure as dm  # noqa: E402
import ratio_table  # noqa: E402

NB, NF = 7, 32
T_EDGE = 20e-12          # fc, fc_req and control edges, 0 to 100 % (about 16 ps 10-90 %)
R_SRC = 1e3              # source resistance of code and control inputs (ohm, times rscale)
T_EN = 50e-12            # DCO enable
T_RST = 1.5e-9           # phdiv reset release
T_RST_LATENCY = 2.0e-9   # allowance for the first clk_fab rising edge after release (1.44 ns seen at tt)
E0_NOMINAL = 1.45e-9     # first clk_out rising edge after release (tt pre-run), chains() only
T_MAX = 5e-12            # time step limit: 50 steps a 250 ps DCO cycle
T_NOM = 250e-12          # nominal DCO period: the fixed toggles' grid and the chains' balance
T_LEAD = 1e-9            # fc changes this long before fc_req toggles (the logic: 4 ns; above)
M_FC = 0.15e-9           # fc changes at least this long after the old code's first edge
# tq's rising edge (where the request path samples and loads) comes this long before the
# clk_out rising edge it makes: one mux cycle (a DCO period, less a step's eighth) and the
# retiming flop, the nor and the outbuf.  DELTA places the predicted toggles; DELTA_MIN and
# DELTA_MAX bound the fixed ones.  Measured in the design runs of docs/phdiv.md (code load).
DELTA, DELTA_MIN, DELTA_MAX = 0.20e-9, 0.05e-9, 0.45e-9
T_GUARD = 20e-12         # select sample: this long before the mux node's falling edge
T_SAMPLE = T_RST + 1.0e-9  # selects sampled from here on (the reset's release is over)
T_SETTLE = T_RST + T_RST_LATENCY  # reset code's periods checked from here on
FIXED_CHAIN = 3
# The resets, at instants the bench does not take from the divider's edges, all in chain
# RESET_CHAIN (the fixed chain, whose schedule takes nothing from the divider's edges and which
# has spare length).  Each pulls rstb (phdiv's and div16's, as the logic's div_rstb drives
# both) low for T_RESET_LOW, one reference cycle as in the logic's band-search trials
# (rtl/sequencer.sv), with a real edge through R_SRC, and clears fc_req to 0 at the same edge
# (the logic clears fc_req as div_rstb falls); fc holds its code through the reset and the
# release (the logic holds fc while div_rstb is low and FC_HOLD after), and fc_req's later
# toggles start from 0.
#   pending: on the chain's change pending_index() (its last but one or the one before, whose
#     toggle takes fc_req to 1): rstb falls PEND_AT of the old ratio's nominal period after the
#     toggle, when S1 has surely taken the toggle (at most a period after it) and before the
#     divider can load the code (1.5 old periods or more after the toggle; pending_ok()); the
#     divider must then run at the new code, which its latches take at the pins in reset,
#     from the first period after the release
#   plain: M_RESET after the chain's last code's HOLD periods at their latest, no change
#     pending; the divider must run on at that code.
# After each release the record holds RESET_PERIODS periods of the held code, its first rising
# edge within release_latency() of the release.
RESET_CHAIN = FIXED_CHAIN
T_RESET_LOW = 4e-9
M_RESET = 0.1e-9
PEND_AT = 1.25           # rstb's fall after a pending change's toggle, of the old nominal period
# first clk_fab rising edge after a release: T_RST_LATENCY at ratio 3 and this many DCO periods
# more a unit of ratio (0.64 in the reset-pulse design runs of docs/phdiv.md: 1.28 ns at ratio 3
# and 4.64 ns at ratio 24 at a 250 ps DCO period)
T_RST_SLOPE = 0.75
RESET_PERIODS = dm.PERIODS
FIXED_OFFSETS = tuple(i / 8 for i in range(8))   # of the old ratio's nominal period
N_CHAINS = 4
RESET_FC = 0x05          # the RATIO register's reset code: ratio 3


def codes() -> dict:
    """The band and fine code nearest 4.0 GHz at this corner, by the bench's own runs."""
    from asrota_bench import blocks
    found, info = blocks.find_lock_code(4.0e9, name="divider_codes")
    return {"band": int(found.band), "fine": int(found.fine),
            "source": f"found at this corner, {found.freq / 1e9:.4f} GHz", "info": info}


def ratio_rows():
    return [(float(r), fc) for r, fc, *_ in ratio_table.table()]


def chains(n: int = N_CHAINS) -> list[list[tuple[float, int]]]:
    """n chains (n >= 2) of (ratio, fc), each starting with the reset code (ratio 3) and
    ending with ratio 3.  Chain 0 is 3 -> 24 -> 3 and then a share of the others ascending;
    chain FIXED_CHAIN takes the fast ratios (up to 7, whose holds are the shortest, so that
    toggles at fixed instants cost little more); the others are dealt from the
    highest down, each to the chain whose schedule (at a nominal 250 ps DCO period) is then
    the shortest; every chain's share is in ascending order."""
    by = dict(ratio_rows())
    lo, hi = min(by), max(by)
    fast = sorted(r for r in by if lo < r <= 7.0)
    rest = sorted((r for r in by if r not in (lo, hi) and r not in fast), reverse=True)
    heads = {0: [lo, hi, lo]}
    parts = {i: ([] if i != FIXED_CHAIN else list(fast)) for i in range(n)}

    def chain(i, part):
        head = heads.get(i, [lo])
        return [(r, by[r]) for r in head + sorted(part) + [lo]]

    def length(i, part):
        return schedule(chain(i, part), T_NOM, T_RST + E0_NOMINAL, fixed=(i == FIXED_CHAIN),
                        reset=(i == RESET_CHAIN))[1]

    for r in rest:
        i = min(parts, key=lambda i: (length(i, parts[i] + [r]), i))
        parts[i].append(r)
    return [chain(i, parts[i]) for i in range(n)]


def schedule(chain, t_dco, e0, fixed=False, reset=False):
    """([(ratio, fc, t_req, measured)], t_stop) for one chain: the first code is the reset
    code (t_req None), in force from reset release, whose first output edge is e0 (predicted
    chains: the pre-run's; its edges e0 + k ratio t_dco); every next code gets fc at
    t_req - T_LEAD and its toggle at t_req.

    Predicted: the request path takes a toggle at the first tq falling edge after it (S1),
    passes it on at the next falling edge (S2) and loads at the tq rising edge after that, 1.5
    output periods after S1's edge; tq rises DELTA before clk_out and falls half a period
    later; so a toggle in the window from e_(j-3) + P/2 - DELTA to e_(j-2) + P/2 - DELTA (e:
    the old ratio's predicted clk_out edges, P its period) is taken at e_j.  The toggle goes
    in the middle of that window, e_j - 2 P - DELTA, half an output period from either end.  e_j is the first edge that ends at least four of the old ratio's periods and leaves
    fc's change (T_LEAD before the toggle) M_FC after the old code's latches closed (half an
    old period after its own first edge).

    Fixed: the toggle at the first instant T_RST + k P + FIXED_OFFSETS[i mod 8] P (P the old
    ratio's nominal period, ratio * T_NOM, k whole) that is at least four old periods after
    the old code's latest possible first edge less the request path's shortest latency
    (1.5 P + DELTA_MIN: a toggle just before S1's edge) and leaves fc's change M_FC after the
    latches' latest close (half an old period after that latest edge); the new code's latest
    first edge is then 2.5 old periods and DELTA_MAX after the toggle (a toggle just after
    S1's edge).

    The last code is held for divider_measure.HOLD (two) of its periods after its (latest)
    first edge, with 1 % added, and then 0.3 ns.  With reset (the fixed chain only), the
    resets of reset_times(): the change pending_index() is pending at a reset (its toggle
    placed so that the old code holds its four periods at their latest before the reset, its
    new code's latest first edge release_latency() after the release, from which the next
    change is placed as after any other take), and the plain reset comes M_RESET after the
    last code's two periods instead of the 0.3 ns; the record runs RESET_PERIODS periods of
    the held code after release_latency() from that release, with 1 % and 0.2 ns added.
    Every code but the first and the last is measured."""
    out, t_stop, _ = _plan(chain, t_dco, e0, fixed, reset)
    return out, t_stop


def reset_times(chain, t_dco, e0, fixed=False):
    """The chain's resets (schedule(), reset), in time order: [(t_assert, t_release, k)],
    k the index in the chain of the code whose change is pending at that reset, None for the
    plain reset after the last code.  rstb's source steps low at t_assert and high at
    t_release = t_assert + T_RESET_LOW, each a T_EDGE edge centred on its instant; fc_req's
    source steps to 0 at t_assert.  The instants follow from the schedule's bounds (the
    nominal grid, the fixed offsets and the DCO period's bound), never from the divider's
    edges."""
    return _plan(chain, t_dco, e0, fixed, True)[2]


def pending_index(chain, t_dco=T_NOM):
    """The index of the chain's change that the pending reset lands on: the last change
    before the final one (into ratio 3) whose toggle takes fc_req to 1 (an odd change: the
    chain's first toggle goes 0 -> 1, so that the reset's clear of fc_req is an edge), not the
    first (its old code then entered and measured as any other), and whose old ratio lets the
    reset fall after S1's take and before the earliest load (pending_ok()); None when there is
    none."""
    ks = [k for k in range(3, len(chain) - 1, 2) if pending_ok(chain[k - 1][0], t_dco)]
    return ks[-1] if ks else None


def release_latency(ratio, tp):
    """Bound on the first clk_fab rising edge after a release at this ratio (tp: the DCO
    period's bound): T_RST_LATENCY at ratio 3, T_RST_SLOPE DCO periods more a unit of ratio."""
    return T_RST_LATENCY + T_RST_SLOPE * max(ratio - 3.0, 0.0) * tp


def pending_ok(old, t_dco):
    """True when a reset PEND_AT of the old ratio's nominal period after the toggle lands on
    the change with the request inside the divider and its load not yet made, at any phase of
    the divider's edges and a DCO period within 1 % of t_dco: S1 has taken the toggle (at the
    first tq falling edge after it, at most an old period later; 0.1 ns more for its set-up
    and clock-to-q), and rstb falls 0.1 ns or more before the earliest load (the tq rising
    edge 1.5 old periods after the toggle, for a toggle just before S1's edge).  The take then
    also comes before the load: a take that waits (tq or clk_fab high at rstb's fall) waits
    for clk_fab's fall, which ends the high phase that starts before the load's own tq rise
    (docs/phdiv.md, bench figures)."""
    p_hi, p_lo = old * t_dco * 1.01, old * t_dco / 1.01
    d = PEND_AT * old * T_NOM
    return p_hi + 0.1e-9 <= d and d + 0.1e-9 <= 1.5 * p_lo


def _plan(chain, t_dco, e0, fixed, reset):
    tp = t_dco * 1.01
    out = [(chain[0][0], chain[0][1], None, False)]
    if reset and not fixed:
        raise ValueError("the resets are in the fixed chain only: the predicted toggles take "
                         "the divider's edges from a run without them")
    k_pend = pending_index(chain, t_dco) if reset else None
    resets = []
    # predicted first edge, and its latest bound (the fixed toggles take nothing from the
    # prediction: their first bound is T_RST_LATENCY after reset release)
    e_take, late = e0, (T_RST + T_RST_LATENCY if fixed else e0)
    i_fixed = 0
    for k in range(1, len(chain)):
        ratio, fc = chain[k]
        old = chain[k - 1][0]
        if not fixed:
            p = old * t_dco
            j = 4
            while True:
                e_j = e_take + j * p
                t_req = e_j - 2.0 * p - DELTA
                if (t_req - T_LEAD >= e_take + 0.5 * p + M_FC
                        and t_req - T_LEAD >= T_RST + M_FC):
                    break
                j += 1
            e_take = late = e_j
        else:
            pn = old * T_NOM
            po = old * tp
            t_min = max(late + 4 * po - (1.5 * po + DELTA_MIN), late + 0.5 * po + M_FC + T_LEAD,
                        T_RST + M_FC + T_LEAD)
            if k == k_pend:
                # the old code's four periods at their latest before the reset
                t_min = max(t_min, late + dm.PERIODS * po + M_RESET - PEND_AT * pn)
            off = FIXED_OFFSETS[i_fixed % len(FIXED_OFFSETS)] * pn
            i_fixed += 1
            kk = int(np.ceil((t_min - off - T_RST) / pn))
            t_req = T_RST + kk * pn + off
            if k == k_pend:
                t_assert = t_req + PEND_AT * pn
                resets.append((t_assert, t_assert + T_RESET_LOW, k))
                late = t_assert + T_RESET_LOW + release_latency(ratio, tp)
            else:
                late = t_req + 2.5 * po + DELTA_MAX
        out.append((ratio, fc, t_req, 0 < k < len(chain) - 1))
    t_held = late + dm.HOLD * chain[-1][0] * tp
    if not reset:
        return out, t_held + 0.3e-9, None
    t_assert = t_held + M_RESET
    t_release = t_assert + T_RESET_LOW
    resets.append((t_assert, t_release, None))
    t_stop = (t_release + release_latency(chain[-1][0], tp)
              + RESET_PERIODS * chain[-1][0] * tp + 0.2e-9)
    return out, t_stop, resets


def request_levels(sched, resets=()):
    """fc_req's source levels [(t, level)] from 0: each change's toggle flips it, each reset's
    assertion (resets: [(t_assert, t_release, k)]) clears it to 0, so the toggles after a
    reset start from 0.  Steps at equal levels are kept (the PWL skips them)."""
    ev = sorted([(t, 1) for _, _, t, _ in sched[1:]] + [(ta, 0) for ta, _, _ in resets])
    out, level = [(0.0, 0)], 0
    for t, toggle in ev:
        level = (1 - level) if toggle else 0
        out.append((t, level))
    return out


def _pwl(points):
    """points [(t, level 0/1)], the first at 0: a step signal with real edges of T_EDGE
    centred on each t."""
    out = [f"0 {{{points[0][1]}*vdd}}"]
    last = points[0][1]
    for t, v in points[1:]:
        if v != last:
            t0 = max(t - T_EDGE / 2, 0)
            out.append(f"{t0:.6g} {{{last}*vdd}} {t0 + T_EDGE:.6g} {{{v}*vdd}}")
            last = v
    return "PWL(" + " ".join(out) + ")"


NODES = ["q0", "clk_out", "xdiv.m"] + [f"xdiv.s{k}" for k in range(8)]
# with resets also: rstb at the pins, the reset as the divider takes it (rstgb), the code
# latches' load enable and the first request flop (S1), for where a pending reset fell
RESET_NODES = ["rstb", "fc_req", "xdiv.rstgb", "xdiv.xsd.ld", "xdiv.xsd.q1"]


def deck(sched, t_stop, dco, rst=None):
    """The chain's deck; rst [(t_assert, t_release, k)] (reset_times()): rstb's source low
    again between each pair, fc_req's cleared to 0 at each t_assert (request_levels())."""
    from asrota_bench import blocks
    L = ["* Asrota divider bench: dco_core and phdiv at frozen codes (made by benches/divider.py)",
         # nominal run: parallel instances merged (exact, benches/asrota_bench/spice.py merge_parallel)
         spice.header_text(), spice.merge_parallel(spice.leaf_netlist_text()),
         spice.parents_text()]
    L.append("Vdd vdd 0 {vdd}")
    L.append("Vss vss 0 0")
    L.append(f"* frozen DCO codes: band {dco['band']}, fine {dco['fine']} ({dco['source']}), dsm 0")
    L += blocks.code_sources(dco["band"], dco["fine"], 0, R_SRC)
    L.append(f"Ven s_en 0 PWL(0 0 {T_EN:.6g} 0 {T_EN + T_EDGE:.6g} {{vdd}})")
    L.append(f"Ren s_en en {{{R_SRC:g}*rscale}}")
    L.append("Cw_en en 0 {wires*cwire*cscale}")
    band = " ".join(f"band{k}" for k in range(NB - 1, -1, -1))
    fine = " ".join(f"fine{i}" for i in range(NF - 1, -1, -1))
    qs = " ".join(f"q{k}" for k in range(8))
    L.append(f"Xcore en {band}\n+ {fine}\n+ dsm {qs} vdd vss dco_core")
    # every switched load's switch node starts at the level it settles at while the ring runs
    # (blocks.switch_node_ic): from 0 V the switch nodes charge through their holding
    # resistors (time constants of up to 2.3 ns on the band nodes, about 1 MOhm times the node
    # on the fine units; circuits/dco_stage.sp) and the DCO period would drift through the
    # first ratios
    switch_ic = blocks.switch_node_ic(dco["band"], dco["fine"], 0)
    L.append("* ratio code and load request: PWL sources with real edges through a source "
             "resistance; fc changes T_LEAD before each toggle of fc_req")
    fcs = [(0.0, sched[0][1])] + [(t - T_LEAD, fc) for _, fc, t, _ in sched[1:]]
    for b in range(6):
        L.append(f"Vfc{b} s_fc{b} 0 {_pwl([(t, (fc >> b) & 1) for t, fc in fcs])}")
        L.append(f"Rfc{b} s_fc{b} fc{b} {{{R_SRC:g}*rscale}}")
        L.append(f"Cw_fc{b} fc{b} 0 {{wires*cwire*cscale}}")
    # fc_req toggles at each request and is cleared to 0 as rstb falls (the logic's fc
    # handshake); fc holds its code through a reset
    L.append(f"Vfc_req s_fc_req 0 {_pwl(request_levels(sched, rst or ()))}")
    L.append(f"Rfc_req s_fc_req fc_req {{{R_SRC:g}*rscale}}")
    L.append("Cw_fc_req fc_req 0 {wires*cwire*cscale}")
    rst_pwl = f"0 0 {T_RST - T_EDGE:.6g} 0 {T_RST:.6g} {{vdd}}"
    for ta, tr, _ in rst or ():
        # each reset: a step low and a step high, each a real edge
        rst_pwl += (f" {ta - T_EDGE / 2:.6g} {{vdd}} {ta + T_EDGE / 2:.6g} 0"
                    f" {tr - T_EDGE / 2:.6g} 0 {tr + T_EDGE / 2:.6g} {{vdd}}")
    L.append(f"Vrst s_rstb 0 PWL({rst_pwl})")
    L.append(f"Rrst s_rstb rstb {{{R_SRC:g}*rscale}}")
    L.append("Cw_rstb rstb 0 {wires*cwire*cscale}")
    L += blocks.q0_side_loads("rstb")
    L.append(f"Xdiv {qs} fc5 fc4 fc3 fc2 fc1 fc0 fc_req rstb clk_fab vdd vss phdiv")
    L += blocks.fab_output("clk_fab", "clk_out")
    L.append(spice.TRAN_OPTIONS)
    # only the waveforms the measure reads are kept (the solution is the same)
    nodes = NODES + (RESET_NODES if rst else [])
    L.append(".save " + " ".join(f"v({n})" for n in nodes))
    # No operating point: the ring's DC solution is not unique; start from its parked state.
    L.append(switch_ic)
    L.append(".ic " + " ".join(f"v(xcore.p{k})={'0' if k < 4 else '{vdd}'}" for k in range(8)))
    L.append(".ic " + " ".join(f"v(q{k})={'{vdd}' if k < 4 else '0'}" for k in range(8)))
    L.append(f".tran {T_MAX:.3g} {t_stop:.6g} 0 {T_MAX:.3g} uic")
    # rusage: the run's time points and iterations in the log (spice.run_cost)
    L.append(".control\nrun\nset wr_singlescale\nwrdata wave.txt "
             + " ".join(f"v({n})" for n in nodes) + "\nrusage all\n.endc\n.end")
    return "\n".join(L)


def pre_run(dco, vdd, first):
    """DCO period and the first clk_out rising edge after reset release from a short run of
    the chains' deck with their reset code held (for the schedule only; the figures use the
    DCO period measured in each chain's own run).  Up to the chains' first toggle this is
    their own waveform.  Fails unless the edges after reset release come at the ratio times
    the DCO period."""
    ratio, fc = first
    t_stop = T_RST + T_RST_LATENCY + 3 * ratio * 260e-12
    sched = [(ratio, fc, None, False)]
    folder = spice.run_folder("divider_pre")
    spice.run(deck(sched, t_stop, dco), folder, name="deck", needs=["wave.txt"],
              nice=spice.SIDE_NICE)
    w = spice.read_wrdata(folder / "wave.txt", NODES)
    sel = w["time"] > 1e-9
    t_dco = 1.0 / measure.frequency(w["time"][sel], w["q0"][sel], vdd, skip=2)
    rises = measure.edges(w["time"], w["clk_out"], vdd / 2, True)
    rises = rises[rises > T_RST]
    if rises.size < 3:
        raise measure.MeasureError(f"pre-run: {rises.size} clk_out rising edges after reset "
                                   "release; need 3")
    per = np.diff(rises) / (ratio * t_dco)
    if np.max(np.abs(per - 1)) > 0.01:
        raise measure.MeasureError(f"pre-run: clk_out periods {per} of ratio {ratio:g} times "
                                   "the DCO period")
    return t_dco, float(rises[0])


def run_chain(idx, chain, dco, t_dco, e0):
    fixed, reset = idx == FIXED_CHAIN, idx == RESET_CHAIN
    sched, t_stop = schedule(chain, t_dco, e0, fixed=fixed, reset=reset)
    rst = reset_times(chain, t_dco, e0, fixed=fixed) if reset else None
    folder = spice.run_folder(f"divider_chain{idx}")
    t0 = time.time()
    log = spice.run(deck(sched, t_stop, dco, rst), folder, name="deck", needs=["wave.txt"],
                    nice=spice.SIDE_NICE)
    w = spice.read_wrdata(folder / "wave.txt", NODES + (RESET_NODES if rst else []))
    return (sched, t_stop, rst, w, time.time() - t0,
            spice.run_cost(log.read_text(errors="replace")))


def analyse(idx, sched, rst, w, vdd):
    """One chain's figures (divider_measure.chain_with_resets, which reads the changes with
    chain_figures and each reset with reset_phase_share, and select_counts; for a pending
    reset, where it fell against the request path, divider_measure.pending_load) and notes."""
    t, q0, clk = w["time"], w["q0"], w["clk_out"]
    sel = t > T_RST
    t_dco = 1.0 / measure.frequency(t[sel], q0[sel], vdd, skip=4)
    rises = measure.edges(t, clk, vdd / 2, True)
    falls = measure.edges(t, clk, vdd / 2, False)
    rises = rises[rises > T_RST]
    falls = falls[falls > rises[0]] if rises.size else falls
    codes = [(r, t_req, meas) for r, _, t_req, meas in sched]
    fig = dm.chain_with_resets(rises, falls, codes, t_dco, T_SETTLE, rst or [], RESET_PERIODS)
    for (ta, tr, k), rec in zip(rst or [], fig["resets"]):
        rec["t_assert"], rec["t_release"] = ta, tr
        rec["load"] = None
        if k is not None:
            t_req = sched[k][2]
            rec["t_req"] = t_req
            rec["load"] = dm.pending_load(t, w["rstb"], w["xdiv.rstgb"], w["xdiv.xsd.ld"],
                                          w["xdiv.xsd.q1"], t_req, vdd)
            # fc_req at the pin: low from rstb's fall (its own edge) to the next toggle
            nxt = [x[2] for x in sched[k + 1:]]
            win = (t > ta + 0.1e-9) & (t < (nxt[0] if nxt else t[-1]))
            if not np.any(win) or np.max(w["fc_req"][win]) > vdd / 2:
                raise measure.MeasureError(f"fc_req is not held at 0 from the reset at "
                                           f"{ta * 1e9:.3f} ns to the next toggle")
    keep = t >= T_SAMPLE - 0.5e-9
    counts = dm.select_counts(t[keep], [w[f"xdiv.s{k}"][keep] for k in range(8)],
                              w["xdiv.m"][keep], rises[rises > T_SAMPLE], vdd, T_GUARD)
    fig["two_hot"] = int(np.sum(counts > 1))
    fig["no_select"] = int(np.sum(counts == 0))
    fig["cycles"] = int(counts.size)
    fig["t_dco"] = t_dco
    phases = []
    pend = {k for _, _, k in rst or [] if k is not None}
    if idx == FIXED_CHAIN:
        for k, (_, _, t_req, _) in enumerate(sched[1:], start=1):
            before = rises[rises <= t_req]
            if k not in pend and before.size >= 2:
                phases.append((t_req - before[-1]) / (before[-1] - before[-2]))
    fig["phases"] = phases
    return fig


def reset_note(idx, sched, rec):
    """A reset's printed note: where it fell, the periods either side and after the release,
    and for a pending reset where it fell against the request path."""
    ta, tr = rec["t_assert"], rec["t_release"]
    head = (f"reset (chain {idx}, "
            + ("plain, no change pending" if rec["k"] is None else
               f"on the pending change {rec['old']:g} -> {rec['held']:g}")
            + f"): rstb low at {ta * 1e9:.4f} ns for {(tr - ta) * 1e9:g} ns, "
            f"{rec['at']:.3f} of the clk_fab period after its last rising edge, in its "
            f"{'high' if rec['high'] else 'low'} phase; shortest phase {rec['share']:.2f} % of "
            f"the shorter of the periods either side ({rec['p_before'] * 1e12:.1f} / "
            f"{rec['p_after'] * 1e12:.1f} ps); after the release "
            + " ".join(f"{x:g}" for x in rec["after"]) + " DCO periods against the held code's "
            f"{rec['held']:g}: " + ("torn" + (" (the old code back)" if rec["old_back"] else "")
                                    if rec["torn"] else "whole"))
    ld = rec.get("load") and rec["load"]
    if rec["k"] is None or not isinstance(ld, dict):
        return head
    t_req = rec["t_req"]
    p_old = rec["p_before"]
    return (head + f"; fc {sched[rec['k'] - 1][1]:#04x} -> {sched[rec['k']][1]:#04x} at "
            f"{(t_req - T_LEAD) * 1e9:.4f} ns, fc_req 0 -> 1 at {t_req * 1e9:.4f} ns and cleared "
            f"to 0 with rstb's fall at {ld['fall'] * 1e9:.4f} ns ({(ld['fall'] - t_req) * 1e9:.3f}"
            f" ns, {(ld['fall'] - t_req) / p_old:.3f} old periods after the toggle; the earliest "
            f"load 1.5 periods after it); "
            + (f"S1 had taken the toggle at {ld['s1'] * 1e9:.4f} ns" if ld["s1"] is not None
               else "S1 had not taken the toggle")
            + f"; the divider took the reset at {ld['take'] * 1e9:.4f} ns "
            f"({(ld['take'] - ld['fall']) * 1e12:.0f} ps after rstb's fall), "
            + ("with no load of the new code before it" if ld["load"] is None else
               f"after a load of the new code at {ld['load'] * 1e9:.4f} ns"))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    spice.add_wires_option(ap)
    spice.set_wires(ap.parse_args(argv).wires)
    spice.note(f"wire loads at {spice.wires():g} times the stated ones")
    vdd = float(spice.corner()["vdd"])
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        dco = codes()
    except (spice.SimError, measure.MeasureError) as error:
        spice.fail(f"DCO codes: {error}")
        return 1
    spice.note(f"DCO codes band {dco['band']} fine {dco['fine']} ({dco['source']}); "
               f"time step at most {T_MAX * 1e12:.0f} ps")
    cs = chains()
    if len({c[0] for c in cs}) != 1 or cs[0][0] != (3.0, RESET_FC):
        spice.fail("the chains do not all start with the reset code: one pre-run can't predict them")
        return 1
    try:
        t_pre, e0 = pre_run(dco, vdd, cs[0][0])
    except (spice.SimError, measure.MeasureError) as error:
        spice.fail(f"pre-run: {error}")
        return 1
    spice.note(f"pre-run (ratio {cs[0][0][0]:g} held): DCO period {t_pre * 1e12:.3f} ps, first "
               f"clk_out rising edge {e0 * 1e9:.4f} ns")
    if os.environ.get("DIVIDER_QUICK"):   # design runs only: a short chain of each
        # (the reset chain keeps a change more, so that its pending reset has a change before)
        cs = [c[:3 + (i == RESET_CHAIN)] + (c[-1:] if c[2][0] != c[-1][0] else [])
              for i, c in enumerate(cs)]
        spice.note("short chains (DIVIDER_QUICK): not the full 33 ratios")
    # ASROTA_JOBS caps the chains run side by side (design runs on fewer cores)
    workers = min(len(cs), spice.jobs()) if os.environ.get("ASROTA_JOBS") else len(cs)
    try:
        results = spice.run_many([lambda i=i, c=c: run_chain(i, c, dco, t_pre, e0)
                                  for i, c in enumerate(cs)], workers=workers)
    except spice.SimError as error:
        spice.fail(str(error))
        return 1
    names = ("period_error_pct", "ratios", "min_phase_pct", "two_hot_cycles", "torn_changes",
             "first_period_error_ps", "reset_min_phase_pct")
    errors, shares, torn, two_hot, none, cycles, lat, phases = [], [], 0, 0, 0, 0, [], []
    first, resets, failed, unmeasured = [], [], [], []
    try:
        for idx, (sched, t_stop, rst, w, secs, cost) in enumerate(results):
            try:
                fig = analyse(idx, sched, rst, w, vdd)
            except measure.MeasureError as error:
                # every chain is read, so that each failure is named; then none counts
                spice.note(f"chain {idx}: {len(sched)} codes, {t_stop * 1e9:.1f} ns simulated, "
                           f"{secs:.0f} s wall"
                           + (f", {cost['points']:.0f} time points, {cost['iterations']:.0f} "
                              f"iterations" if cost else "") + f"; not measured: {error}")
                failed.append(idx)
                continue
            errors += fig["errors"]
            shares += fig["shares"]
            torn += fig["torn"]
            two_hot += fig["two_hot"]
            none += fig["no_select"]
            cycles += fig["cycles"]
            lat += fig["latency"]
            phases += fig["phases"]
            first += [(idx,) + x for x in fig["first"]]
            resets += [(idx, sched, rec) for rec in fig["resets"]]
            unmeasured += fig["not_measured"]
            n_pend = sum(rec["k"] is not None for rec in fig["resets"])
            spice.note(f"chain {idx} ({'fixed' if idx == FIXED_CHAIN else 'predicted'} "
                       f"toggles" + (f", {n_pend} reset(s) on a pending change and a plain "
                                     "reset after its last code" if rst else "") + "): "
                       f"{len(sched)} codes, T_dco {fig['t_dco'] * 1e12:.2f} ps, "
                       f"{t_stop * 1e9:.1f} ns simulated, {secs:.0f} s wall"
                       + (f", {cost['points']:.0f} time points, {cost['iterations']:.0f} "
                          f"iterations" if cost else ""))
        if failed:
            raise measure.MeasureError(f"chain(s) {', '.join(map(str, failed))} not measured")
        worst, at = dm.worst_period_error(errors)
        first_err, f_old, f_new, f_signed = dm.worst_first_period([x[1:] for x in first])
        f_chain = next(x[0] for x in first if x[1:] == (f_old, f_new, f_signed))
        if len(phases) < 8 and not os.environ.get("DIVIDER_QUICK"):
            raise measure.MeasureError(f"{len(phases)} toggles at fixed instants; at least 8")
        if (not any(rec["k"] is not None for _, _, rec in resets)
                and not os.environ.get("DIVIDER_QUICK")):
            raise measure.MeasureError("no chain measured a reset on a pending change")
        if not any(rec["k"] is None for _, _, rec in resets):
            raise measure.MeasureError("no chain measured the plain reset")
    except measure.MeasureError as error:
        spice.note(f"measurement could not be made: {error}")
        for name in names:
            spice.emit(name, None)
        return 1
    spice.emit("period_error_pct", worst)
    spice.emit("ratios", len({round(r, 4) for r, _, _ in errors}))
    if unmeasured:
        spice.note("not measured after a torn reset: ratios "
                   + ", ".join(f"{r:g}" for r in unmeasured))
    spice.emit("min_phase_pct", min(shares))
    spice.emit("two_hot_cycles", two_hot)
    spice.emit("torn_changes", torn)
    spice.emit("first_period_error_ps", first_err * 1e12)
    spice.emit("reset_min_phase_pct", dm.worst_reset_share([rec for _, _, rec in resets]))
    spice.note(f"worst period error at ratio {at:g}; {len(shares)} changes, "
               f"{len(phases)} of them at fixed instants; {cycles} output cycles sampled, "
               f"{none} with no select on")
    spice.note(f"first period of a new ratio: worst {f_signed * 1e12:+.2f} ps against ratio x "
               f"T_dco at {f_old:g} -> {f_new:g} (chain {f_chain}); every change read in "
               f"eighths of T_dco (divider_measure.eighths)")
    for idx, sched, rec in resets:
        spice.note(reset_note(idx, sched, rec))
    spice.note("fixed toggles' phases in the old period: "
               + " ".join(f"{p:.3f}" for p in sorted(phases)))
    worst_lat = max(lat, key=lambda x: x[2])
    from24 = [x for x in lat if x[0] == 24.0]
    spice.note(f"latency toggle to the new ratio's first clk_out edge: worst {worst_lat[2] * 1e9:.3f} ns "
               f"({worst_lat[0]:g} -> {worst_lat[1]:g}); out of ratio 24: "
               + ", ".join(f"{x[2] * 1e9:.3f} ns (to {x[1]:g})" for x in from24)
               + "; the logic holds fc for 32 ns")
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (ru1.ru_utime - ru0.ru_utime) + (ru1.ru_stime - ru0.ru_stime)
    spice.cost_note()
    spice.note(f"CPU of the bench's ngspice runs (children's rusage): {cpu / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
