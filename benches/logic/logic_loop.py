"""The logic bench's loop around the RTL: the model's DCO, divider and detector stepped one
reference cycle at a time, the cases the bench runs and the figures it prints.

Plant (the equations of model/loop.py, the cited dissertation, Section 4.1.3: Eqs. 4.3 to 4.7),
per reference cycle k, rising edge t_r(k) = k T_ref + j_ref(k), j_ref ~ N(0, ref_jitter), falling edge
t_f = t_r + T_ref/2:
  DCO       rising edges t(m+1) = t(m) + T(codes) + w(m), T = model.dco.period_s(p, band,
            units, dsm) + period_offset (a frequency step of the case, and a slow ramp's
            rate times the cycles since its start), w ~ N(0, sigma_T), p the case's table as
            load_table gives it (the DCO anchored at the table's recorded lock code); a
            code change at t_f keeps the phase (the running period's rest is stretched by
            T_new / T_old); en_dco low parks the ring, en_dco rising starts it with its first
            edge at t_f + start delay + ref_phase + T/2 (model.divider); the first
            `dead_starts` starts latch (the ring's common-mode state,
            docs/failures/dco-ring-latched-start.md): no edge until en_dco falls again.
  divider   counts DCO rising edges after div_rstb rose; fb rises at the 8th, 24th, ... edge
            (model.divider.is_rise) plus div_delay; div_rstb low holds fb low.
  detector  dt = t_fb - t_r for the feedback rising edge nearest t_r within half a reference
            period, up = model.detector.decide(p, dt, rng, prev); with no such edge, up is fb's
            level (1 while low, 0 while high).
  feedback  fb_times: fb's rising edges in (t_f(k-1), t_f(k)], each high for n_div/2 DCO
            periods (fb_high_s); the cocotb bench drives the RTL's fb input with them as a
            clock, at these times against the logic's falling edge.
The RTL (cocotb, benches/logic/logic_cases.py) takes up at t_f and gives the codes.

Figures (benches/logic.py prints them):
  lock_us        the worst, over the lock cases and the dead-start case, of the time from
                 the falling edge that writes CTRL.enable to the first edge from which
                 `locked` stays 1 and the detector's input time error stays within +-20 ps to
                 the run's end; none (failed) when a case does not hold lock to its end, lol
                 rises anywhere in it, or the dead start makes other than two starts of the
                 ring or raises ovf (lock_case)
  offrange_flag  1 when in both off-range cases ovf rises and `locked` is never 1, else 0
  unlock_flag    1 when every unlock case passes (the worst case): a frequency step case
                 (3, 8 and 20 %, up and down, after lock) when the loop was locked before the
                 step, lol was 0 before it, lol rises after it and `locked` never rises again;
                 a slow-ramp case (the period drifting by a fine unit every 400 cycles after
                 lock, faster and slower) when the drift is tracked, locked with lol 0, until
                 ovf rises with the fine word at its end, and lol rises the edge after
                 (ramp_case); the wrong-band case (a preset start far off frequency) when lol
                 rises and `locked` is never 1
  standby figures (standby_figures; the standby cases, standby_cases, on the typical table:
                 locked, CTRL.standby written at STANDBY_CYCLE, cleared at WAKE_CYCLE):
    wake_lock_cycles   reference cycles from the edge that sees standby = 0 (the one after
                       the clearing write's) to the first edge from which `locked` stays 1 to
                       the case's end; none when the case was not locked before standby, did
                       not reach STANDBY, did not wake by RELEASE at that edge, raised lol
                       anywhere, or is not locked at its end
    wake_trials        band-search trials after that edge (divider restarts in SEARCH)
    wake_fallback      1 when STATUS.fallback rose after that edge, else 0
    drift_fallback     the same, in the drift case (the table moved by DRIFT: the fine range
                       at the lock band plus one band step, while the ring is parked)
    drift_locked       1 when the drift case ends locked with the detector's error within
                       +-20 ps (lock_cycle with the errors) after the wake, else 0
    drift_lock_cycles  as wake_lock_cycles, in the drift case (lol may rise there: the
                       watch's cause of the fallback)
run_twin(case) runs a case with the logic's Python twin in place of the RTL (the same plant
and record; tests/cocotb/test_logic_bench.py shows it equal to the RTL's record).
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

from model import register_map as rm  # noqa: E402  (the one register-map table)

A_CTRL, A_BAND, A_FINE = rm.A_CTRL, rm.A_BAND, rm.A_FINE
CTRL_ENABLE = rm.CTRL_ENABLE         # enable, band search (no preset)
CTRL_PRESET = rm.CTRL_PRESET
CTRL_STANDBY = rm.CTRL_STANDBY
S_HOLD, S_STANDBY, S_RELEASE, S_SEARCH = (rm.STATE[n] for n in ("HOLD", "STANDBY", "RELEASE",
                                                                 "SEARCH"))

T_TARGET = 250e-12                   # 4.0 GHz
LOCK_CYCLES = 900                    # a lock case: 3.6 us
OFFRANGE_CYCLES = 1000               # an off-range case: 4 us
UNLOCK_CYCLES = 1100                 # an unlock step case, with the step at UNLOCK_STEP_CYCLE
UNLOCK_STEP_CYCLE = 800
UNLOCK_STEPS = (0.03, -0.03, 0.08, -0.08, 0.20, -0.20)
                                     # frequency steps of the DCO after lock (+: faster): the
                                     # period times 1 / (1 + step); 3 % is about 1.2 times the
                                     # fine range's share of the period at the typical corner
                                     # (32 units of the typical table of tests/cases: 2.44 %)
WRONGBAND_CYCLES = 400               # the wrong-band case: a preset start at band WRONG_BAND
WRONG_BAND = 0                       # (the fastest: at fine 16 the anchored typical table of
                                     # tests/cases gives 125.9 ps, 7.9 GHz, near twice 4.0 GHz)
OFFRANGE_MARGIN = 0.05               # the off-range tables miss 4.0 GHz by 5 % of the period
BAND_PRESETS = (0, 64, 127)          # BAND preset before enable (both ends and the middle)
REF_PHASES = (0.0, 1.3e-9, 2.6e-9)   # reference phase at the start (model.loop's ref_phase_s)
ENABLE_CYCLE = 1                     # the BAND write at cycle 0, CTRL.enable at cycle 1
DEADSTART_CYCLES = 1200              # the dead-start case: a dead first start, then the retry
DEADSTART_SEED = 101                 # apart from the seeds of cases() (1 up)
DEADSTART_STARTS = 2                 # its starts: the dead one and the retry (SEARCH.R reset 1)
RAMP_START_CYCLE = 800               # the slow ramps: locked, then the DCO's period drifts
RAMP_CYCLES_PER_UNIT = 400           # by one fine unit of the table (dt_fine) every 400 cycles,
                                     # about a third of what the integral tracks at the tracking
                                     # gains at the typical table's bands (KI 4: (4 F) >> 7 =
                                     # 2 word LSBs, 1/128 unit, a cycle for F = band + B0 from
                                     # 64 to 95, i.e. bands 25 to 56 with B0 39)
RAMPS = (1, -1)                      # +1: the DCO drifts faster (the word rises to 32.0),
                                     # -1: slower (the word falls to 0)
RAMP_CYCLES = RAMP_START_CYCLE + 33 * RAMP_CYCLES_PER_UNIT
                                     # at most: the whole fine range, whatever the lock word
STOP_AFTER_LOL = 50                  # a ramp case ends this many cycles after lol rises
WORD_MAX = 8192                      # the fine word's ends: 0 and 32.0 units (1/256 unit)
STANDBY_CYCLE = 600                  # the standby cases: CTRL.standby written (the lock cases
                                     # lock within 1.3 us: 325 cycles)
WAKE_CYCLE = 700                     # CTRL.standby cleared: 100 cycles (400 ns) of standby
WAKE_CASE_CYCLES = 1000              # the wake case: 300 cycles after the wake
DRIFT_CASE_CYCLES = 1300             # the drift case: the fallback's search and lock too
DRIFT_CYCLE = STANDBY_CYCLE + 10     # the table moves here, the ring parked (STANDBY)
STANDBY_SEEDS = (102, 103)           # apart from the seeds of cases() and the dead start


class CaseError(ValueError):
    """A case or a table that is missing or garbled."""


# ---- tables ----------------------------------------------------------------------------------
def load_table(path: Path):
    """BlockParams from a tests/cases/blocks_<corner>.json (model bench's measurement, its
    generator named in the file), the DCO anchored at the lock code the table records
    (model.dco.at_lock_code, as the model bench's figures take it: t0 moved so that the period
    at the recorded band and fine word is the verifying run's period_s, every step kept); a
    table that records no lock code (typed-in parameters) is taken as it is.  A missing file,
    garbled JSON, no generator, bad parameters or a garbled lock-code record raise
    CaseError."""
    from model import dco
    from model.params import BlockParams, ParamError
    path = Path(path)
    if not path.exists():
        raise CaseError(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} is "
                        "missing (written by `python3 benches/model.py --write-case`)")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise CaseError(f"{path.name} is not JSON: {exc}") from None
    if not isinstance(data, dict) or "params" not in data:
        raise CaseError(f"{path.name} has no block parameters")
    if "generated" not in data or "benches/model.py" not in str(data["generated"]):
        raise CaseError(f"{path.name} does not name its generator")
    try:
        p = BlockParams.from_dict(data["params"])
    except (ParamError, TypeError) as exc:
        raise CaseError(f"{path.name}: {exc}") from None
    try:
        return dco.at_lock_code(p)
    except (ValueError, TypeError) as exc:
        raise CaseError(f"{path.name}: its lock code: {exc}") from None


def offrange_tables(p):
    """Two tables from p whose ranges miss 4.0 GHz: "above" (every code faster: the period
    steps scaled by s = min(1, T (1 - m) / (2 span)), span = T(127, 32) - T(0, 0), and t0 set so
    that the longest period, band 127 with every fine unit loaded, is m = OFFRANGE_MARGIN short
    of 250 ps) and "below" (every code slower: t0 set so that the shortest, band 0 with none,
    is m over it).  Both set t0 outright, so they are the same whether p's t0 is anchored or
    not; their source names their derivation and records no lock code, so that
    model.dco.at_lock_code leaves them as they are."""
    from model import dco
    span = dco.period_s(p, 127, 32) - dco.period_s(p, 0, 0)
    s = min(1.0, T_TARGET * (1 - OFFRANGE_MARGIN) / (2 * span))
    above = p.to_dict() | {"t0_s": T_TARGET * (1 - OFFRANGE_MARGIN) - s * span,
                           "dt_band_s": [s * x for x in p.dt_band_s],
                           "dt_fine_s": s * p.dt_fine_s, "dt_dsm_s": s * p.dt_dsm_s}
    below = p.to_dict() | {"t0_s": T_TARGET * (1 + OFFRANGE_MARGIN)}
    for t in (above, below):
        t["source"] = {"derived": "benches/logic/logic_loop.py offrange_tables from the "
                                  f"{p.corner} table"}
    return above, below


def cases(tables: dict) -> list[dict]:
    """The bench's cases: for each corner's table the lock cases (BAND_PRESETS x REF_PHASES,
    seeds fixed by their position), then the two off-range cases and the unlock case from the
    typical table (or the first one)."""
    if not tables:
        raise CaseError("no tables")
    out = []
    seed = 1
    for corner, p in tables.items():
        for band in BAND_PRESETS:
            for phase in REF_PHASES:
                out.append({"name": f"lock_{corner}_b{band}_ph{phase * 1e9:.1f}",
                            "kind": "lock", "params": p.to_dict(), "cycles": LOCK_CYCLES,
                            "seed": seed, "ref_phase_s": phase,
                            "writes": [[0, A_BAND, band], [ENABLE_CYCLE, A_CTRL, CTRL_ENABLE]],
                            "step": None})
                seed += 1
    base = tables.get("tt_0p70_25c") or next(iter(tables.values()))
    above, below = offrange_tables(base)
    for name, t in (("offrange_above", above), ("offrange_below", below)):
        out.append({"name": name, "kind": "offrange", "params": t, "cycles": OFFRANGE_CYCLES,
                    "seed": seed, "ref_phase_s": REF_PHASES[1],
                    "writes": [[0, A_BAND, 64], [ENABLE_CYCLE, A_CTRL, CTRL_ENABLE]],
                    "step": None})
        seed += 1
    for f in UNLOCK_STEPS:
        out.append({"name": f"unlock_{'up' if f > 0 else 'down'}{abs(f) * 100:.0f}",
                    "kind": "unlock", "params": base.to_dict(), "cycles": UNLOCK_CYCLES,
                    "seed": seed, "ref_phase_s": REF_PHASES[2],
                    "writes": [[0, A_BAND, 64], [ENABLE_CYCLE, A_CTRL, CTRL_ENABLE]],
                    "step": [UNLOCK_STEP_CYCLE, step_offset_s(f)]})
        seed += 1
    for sign in RAMPS:
        out.append({"name": f"unlock_ramp_{'up' if sign > 0 else 'down'}", "kind": "unlock",
                    "params": base.to_dict(), "cycles": RAMP_CYCLES, "seed": seed,
                    "ref_phase_s": REF_PHASES[2],
                    "writes": [[0, A_BAND, 64], [ENABLE_CYCLE, A_CTRL, CTRL_ENABLE]],
                    "step": None, "ramp": [RAMP_START_CYCLE, ramp_rate_s(base, sign)],
                    "stop_after_lol": STOP_AFTER_LOL})
        seed += 1
    out.append({"name": "unlock_wrongband", "kind": "unlock", "params": base.to_dict(),
                "cycles": WRONGBAND_CYCLES, "seed": seed, "ref_phase_s": REF_PHASES[2],
                "writes": [[0, A_BAND, WRONG_BAND], [1, A_FINE, 0x1000],
                           [ENABLE_CYCLE + 1, A_CTRL, CTRL_ENABLE | CTRL_PRESET]],
                "step": None})
    return out


def ramp_rate_s(p, sign: int) -> float:
    """The slow ramp's period offset a cycle: one fine unit of the table every
    RAMP_CYCLES_PER_UNIT cycles, shorter (sign +1: the DCO faster) or longer (-1)."""
    if sign not in (1, -1):
        raise CaseError(f"ramp sign {sign!r}: +1 or -1")
    if not p.dt_fine_s > 0:
        raise CaseError("the table's fine step must be positive")
    return -sign * p.dt_fine_s / RAMP_CYCLES_PER_UNIT


def step_offset_s(f: float) -> float:
    """The period offset of a frequency step f (+: faster) at 4.0 GHz: T / (1 + f) - T."""
    if not -0.5 < f < 1.0:
        raise CaseError(f"frequency step {f!r} out of range")
    return T_TARGET / (1.0 + f) - T_TARGET


def deadstart_cases(tables: dict) -> list[dict]:
    """The dead-start case (outside the figures: benches/logic.py prints a note): the typical
    table (or the first one), band search from enable at BAND preset 64, the ring latched at
    its first start and alive from the second, which the logic's retry (SEARCH.R, reset 1)
    must reach."""
    if not tables:
        raise CaseError("no tables")
    base = tables.get("tt_0p70_25c") or next(iter(tables.values()))
    return [{"name": "deadstart_search", "kind": "deadstart", "params": base.to_dict(),
             "cycles": DEADSTART_CYCLES, "seed": DEADSTART_SEED, "ref_phase_s": REF_PHASES[1],
             "writes": [[0, A_BAND, 64], [ENABLE_CYCLE, A_CTRL, CTRL_ENABLE]], "step": None,
             "dead_starts": 1}]


def drift_offset_s(p) -> float:
    """The drift case's period offset: the fine range at the table's lock band plus one band
    step (the LSB's), so that no word of the stored band reaches 4.0 GHz, whatever the stored
    word (more than a band, beyond the loop's reach); the DCO slower."""
    from model import dco
    band = int(dco.lock_code(p)[0])
    return (dco.period_s(p, band, 32) - dco.period_s(p, band, 0)) + float(p.dt_band_s[0])


def standby_cases(tables: dict) -> list[dict]:
    """The standby cases on the typical table (or the first one): band search from enable at
    BAND preset 64, CTRL.standby written at STANDBY_CYCLE and cleared at WAKE_CYCLE (enable
    kept); "standby_wake" as it is, "standby_drift" with the DCO's period moved by
    drift_offset_s at DRIFT_CYCLE, in standby."""
    if not tables:
        raise CaseError("no tables")
    base = tables.get("tt_0p70_25c") or next(iter(tables.values()))
    writes = [[0, A_BAND, 64], [ENABLE_CYCLE, A_CTRL, CTRL_ENABLE],
              [STANDBY_CYCLE, A_CTRL, CTRL_ENABLE | CTRL_STANDBY],
              [WAKE_CYCLE, A_CTRL, CTRL_ENABLE]]
    return [{"name": "standby_wake", "kind": "standby", "params": base.to_dict(),
             "cycles": WAKE_CASE_CYCLES, "seed": STANDBY_SEEDS[0],
             "ref_phase_s": REF_PHASES[1], "writes": writes, "step": None},
            {"name": "standby_drift", "kind": "standby", "params": base.to_dict(),
             "cycles": DRIFT_CASE_CYCLES, "seed": STANDBY_SEEDS[1],
             "ref_phase_s": REF_PHASES[1], "writes": writes,
             "step": [DRIFT_CYCLE, drift_offset_s(base)]}]


# ---- the plant -------------------------------------------------------------------------------
@dataclass
class Plant:
    """The model's DCO, divider and detector around the logic (module docstring)."""
    p: object
    seed: int
    ref_phase_s: float = 0.0
    step: tuple | None = None            # (cycle, period offset in s)
    ramp: tuple | None = None            # (cycle, period offset added a cycle from it, s)
    k: int = 0
    running: bool = False
    released: bool = False
    period: float = 0.0
    next_edge: float = 0.0
    count: int = 0
    rises: list = field(default_factory=list)
    prev_up: int | None = None
    last_dt: float = math.nan
    t_f: float = 0.0
    dead_starts: int = 0                 # starts of the ring that latch (no edge)
    latched: bool = False
    fb_pending: list = field(default_factory=list)   # fb rises not yet given to the logic
    fb_times: list = field(default_factory=list)     # fb rises of this cycle, up to t_f

    def __post_init__(self):
        kids = np.random.default_rng(self.seed).spawn(3)
        self.g_dco, self.g_ref, self.g_det = kids
        if not 0.0 <= self.ref_phase_s < self.p.t_ref_s:
            raise CaseError("ref_phase_s must lie in 0 .. t_ref")

    def _offset(self) -> float:
        out = 0.0
        if self.step is not None and self.k >= self.step[0]:
            out += float(self.step[1])
        if self.ramp is not None and self.k > self.ramp[0]:
            out += float(self.ramp[1]) * (self.k - self.ramp[0])
        return out

    def t_rise(self) -> float:
        return self.k * self.p.t_ref_s + self.p.ref_jitter_s * float(self.g_ref.standard_normal())

    def rising(self) -> int:
        """The detector's decision at this cycle's rising reference edge (DCO edges are run
        up to the falling edge, where the codes change)."""
        from model import detector, divider
        p = self.p
        t_r = self.t_rise()
        t_f = self.t_f = t_r + p.t_ref_s / 2
        if self.running and not self.latched:
            while self.next_edge <= t_f:
                if self.released:
                    self.count += 1
                    if divider.is_rise(self.count, p.n_div):
                        self.rises.append(self.next_edge + p.div_delay_s)
                        self.fb_pending.append(self.next_edge + p.div_delay_s)
                w = p.dco_sigma_period_s * float(self.g_dco.standard_normal())
                self.next_edge += self.period + w
        best = None
        for r in self.rises[-3:]:
            d = r - t_r
            if abs(d) < p.t_ref_s / 2 and (best is None or abs(d) < abs(best)):
                best = d
        if best is not None:
            self.last_dt = best
            up = detector.decide(p, best, self.g_det, prev=self.prev_up)
        else:
            self.last_dt = math.nan
            up = 1
            if self.released and self.rises and self.rises[-1] <= t_r:
                up = 0 if (t_r - self.rises[-1]) < p.n_div // 2 * self.period else 1
        self.prev_up = up
        self.fb_times = [t for t in self.fb_pending if t <= t_f]
        self.fb_pending = [t for t in self.fb_pending if t > t_f]
        return up

    @property
    def fb_high_s(self) -> float:
        """How long fb stays high after a rise: n_div / 2 DCO periods."""
        return self.p.n_div // 2 * (self.period or self.p.t_out_s)

    def falling(self, en_dco: int, div_rstb: int, band: int, units: int, dsm: int) -> None:
        """The codes the logic gave at this cycle's falling edge take effect."""
        from model import dco, divider
        p = self.p
        t_f = self.t_f
        new = dco.period_s(p, band, units, dsm) + self._offset()
        if not new > 0:
            raise CaseError("the DCO period came out non-positive")
        if not div_rstb:
            self.released, self.count = False, 0
            self.rises.clear()
            self.fb_pending.clear()
        elif not self.released:
            self.released, self.count = True, 0
        if en_dco and not self.running:
            self.running, self.period = True, new
            self.next_edge = (t_f + p.dco_start_delay_s + self.ref_phase_s
                              + divider.first_edge_after_start_s(new))
            self.latched = self.dead_starts > 0
            self.dead_starts = max(0, self.dead_starts - 1)
        elif en_dco:
            self.next_edge = t_f + (self.next_edge - t_f) * new / self.period
            self.period = new
        elif self.running:
            self.running = False
        self.k += 1


RECORD = ("up", "en_dco", "div_rstb", "band", "fine", "dsm", "locked", "lol", "ovf", "word",
          "kp_f", "ki_f", "dt_ps", "fb", "state", "fallback")


def plant_for(case: dict):
    """The case's plant (its table, seed, reference phase, step, ramp, dead starts) and its
    register writes {cycle: (address, data)}; a case without exactly one CTRL.enable write
    (a CTRL write that sets enable after none, or after one that cleared it: a standby case's
    later writes keep enable) raises CaseError."""
    from model.params import BlockParams
    p = BlockParams.from_dict(case["params"])
    plant = Plant(p, int(case["seed"]), float(case["ref_phase_s"]),
                  tuple(case["step"]) if case.get("step") else None,
                  ramp=tuple(case["ramp"]) if case.get("ramp") else None,
                  dead_starts=int(case.get("dead_starts", 0)))
    writes = {int(c): (int(a), int(d)) for c, a, d in case["writes"]}
    enable, was = [], 0
    for c in sorted(writes):
        a, d = writes[c]
        if a == A_CTRL:
            if d & rm.CTRL_ENABLE and not was:
                enable.append(c)
            was = d & rm.CTRL_ENABLE
    if len(enable) != 1:
        raise CaseError(f"case {case['name']}: one CTRL.enable write expected")
    return plant, writes, enable[0]


def result_of(case: dict, enable: int, rec: dict) -> dict:
    return {"name": case["name"], "kind": case["kind"], "enable_cycle": enable,
            "step": case.get("step"), "ramp": case.get("ramp"),
            "stop_after_lol": case.get("stop_after_lol"), **rec}


def run_twin(case: dict, logic=None) -> dict:
    """The case with the logic's Python twin (model/logic_twin.py, bit for bit the RTL's
    outputs; `logic` an instance of it, or of a patched copy, default a fresh twin) in place
    of the RTL: the same plant, the same record as the cocotb bench's (RECORD).  The twin
    takes fb as its count of rises in the cycle (the rises up to this falling edge), as the
    RTL's fb_count does."""
    if logic is None:
        from model.logic_twin import AsrotaLogic
        logic = AsrotaLogic()
    plant, writes, enable = plant_for(case)
    rec = {k: [] for k in RECORD}
    for k in range(int(case["cycles"])):
        up = plant.rising()
        if k in writes:
            logic.write(*writes[k])
        o = logic.clock(up, len(plant.fb_times))
        plant.falling(o.en_dco, o.div_rstb, o.band, o.fine, o.dsm)
        kp_f, ki_f = logic.gains()
        for name, v in (("up", up), ("en_dco", o.en_dco), ("div_rstb", o.div_rstb),
                        ("band", o.band), ("fine", o.fine), ("dsm", o.dsm),
                        ("locked", o.locked), ("lol", o.lol), ("ovf", o.ovf),
                        ("word", o.word), ("kp_f", kp_f), ("ki_f", ki_f),
                        ("fb", len(plant.fb_times)), ("state", o.state),
                        ("fallback", logic.fbk)):
            rec[name].append(int(v))
        rec["dt_ps"].append(None if plant.last_dt != plant.last_dt else plant.last_dt * 1e12)
        if stop_now(case, rec["lol"]):
            break
    return result_of(case, enable, rec)


def stop_now(case: dict, lol: list) -> bool:
    """A case with stop_after_lol ends that many cycles after lol's first rise."""
    n = case.get("stop_after_lol")
    if n is None or 1 not in lol:
        return False
    return len(lol) - 1 >= lol.index(1) + int(n)


# ---- figures ---------------------------------------------------------------------------------
LOCK_WINDOW_PS = 20.0    # the lock rows' window on the detector's input time error


def lock_cycle(locked, dt_ps=None) -> int | None:
    """The first cycle from which `locked` stays 1 to the end and, when dt_ps (the detector's
    input time error each cycle, ps, None where no feedback edge came) is given, the error
    stays within +-LOCK_WINDOW_PS too: a lock flag raised by the transitions of a loop that
    slips cycles (a beat) does not count (None: not locked at the end)."""
    v = np.asarray(locked, int)
    ok = v == 1
    if dt_ps is not None:
        if len(dt_ps) != v.size:
            raise CaseError("lock flags and errors must be given for the same cycles")
        ok &= np.array([d is not None and abs(d) <= LOCK_WINDOW_PS for d in dt_ps], bool)
    if v.size == 0 or not ok[-1]:
        return None
    low = np.nonzero(~ok)[0]
    return int(low[-1] + 1) if low.size else 0


def lock_us(result: dict, t_ref_s: float = 4e-9) -> float | None:
    """Time from the enable write's edge to lock_cycle (flag and error), in us (None: not
    locked at the end)."""
    c = lock_cycle(result["locked"], result["dt_ps"])
    if c is None:
        return None
    return (c - result["enable_cycle"]) * t_ref_s * 1e6


def lock_case(r: dict) -> tuple[float | None, str]:
    """(lock_us, "") of a lock case or of the dead-start case when it passes, else (None, why):
    lol must stay 0 through the whole case (a lock from enable never loses its lock) and the
    lock must hold to the end; the dead-start case must also make exactly DEADSTART_STARTS
    starts of the ring (the dead one, then the retry) and never raise ovf."""
    if max(r["lol"], default=0):
        return None, f"lol rose at cycle {list(r['lol']).index(1)}"
    if r["kind"] == "deadstart":
        en = list(r["en_dco"])
        starts = sum(1 for a, b in zip([0] + en, en) if b and not a)
        if starts != DEADSTART_STARTS:
            return None, f"{starts} starts of the ring, not {DEADSTART_STARTS}"
        if max(r["ovf"], default=0):
            return None, "ovf rose"
    t = lock_us(r)
    return (t, "") if t is not None else (None, "not locked to its end")


def worst_lock_us(results: list[dict]) -> tuple[float | None, str]:
    """The largest lock_us over the lock cases and the dead-start case (lock_case) and the
    case that gave it; None with the case's name when a case fails lock_case (never holds
    lock to its end, lol rose, or the dead start's starts or ovf are wrong).  There must be
    lock cases and one dead-start case."""
    worst, name = None, ""
    lock = [r for r in results if r["kind"] in ("lock", "deadstart")]
    if not any(r["kind"] == "lock" for r in lock):
        raise CaseError("no lock case in the results")
    if sum(r["kind"] == "deadstart" for r in lock) != 1:
        raise CaseError("not one dead-start case in the results")
    for r in lock:
        t, _ = lock_case(r)
        if t is None:
            return None, r["name"]
        if worst is None or t > worst:
            worst, name = t, r["name"]
    return worst, name


def offrange_flag(results: list[dict]) -> int:
    """1 when every off-range case (there must be two) raised ovf and never claimed lock."""
    off = [r for r in results if r["kind"] == "offrange"]
    if len(off) != 2:
        raise CaseError(f"{len(off)} off-range cases in the results, not 2")
    return int(all(max(r["ovf"]) == 1 and max(r["locked"]) == 0 for r in off))


def cut_before(r: dict, k0: int, lol: list) -> bool:
    """True when a case's record ended before its disturbance at cycle k0 because lol rose
    before it (stop_now ends a case STOP_AFTER_LOL cycles after lol's first rise): the case
    failed (it was not locked with lol low before the disturbance), and the record is no
    garbled one.  A record that ends before k0 with lol never high is garbled (CaseError)."""
    n = r.get("stop_after_lol")
    return (k0 >= len(lol) > 0 and 1 in lol and n is not None
            and len(lol) - 1 == lol.index(1) + int(n))


def ramp_case(r: dict) -> tuple[bool, int | None]:
    """(passed, cycles from the ramp's start to lol's rise; None when lol never rose after
    it) of a slow-ramp case: locked with lol low before the ramp; the drift tracked, `locked`
    1 and lol 0 on every cycle from the ramp's start to ovf's first rise (cycle k), where the
    fine word is at the end the drift pushes it to (32.0 for a DCO drifting faster, 0 for
    slower) after at least RAMP_CYCLES_PER_UNIT cycles of ramp; lol through the pin: at k + 1
    `locked` is 0 and lol 1."""
    k0, rate = int(r["ramp"][0]), float(r["ramp"][1])
    lol, locked, ovf, word = (list(r[f]) for f in ("lol", "locked", "ovf", "word"))
    if cut_before(r, k0, lol):
        return False, None
    if not 0 < k0 < len(lol):
        raise CaseError(f"case {r['name']}: ramp at cycle {k0} outside its {len(lol)} cycles")
    rise = next((k for k in range(k0, len(lol)) if lol[k] == 1), None)
    dk = None if rise is None else rise - k0
    k = next((j for j in range(len(ovf)) if ovf[j] == 1), None)
    end = WORD_MAX if rate < 0 else 0
    ok = (locked[k0 - 1] == 1 and max(lol[:k0]) == 0 and k is not None
          and k >= k0 + RAMP_CYCLES_PER_UNIT and k + 1 < len(lol)
          and min(locked[k0:k + 1]) == 1 and max(lol[:k + 1]) == 0 and word[k] == end
          and locked[k + 1] == 0 and lol[k + 1] == 1)
    return ok, dk


def unlock_case(r: dict) -> tuple[bool, int | None]:
    """(passed, cycles from the step or the ramp's start, or from enable for the wrong band,
    to lol's rise; None when lol never rose).  A step case passes when it was locked with lol
    low before its step, lol rose after, and `locked` never rose again after lol (beyond the
    loop's reach a lock claimed again is a beat taken for lock); a ramp case as ramp_case; the
    wrong-band case (no step, no ramp) when lol rose and `locked` never did."""
    if r.get("ramp"):
        return ramp_case(r)
    lol = list(r["lol"])
    rise = next((k for k in range(len(lol)) if lol[k] == 1), None)
    if r["step"] is None:
        k0 = int(r["enable_cycle"])
        ok = rise is not None and max(r["locked"]) == 0
        return ok, None if rise is None else rise - k0
    k = int(r["step"][0])
    if cut_before(r, k, lol):
        return False, None
    if not 0 < k < len(lol):
        raise CaseError(f"case {r['name']}: step at cycle {k} outside its {len(lol)} cycles")
    before_locked = r["locked"][k - 1] == 1
    ok = (before_locked and max(lol[:k]) == 0 and max(lol[k:]) == 1
          and max(r["locked"][rise:], default=0) == 0)
    return ok, None if rise is None or rise < k else rise - k


def unlock_flag(results: list[dict]) -> int:
    """1 when every unlock case passes (unlock_case): the worst case decides.  There must be
    one case for each of UNLOCK_STEPS, one for each of RAMPS and the wrong-band case."""
    un = [r for r in results if r["kind"] == "unlock"]
    ramps = sum(bool(r.get("ramp")) for r in un)
    steps = sum(r["step"] is not None for r in un)
    if (len(un) != len(UNLOCK_STEPS) + len(RAMPS) + 1 or ramps != len(RAMPS)
            or steps != len(UNLOCK_STEPS)):
        raise CaseError(f"{len(un)} unlock cases in the results ({steps} steps, {ramps} "
                        f"ramps), not {len(UNLOCK_STEPS)} steps, {len(RAMPS)} ramps and the "
                        "wrong band")
    return int(all(unlock_case(r)[0] for r in un))


def _wake_edge(r: dict) -> tuple[int | None, str]:
    """The edge that sees standby = 0 (WAKE_CYCLE + 1) of a standby case, or (None, why) when
    the case was not locked at the standby write, did not enter HOLD at the edge after it,
    did not reach STANDBY before the wake, or did not go to RELEASE at the wake's edge."""
    st, locked = list(r["state"]), list(r["locked"])
    e, seen = STANDBY_CYCLE + 1, WAKE_CYCLE + 1
    if len(st) <= seen:
        raise CaseError(f"case {r['name']}: {len(st)} cycles, the wake at {seen}")
    if locked[STANDBY_CYCLE] != 1:
        return None, "not locked at the standby write"
    if st[e] != S_HOLD or S_STANDBY not in st[e:seen]:
        return None, f"no entry (state {st[e]} after the write, STANDBY not reached)"
    if st[seen - 1] != S_STANDBY or st[seen] != S_RELEASE:
        return None, f"no wake at edge {seen} (state {st[seen - 1]} then {st[seen]})"
    return seen, ""


def search_trials(r: dict, since: int) -> int:
    """Band-search trials from cycle `since` on: edges in SEARCH at which div_rstb falls (each
    trial restarts the divider)."""
    st, rb = list(r["state"]), list(r["div_rstb"])
    return sum(1 for k in range(max(since, 1), len(st))
               if st[k] == S_SEARCH and rb[k] == 0 and rb[k - 1] == 1)


def standby_case(r: dict) -> dict:
    """A standby case's figures (module docstring): lock_cycles (None: failed), trials,
    fallback, locked (error-checked lock at the end), why (empty when it passed)."""
    seen, why = _wake_edge(r)
    if seen is None:
        return {"lock_cycles": None, "trials": None, "fallback": None, "locked": 0, "why": why}
    trials = search_trials(r, seen)
    fallback = int(max(r["fallback"][seen:]))
    c = lock_cycle(r["locked"])
    cd = lock_cycle(r["locked"], r["dt_ps"])
    locked = int(cd is not None and cd > seen)
    cycles = None if c is None or c <= seen else c - seen
    why = "" if cycles is not None else "not locked at the end after the wake"
    return {"lock_cycles": cycles, "trials": trials, "fallback": fallback, "locked": locked,
            "why": why}


def standby_figures(results: list[dict]) -> dict:
    """wake_lock_cycles, wake_trials, wake_fallback (the wake case: lock_cycles none also when
    lol rose anywhere in it) and drift_fallback, drift_locked, drift_lock_cycles (the drift
    case).  There must be exactly the two standby cases."""
    sb = {r["name"]: r for r in results if r["kind"] == "standby"}
    if sorted(sb) != ["standby_drift", "standby_wake"] or \
            sum(r["kind"] == "standby" for r in results) != 2:
        raise CaseError(f"standby cases {sorted(sb)}, not standby_wake and standby_drift")
    w, d = standby_case(sb["standby_wake"]), standby_case(sb["standby_drift"])
    if max(sb["standby_wake"]["lol"]) and w["lock_cycles"] is not None:
        w["lock_cycles"], w["why"] = None, "lol rose"
    return {"wake_lock_cycles": w["lock_cycles"], "wake_trials": w["trials"],
            "wake_fallback": w["fallback"], "drift_fallback": d["fallback"],
            "drift_locked": d["locked"], "drift_lock_cycles": d["lock_cycles"],
            "_why": {"standby_wake": w["why"], "standby_drift": d["why"]}}
