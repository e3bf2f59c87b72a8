"""Asrota's bang-bang loop stepped one reference cycle at a time (the cited dissertation,
Section 4.1.3: the event model of Eqs. 4.3 to 4.7, with the DSM of Eqs. 4.8 to 4.10 inside the
logic), with the real logic's Python twin in the loop.

Per reference cycle k (rising edge t_r(k), falling edge t_f(k) = t_r(k) + T_ref/2):

  reference  t_r(k) = k T_ref + step(k) + a sin(2 pi f_m k T_ref) + j_ref(k),
             j_ref ~ N(0, ref_jitter)                                            (Eq. 4.3)
  DCO        its rising edges follow t(m+1) = t(m) + T(code) (1 + y(k)) + w(m), where
             T(code) = model.dco.period_s of the codes in force (set at the last falling
             edge), y the flicker frequency noise held over a reference cycle and
             w ~ N(0, sigma_T) the white period jitter                           (Eq. 4.6)
             A code change at t_f keeps the phase: the running period's rest is stretched
             by T_new / T_old.  en_dco low parks the ring; on en_dco rising its first edge
             comes at t_f + start delay + T/2 (model.divider), at the first start
             ref_phase_s later.
  divider    counts DCO rising edges after div_rstb rose (model.divider); fb rises at the
             8th, 24th, ... plus div_delay, falls at the 16th, 32nd, ...; div_rstb low holds
             fb low                                                             (Eq. 4.7)
  detector   dt(k) = t_fb - t_r(k) for the feedback rising edge nearest to t_r(k) within
             half a reference period (the same rule as the transistor loop's measurement,
             benches/asrota_bench/loop_measure.detector_errors); up(k) = model.detector.decide.
             With no such edge, up(k) is read from fb's level: 1 while fb is low (late, or the
             divider in reset), 0 while high; dt(k) is then NaN.                (Eq. 4.4)
  feedback   fb(k): fb's rising edges in (t_f(k-1), t_f(k)], from the same edge times: 1 a
             cycle while the loop holds its phase, 0 or 2 in a cycle where it slips a period,
             0 while the divider is held or the ring parked (a rise still in flight when
             div_rstb falls is dropped, as the divider's reset holds fb low)
  logic      at t_f(k) the logic takes up(k) and fb(k) (logic.clock(up, fb)) and gives the
             new codes, en_dco and div_rstb, which act from t_f(k).        (Eqs. 4.4, 4.5)

simulate() closes the loop around a Python logic (the twin); Plant is the same analog side
stepped by hand, detect() then apply() each cycle, for a logic that runs elsewhere.

Noise sources: "dco_white" (w), "dco_flicker" (y, one-sided spectrum of the fractional period
S_y(f) = 2 sigma_T^2 f0 fc / f, model.noise), "ref" (j_ref), "det" (the detector's input
noise).  The delta-sigma and bang-bang quantisation are the logic's and the detector's own and
always act.  Each source draws from its own child generator of rng, so switching one off
leaves the others' draws as they were.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from . import dco, detector, divider, noise as noise_mod
from .params import N_FINE, BlockParams

NOISE_SOURCES = ("dco_white", "dco_flicker", "ref", "det")
OUTPUTS = ("en_dco", "div_rstb", "band", "fine", "dsm", "fc", "locked", "lol", "ovf", "word")


@dataclass
class Trace:
    """Per reference cycle k (arrays of n_cycles): t_ref_s (rising edge), err_s (detector
    input time error t_fb - t_ref, NaN without a feedback edge within half a cycle), up, and
    the logic's outputs after that cycle's falling edge: band, fine (ones of the
    thermometer), dsm, word_units (fine word / 256), locked, lol, ovf, en_dco, div_rstb; fb,
    the feedback's rising edges in the cycle (the logic's fb input).
    enable_cycle: the cycle whose falling edge wrote CTRL.enable (None if never).
    edges_s: every DCO rising edge (the 4 GHz output) when asked for, else None."""
    t_ref_s: np.ndarray
    err_s: np.ndarray
    up: np.ndarray
    band: np.ndarray
    fine: np.ndarray
    dsm: np.ndarray
    word_units: np.ndarray
    locked: np.ndarray
    lol: np.ndarray
    ovf: np.ndarray
    en_dco: np.ndarray
    div_rstb: np.ndarray
    fb: np.ndarray
    enable_cycle: int | None
    edges_s: np.ndarray | None
    params: BlockParams

    @property
    def n_cycles(self) -> int:
        return int(self.t_ref_s.size)

    def flag_cycle(self) -> int | None:
        """The first cycle from which the lock flag stays high to the end (None: low at the
        end)."""
        if self.locked.size == 0 or self.locked[-1] != 1:
            return None
        low = np.nonzero(self.locked == 0)[0]
        return int(low[-1] + 1) if low.size else 0


def _get(out, name):
    try:
        return getattr(out, name)
    except AttributeError:
        try:
            return out[name]
        except (KeyError, TypeError, IndexError):
            raise TypeError(f"the logic's outputs have no {name!r}") from None


def _int_out(out, name, lo, hi):
    v = _get(out, name)
    if isinstance(v, bool):
        v = int(v)
    if not isinstance(v, (int, np.integer)) or not lo <= v <= hi:
        raise ValueError(f"logic output {name} = {v!r} is not an integer {lo}..{hi}")
    return int(v)


def _sources(noise) -> set:
    if noise is True:
        return set(NOISE_SOURCES)
    if noise is False or noise is None:
        return set()
    chosen = set(noise)
    bad = chosen - set(NOISE_SOURCES)
    if bad:
        raise ValueError(f"unknown noise sources {sorted(bad)}; known: {NOISE_SOURCES}")
    return chosen


def _writes(writes, n_cycles):
    table = {}
    for w in writes or ():
        try:
            cycle, addr, data = w
        except (TypeError, ValueError):
            raise ValueError(f"a write must be (cycle, addr, data), got {w!r}") from None
        for v in (cycle, addr, data):
            if isinstance(v, bool) or not isinstance(v, (int, np.integer)):
                raise ValueError(f"write {w!r}: cycle, address and data must be integers")
        if not 0 <= cycle < n_cycles:
            raise ValueError(f"write {w!r} lies outside the {n_cycles} cycles")
        if not (0 <= addr < 16 and 0 <= data < 1 << 16):
            raise ValueError(f"write {w!r}: address 0..15 and data 0..65535")
        if cycle in table:
            raise ValueError(f"two writes at cycle {cycle}: the register port takes one a cycle")
        table[int(cycle)] = (int(addr), int(data))
    return table


class Plant:
    """The loop's analog side one reference cycle at a time: reference, DCO, divider and
    detector (module docstring), for a logic outside Python's reach as well (a cocotb bench
    driving the RTL): per cycle k call detect() for up(k) at t_r(k), clock the logic at the
    falling edge with it and fb_edges (the feedback's rising edges of the cycle; fb_times the
    times of those edges), then apply(outputs) with the logic's outputs after that edge.
    Arguments as simulate's; trace() gives the Trace of the cycles applied so far (the
    logic's own outputs as given to apply).  enable_cycle is the caller's to set."""

    def __init__(self, p: BlockParams, n_cycles: int, rng=None, *, ref_phase_s: float = 0.0,
                 ref_step=None, ref_pm=None, period_offset_s: float = 0.0, noise=True,
                 record_edges: bool = False):
        if isinstance(n_cycles, bool) or int(n_cycles) != n_cycles or n_cycles < 1:
            raise ValueError("n_cycles must be a positive integer")
        n_cycles = int(n_cycles)
        if not 0.0 <= ref_phase_s < p.t_ref_s:
            raise ValueError("ref_phase_s must lie in 0 .. t_ref")
        src = _sources(noise)
        if src and not isinstance(rng, np.random.Generator):
            raise ValueError("noise sources are on: give rng, a numpy.random.Generator")
        step_cycle, step_s = (n_cycles, 0.0) if ref_step is None else ref_step
        if not isinstance(step_cycle, (int, np.integer)) or not math.isfinite(step_s):
            raise ValueError("ref_step must be (cycle, step_s)")
        self.p, self.n_cycles = p, n_cycles
        self.step_cycle, self.step_s = int(step_cycle), float(step_s)
        self.pm_f, self.pm_a = (0.0, 0.0) if ref_pm is None else (float(ref_pm[0]),
                                                                  float(ref_pm[1]))
        self.period_offset_s = float(period_offset_s)
        # noise, drawn up front from one child generator per source
        kids = rng.spawn(len(NOISE_SOURCES)) if isinstance(rng, np.random.Generator) \
            else [None] * len(NOISE_SOURCES)
        gen = dict(zip(NOISE_SOURCES, kids))
        self.j_ref = (p.ref_jitter_s * gen["ref"].standard_normal(n_cycles)
                      if "ref" in src else np.zeros(n_cycles)).tolist()
        n_fl = max(4, n_cycles + (n_cycles % 2))
        if "dco_flicker" in src and p.dco_flicker_corner_hz > 0 and p.dco_sigma_period_s > 0:
            s1 = 2 * p.dco_sigma_period_s ** 2 * p.f0_hz * p.dco_flicker_corner_hz
            y = noise_mod.flicker_sequence(n_fl, 1 / p.t_ref_s, s1, gen["dco_flicker"])
            self.y_fl = y[:n_cycles].tolist()
        else:
            self.y_fl = [0.0] * n_cycles
        n_white = p.n_div * (n_cycles + 4) * 2
        self.white = ((p.dco_sigma_period_s * gen["dco_white"].standard_normal(n_white))
                      .tolist() if "dco_white" in src and p.dco_sigma_period_s > 0 else None)
        self.det_rng = gen["det"] if "det" in src else None
        # records
        self.rec = {k: np.zeros(n_cycles, int) for k in ("up", "band", "fine", "dsm",
                                                          "locked", "lol", "ovf", "en_dco",
                                                          "div_rstb", "fb")}
        self.word_units = np.zeros(n_cycles)
        self.t_refs = np.zeros(n_cycles)
        self.errs = np.full(n_cycles, np.nan)
        self.edges = [] if record_edges else None
        self.enable_cycle = None
        # state
        self.k = 0
        self.running = self.released = False
        self.period = self.next_edge = 0.0
        self.count = self.wi = 0
        self.rises: list[float] = []
        self.fb_pending: list[float] = []     # feedback rises not yet given to the logic
        self.fb_edges = 0
        self.fb_times: list[float] = []
        self.up_prev = None
        self.start_delay = p.dco_start_delay_s + ref_phase_s
        self.t_f = 0.0
        self._detected = False

    def detect(self) -> int:
        """up(k): the reference's rising edge t_r(k), the DCO's edges up to t_f(k) at the codes
        in force, the feedback edge nearest t_r(k) and the detector's decision."""
        if self._detected:
            raise RuntimeError("detect() twice without apply()")
        k = self.k
        if k >= self.n_cycles:
            raise RuntimeError(f"the plant was made for {self.n_cycles} cycles")
        p, half, n_div = self.p, self.p.t_ref_s / 2, self.p.n_div
        t_r = k * p.t_ref_s + (self.step_s if k >= self.step_cycle else 0.0) + self.j_ref[k]
        if self.pm_a:
            t_r += self.pm_a * math.sin(2 * math.pi * self.pm_f * k * p.t_ref_s)
        t_f = t_r + half
        if self.running:
            # local names: this loop runs 16 times a reference cycle
            next_edge, period, white, wi = self.next_edge, self.period, self.white, self.wi
            count, released, rises, edges = self.count, self.released, self.rises, self.edges
            half_div, div_delay = n_div // 2, p.div_delay_s
            while next_edge <= t_f:
                if released:
                    count += 1
                    if count % n_div == half_div:
                        rises.append(next_edge + div_delay)
                        self.fb_pending.append(next_edge + div_delay)
                if edges is not None:
                    edges.append(next_edge)
                if white is not None:
                    next_edge += period + white[wi]
                    wi += 1
                    if wi >= len(white):
                        raise RuntimeError("white-noise draws exhausted: the DCO ran far "
                                           "too fast")
                else:
                    next_edge += period
            self.next_edge, self.wi, self.count = next_edge, wi, count
        best = None
        for r in reversed(self.rises[-3:]):
            d = r - t_r
            if abs(d) < half and (best is None or abs(d) < abs(best)):
                best = d
        if best is not None:
            dt = best
            up = detector.decide(p, dt, self.det_rng, prev=self.up_prev)
        else:
            # fb's level: high from a rise (at or before t_r) for n_div/2 DCO periods
            dt = math.nan
            up = 1
            if self.released and self.rises and self.rises[-1] <= t_r:
                up = 0 if (t_r - self.rises[-1]) < n_div // 2 * self.period else 1
        self.up_prev = up
        # the feedback's rising edges of this cycle, up to the logic's sampling edge t_f
        self.fb_times = [t for t in self.fb_pending if t <= t_f]
        self.fb_pending = [t for t in self.fb_pending if t > t_f]
        self.fb_edges = len(self.fb_times)
        self.rec["fb"][k] = self.fb_edges
        self.t_refs[k], self.errs[k], self.rec["up"][k] = t_r, dt, up
        self.t_f = t_f
        self._detected = True
        return up

    def apply(self, out) -> None:
        """The logic's outputs after the falling edge t_f(k): codes, en_dco and div_rstb act
        from t_f(k); then on to cycle k + 1."""
        if not self._detected:
            raise RuntimeError("apply() before detect()")
        p, k, t_f = self.p, self.k, self.t_f
        en = _int_out(out, "en_dco", 0, 1)
        rstb = _int_out(out, "div_rstb", 0, 1)
        band = _int_out(out, "band", 0, 127)
        fine = _int_out(out, "fine", 0, N_FINE)
        dsm = _int_out(out, "dsm", 0, 1)
        new_period = (dco.period_s(p, band, fine, dsm) + self.period_offset_s) \
            * (1.0 + self.y_fl[k])
        if not new_period > 0:
            raise ValueError("the DCO period came out non-positive")
        if not rstb:
            self.released, self.count = False, 0
            self.rises.clear()
            self.fb_pending.clear()
        elif not self.released:
            self.released, self.count = True, 0
        if en and not self.running:
            self.running, self.period = True, new_period
            self.next_edge = t_f + self.start_delay + divider.first_edge_after_start_s(new_period)
            self.start_delay = p.dco_start_delay_s        # the reference phase: first start only
        elif en and self.running:
            self.next_edge = t_f + (self.next_edge - t_f) * new_period / self.period
            self.period = new_period
        elif self.running and not en:
            self.running = False
        r = self.rec
        r["band"][k], r["fine"][k], r["dsm"][k] = band, fine, dsm
        r["locked"][k] = _int_out(out, "locked", 0, 1)
        r["lol"][k] = _int_out(out, "lol", 0, 1)
        r["ovf"][k] = _int_out(out, "ovf", 0, 1)
        r["en_dco"][k], r["div_rstb"][k] = en, rstb
        self.word_units[k] = _get(out, "word") / 256.0
        self.k += 1
        self._detected = False

    def trace(self) -> Trace:
        """The Trace of the cycles applied so far."""
        n = self.k
        return Trace(t_ref_s=self.t_refs[:n].copy(), err_s=self.errs[:n].copy(),
                     word_units=self.word_units[:n].copy(), enable_cycle=self.enable_cycle,
                     edges_s=np.array(self.edges) if self.edges is not None else None,
                     params=self.p, **{key: v[:n].copy() for key, v in self.rec.items()})


def simulate(p: BlockParams, logic, n_cycles: int, writes=(), rng=None, *,
             ref_phase_s: float = 0.0, ref_step=None, ref_pm=None,
             period_offset_s: float = 0.0, noise=True, record_edges: bool = False) -> Trace:
    """Run the loop for n_cycles reference cycles (module docstring for the equations).

    logic          an object with reset(), write(addr, data) and clock(up, fb) -> outputs
                   (fb: the feedback's rising edges of the cycle, Plant.fb_edges)
                   (attributes or keys en_dco, div_rstb, band, fine = ones of the
                   thermometer, dsm, fc, locked, lol, ovf, word), e.g.
                   model.logic_twin.AsrotaLogic(); reset() is called first.
    writes         (cycle, addr, data): a register write presented for that cycle's falling
                   edge (logic.write before logic.clock), one a cycle.
    rng            numpy.random.Generator; needed when any noise source is on.
    ref_phase_s    the reference's phase at the start: at the ring's first start in the run
                   its first edge comes this much later (0 <= ref_phase_s < t_ref), which puts
                   the first feedback edge as much later against the reference (the start's
                   phase error, the cited dissertation's Fig. 4.12 start plane); later starts
                   have the start delay alone.
    ref_step       (cycle, step_s): from that rising edge on, the reference edges are step_s
                   later (a reference phase step).
    ref_pm         (f_hz, amp_s): sinusoidal reference phase modulation amp sin(2 pi f t_r).
    period_offset_s  added to every DCO period (a frequency error of the DCO against the
                   block parameters).
    noise          True (all of NOISE_SOURCES), False, or a collection of their names.
    record_edges   keep every DCO rising edge in the trace.
    """
    plant = Plant(p, n_cycles, rng, ref_phase_s=ref_phase_s, ref_step=ref_step, ref_pm=ref_pm,
                  period_offset_s=period_offset_s, noise=noise, record_edges=record_edges)
    wtab = _writes(writes, plant.n_cycles)
    logic.reset()
    for k in range(plant.n_cycles):
        up = plant.detect()
        if k in wtab:
            addr, data = wtab[k]
            logic.write(addr, data)
            if addr == 0 and data & 1 and plant.enable_cycle is None:
                plant.enable_cycle = k
        plant.apply(logic.clock(up, plant.fb_edges))
    return plant.trace()
