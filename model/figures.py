"""The figures of Asrota's model, each defined in its function's docstring.

lock_us         lock time from enable, band search included, worst over a stated set of starts
bandwidth_mhz   the closed loop's jitter-transfer bandwidth, detector gain linearised at the
                simulated error
jitter_rms_ps   rms jitter of the 4 GHz output, 10 kHz to 125 MHz, an estimate from the
                model's simulated noise sources: the worst over eight lock words across one
                fine unit (jitter_over_words)
supply_figures  the supply source alone (jitter_supply_ps, at a stated white supply noise
                through the DCO's measured pushing) and the supply noise density at which
                the device noise's jitter and the supply's reach the jitter limit together
                (supply_noise_max_nv), over the same lock words
settle_error_pct  the model's settling against the transistors' (the settling time itself:
                benches/asrota_bench/loop_measure.settle_ns, for both traces alike)
step_trace      the model's run of a reference phase step
wake_figures    standby and wake of a locked loop (wake_run): wake_first_error_ps,
                wake_lock_ns, wake_freq_err_pct, wake_trials, wake_fallback

Every figure here is the model's (a phase-domain model with block parameters from the block
benches), never the transistors'.  The logic in the loop is the logic's Python twin
(model.logic_twin.AsrotaLogic) unless a factory is given.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from . import dco, detector, linear, loop, noise
from . import register_map as rm
from .dco import at_lock_code, lock_code
from .params import BlockParams

# register map (docs/register_map.md; the one table, model/register_map.py)
A_CTRL, A_GAIN, A_LOCKWIN, A_BAND, A_FINE = rm.A_CTRL, rm.A_GAIN, rm.A_LOCKWIN, rm.A_BAND, rm.A_FINE
A_STATUS, A_LOCKCLAIM = rm.A_STATUS, rm.A_LOCKCLAIM
CTRL_ENABLE = rm.CTRL_ENABLE     # CTRL.enable: start, with the band search
CTRL_PRESET = rm.CTRL_PRESET     # CTRL.preset: start at the BAND and FINE presets, no search
CTRL_STANDBY = rm.CTRL_STANDBY   # CTRL.standby: 1 asks for standby, 0 wakes

LOCK_BANDS = (0, 64, 127)                         # band presets of a preset start: both ends
                                                  # and the middle
LOCK_SEARCH_BAND = 64                             # the one band preset of a search start (the
                                                  # search ignores it: band 64 at its load)
LOCK_PHASES_S = tuple(k * 4e-9 / 12 for k in range(12))   # reference phases at the start:
                                                  # 0 to 3.67 ns, a twelfth of the period apart
LOCK_SEEDS = (1, 2)
LOCK_CYCLES = 1000                                # 4 us of reference
LOCK_HOLD = 32                                    # lock must hold this long at the end
LOCK_WINDOW_S = 20e-12                            # the lock rows' window on the error


class FigureError(ValueError):
    """A figure that cannot be made from its input (missing, garbled, or not settled)."""


def _twin():
    try:
        from .logic_twin import AsrotaLogic
    except ImportError as exc:
        raise FigureError("model.logic_twin.AsrotaLogic is not there: the model's figures "
                          "need the logic's twin (or a logic factory)") from exc
    return AsrotaLogic


def start_writes(band: int, fine_word: int = 0x1000, ctrl: int = CTRL_ENABLE,
                 kp_reg: int | None = None, ki_reg: int | None = None, extra=()) -> list:
    """Register writes of a start, one a cycle: GAIN when kp_reg and ki_reg are given (else
    the logic's reset gains stay), the BAND and FINE presets, any extra (addr, data), then
    CTRL last (enable, and whatever else ctrl holds: CTRL.preset skips the band search)."""
    regs = [] if kp_reg is None or ki_reg is None else [(A_GAIN, (ki_reg << 8) | kp_reg)]
    regs += [(A_BAND, band), (A_FINE, fine_word), *extra, (A_CTRL, ctrl)]
    return [(k, a, d) for k, (a, d) in enumerate(regs)]


# ---- lock time -----------------------------------------------------------------------------

def lock_runs(p: BlockParams, logic_factory=None, bands=None, phases_s=LOCK_PHASES_S,
              seeds=LOCK_SEEDS, n_cycles: int = LOCK_CYCLES, ctrl: int = CTRL_ENABLE,
              fine_word: int = 0x1000, noise=True) -> list[dict]:
    """One run per start (band preset x reference phase x seed), each with the model's noise
    on: per run a dict with band, phase_s, seed, lock_us (inf when it did not lock) and
    ovf.  The starts are distinct: a search start (ctrl without CTRL.preset, the default)
    ignores the band preset (the search loads band 64), so bands=None runs it at the one
    preset LOCK_SEARCH_BAND, and the default 24 starts are 12 reference phases (0 to 3.67 ns,
    a twelfth of the reference period apart) x seeds 1 and 2; a preset start with bands=None
    runs every preset of LOCK_BANDS (0, 64, 127).  Given bands run as given.  Lock time of a
    run: from the falling edge that writes CTRL.enable to the first
    cycle from which, to the end of the run, both the lock flag stays high and the detector's
    input time error stays within +-LOCK_WINDOW_S (the window of the lock rows); that must
    hold for at least LOCK_HOLD cycles at the end, with ovf low; else inf.  (The error's
    condition keeps a flag raised by the transitions of a slipping loop from counting.)
    The DCO is p's anchored at the lock code p records (model.dco.at_lock_code): the band
    search runs over the model's whole band table, which is off by band steps elsewhere."""
    p = at_lock_code(p)
    factory = logic_factory or _twin()
    if bands is None:
        bands = LOCK_BANDS if ctrl & CTRL_PRESET else (LOCK_SEARCH_BAND,)
    out = []
    for band in bands:
        for ph in phases_s:
            for seed in seeds:
                tr = loop.simulate(p, factory(), n_cycles,
                                   start_writes(band, fine_word, ctrl),
                                   np.random.default_rng(seed), ref_phase_s=ph, noise=noise)
                lc = lock_cycle(tr)
                ok = (lc is not None and tr.enable_cycle is not None
                      and tr.n_cycles - lc >= LOCK_HOLD and tr.ovf[-1] == 0)
                t = (lc - tr.enable_cycle) * p.t_ref_s * 1e6 if ok else math.inf
                out.append({"band": band, "phase_s": ph, "seed": seed, "lock_us": t,
                            "ovf": int(tr.ovf[-1])})
    return out


def lock_cycle(trace, window_s: float = LOCK_WINDOW_S) -> int | None:
    """The first cycle from which the lock flag is high and |err| <= window_s in every later
    cycle (a cycle without an error value breaks it); None if the last cycle fails."""
    ok = (np.asarray(trace.locked) == 1) & (np.abs(np.asarray(trace.err_s)) <= window_s)
    if ok.size == 0 or not ok[-1]:
        return None
    bad = np.nonzero(~ok)[0]
    return int(bad[-1] + 1) if bad.size else 0


def lock_us(p: BlockParams, logic_factory=None, **kw) -> float:
    """Lock time from enable, band search included: the worst (largest) lock_us of
    lock_runs over its 24 distinct search starts (12 reference phases, 0 to 3.67 ns a
    twelfth of the period apart, x seeds 1 and 2), 1000 reference cycles each (inf if any
    start fails to lock)."""
    runs = lock_runs(p, logic_factory, **kw)
    if not runs:
        raise FigureError("no starts to take the worst of")
    return max(r["lock_us"] for r in runs)


# ---- locked error, loop gains and bandwidth ------------------------------------------------

def locked_trace(p: BlockParams, logic_factory=None, n_cycles: int = 6000, seed: int = 1,
                 noise=True, record_edges: bool = False, kp_reg=None, ki_reg=None,
                 ref_pm=None, at=None):
    """A run started at the lock code (model.dco.lock_code: the band and fine word of the
    locked period) with CTRL.enable and CTRL.preset, so that it locks without a search; the
    DCO anchored at the lock code p records (model.dco.at_lock_code), so that the run locks in
    the measured lock band and its gains are scheduled by that band.  at = (band, word), when
    given, is the start instead (p then already placed there, model.dco.at_word)."""
    p = at_lock_code(p)
    band, units = lock_code(p) if at is None else at
    word = int(round(units * 256))
    factory = logic_factory or _twin()
    return loop.simulate(p, factory(), n_cycles,
                         start_writes(band, word, CTRL_ENABLE | CTRL_PRESET, kp_reg, ki_reg),
                         np.random.default_rng(seed), noise=noise, record_edges=record_edges,
                         ref_pm=ref_pm)


def error_sigma_s(trace, skip_cycles: int) -> float:
    """rms of the detector's input time error over the cycles after skip_cycles (its mean,
    the detector's offset, taken out); every such cycle must have a feedback edge."""
    e = np.asarray(trace.err_s, float)[skip_cycles:]
    if e.size < 100 or not np.all(np.isfinite(e)):
        raise FigureError("the locked error has missing cycles or fewer than 100")
    return float(np.std(e))


def loop_gains(trace, skip_cycles: int) -> tuple[float, float]:
    """(Kp, Ki) in fine units, read from the run itself: with e(k) = -1 for up = 1 and +1 for
    up = 0, the filter's word(k) = integral(k-1) + Kp e(k) and integral(k) = integral(k-1) +
    Ki e(k) (the cited dissertation, Eqs. 4.4 and 4.5) give

        word(k) - word(k-1) = Ki e(k-1) + Kp (e(k) - e(k-1)),

    solved by least squares over the cycles after skip_cycles.  Whatever the logic's gain
    registers, gear and scheduling, these are the gains it ran at there.  Fails when the
    word does not follow that law (residual above 1e-3 unit: clamping, a gear change or a
    search inside the window)."""
    up = np.asarray(trace.up, int)[skip_cycles:]
    w = np.asarray(trace.word_units, float)[skip_cycles:]
    if up.size < 50:
        raise FigureError("fewer than 50 cycles to read the loop gains from")
    e = np.where(up == 1, -1.0, 1.0)
    dw = np.diff(w)
    a = np.column_stack([e[:-1], e[1:] - e[:-1]])
    sol, *_ = np.linalg.lstsq(a, dw, rcond=None)
    resid = np.max(np.abs(a @ sol - dw))
    if resid > 1e-3:
        raise FigureError(f"the fine word does not follow a PI filter on the decisions "
                          f"(residual {resid:.3g} unit)")
    ki, kp = float(sol[0]), float(sol[1])
    if not (kp > 0 and ki >= 0):
        raise FigureError(f"loop gains read as Kp {kp:.4g}, Ki {ki:.4g}: not a locking loop")
    return kp, ki


@dataclass
class Linearised:
    """The linearised loop at a locked run: sigma_e (s), Kbb (1/s), Kp and Ki (units)."""
    sigma_e_s: float
    kbb_per_s: float
    kp_units: float
    ki_units: float


def linearise(p: BlockParams, trace, skip_cycles: int) -> Linearised:
    """Kbb = sqrt(2/pi) / sqrt(sigma_e^2 + det_window^2) with sigma_e = error_sigma_s, and the
    gains of loop_gains, all from the locked run's cycles after skip_cycles."""
    sigma_e = error_sigma_s(trace, skip_cycles)
    kp, ki = loop_gains(trace, skip_cycles)
    return Linearised(sigma_e, detector.kbb_per_s(detector.input_sigma_s(p, sigma_e)), kp, ki)


def bandwidth_mhz(p: BlockParams, logic_factory=None, sigma_e_s: float | None = None,
                  kp_units: float | None = None, ki_units: float | None = None,
                  n_cycles: int = 6000, skip_cycles: int = 2000, seed: int = 1,
                  kp_reg: int | None = None, ki_reg: int | None = None) -> float:
    """Closed-loop jitter-transfer bandwidth: the -3 dB frequency of |H(f)| = |L / (1 + L)| of
    the linearised loop (model.linear.bandwidth_hz), L = Kbb C G, with the detector's gain
    Kbb = sqrt(2/pi) / sqrt(sigma_e^2 + det_window^2) linearised at sigma_e, the rms of the
    simulated detector input error of a locked run with every noise source on (locked_trace,
    cycles skip_cycles..n_cycles, seed), and the loop gains Kp, Ki that run ran at
    (loop_gains).  Any of sigma_e_s, kp_units, ki_units given is used instead of the run's
    (with all three given no run is made).  kp_reg and ki_reg, when given, are the GAIN
    register's tracking gains of the run (else the logic's reset gains).  In MHz."""
    if sigma_e_s is None or kp_units is None or ki_units is None:
        tr = locked_trace(p, logic_factory, n_cycles, seed, True, kp_reg=kp_reg, ki_reg=ki_reg)
        lin = linearise(p, tr, skip_cycles)
        sigma_e_s = lin.sigma_e_s if sigma_e_s is None else sigma_e_s
        kp_units = lin.kp_units if kp_units is None else kp_units
        ki_units = lin.ki_units if ki_units is None else ki_units
    kbb = detector.kbb_per_s(detector.input_sigma_s(p, sigma_e_s))
    return linear.bandwidth_hz(p, kbb, kp_units, ki_units) / 1e6


def transfer_td(p: BlockParams, logic_factory, f_hz: float, amp_s: float,
                n_cycles: int = 8000, skip_cycles: int = 2000, seed: int = 1) -> complex:
    """Jitter transfer at f measured in the time-domain model (every noise source on): the
    reference edges are phase-modulated by amp sin(2 pi f t); the feedback's excess time
    x_fb(k) = err(k) + (t_ref(k) - k T_ref) is projected on exp(-j 2 pi f k T_ref) over the
    cycles after skip_cycles and divided by the same projection of the modulation.  A check
    of bandwidth_mhz's linearised |H|."""
    tr = locked_trace(p, logic_factory, n_cycles, seed, True, ref_pm=(f_hz, amp_s))
    k = np.arange(n_cycles)[skip_cycles:]
    e = tr.err_s[skip_cycles:]
    if not np.all(np.isfinite(e)):
        raise FigureError("missing feedback edges in the modulated run")
    x_fb = e + (tr.t_ref_s[skip_cycles:] - k * p.t_ref_s)
    ref = amp_s * np.sin(2 * math.pi * f_hz * k * p.t_ref_s)
    ph = np.exp(-2j * math.pi * f_hz * k * p.t_ref_s)
    return complex(np.sum((x_fb - x_fb.mean()) * ph) / np.sum(ref * ph))


# ---- jitter --------------------------------------------------------------------------------

RISE_MIN = 1e-6          # a staircase rising by less than this share of dt_fine a unit: flat
JITTER_WORDS = 8          # lock words across one fine unit: w0 + j/8, j = 0..7


@dataclass
class JitterEstimate:
    """The integrated jitter of one model run and its linearised breakdown (all in ps rms,
    f_lo..f_hi).  total_ps: from the run's own output spectrum; linear_ps: the sum of the
    linearised sources; by_source_ps: each source alone.  band, word: where the run was
    started and its DCO placed (the lock word); mean_word: the run's mean fine word after the
    skip; k_t_s: the DCO gain of the linear part, the staircase's local slope at word
    (model.dco.fine_slope_s); bandwidth_mhz: the linearised loop's at that gain.  Where the
    staircase does not rise at the word (k_t_s at most RISE_MIN dt_fine: the loop cannot
    hold that word) the linear part is not made: linear_ps and bandwidth_mhz NaN,
    by_source_ps empty, note says so; total_ps, the run's own, stands."""
    total_ps: float
    linear_ps: float
    by_source_ps: dict
    linearised: "Linearised"
    f_lo_hz: float
    f_hi_hz: float
    f_run_hz: np.ndarray = field(repr=False)
    s_run: np.ndarray = field(repr=False)
    f_lin_hz: np.ndarray = field(repr=False)
    s_lin: dict = field(repr=False)
    corner: str = ""
    band: int = -1
    word: float = math.nan
    mean_word: float = math.nan
    k_t_s: float = math.nan
    bandwidth_mhz: float = math.nan
    note: str = ""


def tie_s(edges_s, t_out_s: float) -> np.ndarray:
    """Time-interval error of successive edges against an ideal clock of period t_out:
    x(m) = t(m) - t(0) - m t_out (a fixed offset and slope drop out of the spectrum)."""
    e = np.asarray(edges_s, float)
    if e.ndim != 1 or e.size < 16 or not np.all(np.diff(e) > 0):
        raise FigureError("edges must be an increasing sequence of at least 16 times")
    return e - e[0] - np.arange(e.size) * t_out_s


def dsm_levels(logic_factory) -> int:
    """The levels a fine unit of the logic's modulator (its class attribute DSM_LEVELS: 2 for
    the twin, whose modulator works in half units as rtl/dsm.sv; model.dco.fine_mean_s), which
    shape the DCO's staircase; a logic that does not say, or says something else than 1 or 2,
    raises FigureError."""
    levels = getattr(logic_factory, "DSM_LEVELS", None)
    if isinstance(levels, bool) or levels not in (1, 2):
        raise FigureError(f"the logic {getattr(logic_factory, '__name__', logic_factory)!r} "
                          f"gives DSM_LEVELS {levels!r}, not 1 or 2: the DCO's staircase is "
                          f"unknown")
    return int(levels)


def jitter_breakdown(p: BlockParams, logic_factory=None, n_cycles: int = 2 ** 17,
                     skip_cycles: int = 2000, seed: int = 1, f_lo_hz: float = 1e4,
                     f_hi_hz: float = 125e6, nperseg: int = 2 ** 20,
                     kp_reg: int | None = None, ki_reg: int | None = None,
                     word: float | None = None) -> JitterEstimate:
    """Integrated jitter of the 4 GHz output from f_lo to f_hi, an estimate from simulated
    noise (model), with the lock at one fine word:
      place    the DCO anchored at the lock code p records (model.dco.at_lock_code), band and
               word of model.dco.lock_code; with `word` given, t0 moved so that the dithered
               mean period at that word of the same band is the locked period
               (model.dco.at_word, the staircase of the logic's modulator), and the run
               started there
      run      a locked run (locked_trace) with every noise source on (DCO white and flicker,
               reference, detector; the delta-sigma and bang-bang quantisation are in the loop);
               the output's TIE x(m) at every DCO rising edge after skip_cycles; its
               one-sided spectrum S_x (model.noise.psd, Welch, sampled at f0 = 4 GHz);
               total = sqrt(integral_{f_lo}^{f_hi} S_x df)
      sources  the linearised loop (model.linear.output_psds) with Kbb and the gains of the
               run itself (linearise, as in bandwidth_mhz) and the DCO gain K_t the local
               slope of the staircase at the word (model.dco.fine_slope_s; the dither's step
               model.dco.dither_step_s, with the logic's DSM_LEVELS, dsm_levels): each
               source's integral alone, and their sum, which holds no limit cycle and is a
               check of the run.
    kp_reg and ki_reg, when given, are the GAIN register's tracking gains of the run.
    """
    factory = logic_factory or _twin()
    levels = dsm_levels(factory)
    pa = at_lock_code(p)
    band, units = lock_code(pa)
    if word is not None:
        units = dco.check_word(word)
        pa = dco.at_word(pa, band, units, levels)
    tr = locked_trace(pa, factory, n_cycles, seed, True, True, kp_reg=kp_reg,
                      ki_reg=ki_reg, at=(band, units))
    lin = linearise(pa, tr, skip_cycles)
    edges = tr.edges_s[tr.edges_s >= tr.t_ref_s[skip_cycles]]
    x = tie_s(edges, pa.t_out_s)
    if x.size < nperseg:
        raise FigureError(f"{x.size} output edges after the skip: fewer than one segment of "
                          f"{nperseg}")
    f_run, s_run = noise.psd(x, pa.f0_hz, nperseg)
    if f_run[0] > f_lo_hz:
        raise FigureError(f"the spectrum starts at {f_run[0]:.3g} Hz, above {f_lo_hz:g} Hz")
    total = math.sqrt(noise.integrate(f_run, s_run, f_lo_hz, f_hi_hz))
    k_t = dco.fine_slope_s(pa, units, levels)
    mean_word = float(np.mean(tr.word_units[skip_cycles:]))
    f_lin = noise.log_grid(f_lo_hz, f_hi_hz)
    if k_t > RISE_MIN * pa.dt_fine_s:
        s_lin = linear.output_psds(f_lin, pa, lin.kbb_per_s, lin.kp_units, lin.ki_units,
                                   k_t_s=k_t, dsm_step_s=dco.dither_step_s(pa, units, levels))
        by = {k: math.sqrt(noise.integrate(f_lin, v, f_lo_hz, f_hi_hz)) * 1e12
              for k, v in s_lin.items()}
        lin_ps = math.sqrt(sum(v ** 2 for v in by.values()))
        try:
            bw = linear.bandwidth_hz(pa, lin.kbb_per_s, lin.kp_units, lin.ki_units, k_t) / 1e6
            note = ""
        except ValueError as why:
            bw, note = math.nan, f"no linearised bandwidth: {why}"
    else:
        s_lin, by, lin_ps, bw = {}, {}, math.nan, math.nan
        note = (f"the mean period falls or stays flat with the word at {units:.4g} (local "
                f"slope {k_t * 1e12:.4g} ps a unit): the loop cannot hold that word, so no "
                f"linearised breakdown there; the run's own figure stands")
    return JitterEstimate(total * 1e12, lin_ps, by, lin, f_lo_hz, f_hi_hz,
                          f_run, s_run, f_lin, s_lin, pa.corner, band=int(band), word=units,
                          mean_word=mean_word, k_t_s=k_t, bandwidth_mhz=bw, note=note)


@dataclass
class JitterOverWords:
    """jitter_breakdown at each lock word of words (in that order): worst and best by
    total_ps (the first of equal ones)."""
    estimates: list
    worst: JitterEstimate
    best: JitterEstimate

    @property
    def words(self) -> list:
        return [e.word for e in self.estimates]


def lock_words(p: BlockParams, positions: int = JITTER_WORDS) -> tuple[int, list]:
    """(band, words): the anchored lock code's band (model.dco.at_lock_code, lock_code) and
    w0 + j / positions, j = 0 .. positions - 1, w0 the integer part of its fine word (at most
    31, so that every word has a level above it)."""
    if isinstance(positions, bool) or not isinstance(positions, (int, np.integer)) \
            or positions < 2:
        raise FigureError(f"the lock word needs at least 2 positions across a fine unit, got "
                          f"{positions!r}")
    band, units = lock_code(at_lock_code(p))
    w0 = min(int(math.floor(units)), dco.N_FINE - 1)
    return int(band), [w0 + j / positions for j in range(int(positions))]


def worst_over_words(estimates) -> JitterOverWords:
    """The worst (largest total_ps) and best of estimates; an empty list, or a total that is
    not a finite positive number, raises FigureError."""
    estimates = list(estimates)
    if not estimates:
        raise FigureError("no lock words to take the worst of")
    for e in estimates:
        t = getattr(e, "total_ps", None)
        if isinstance(t, bool) or not isinstance(t, (int, float)) or not math.isfinite(t) \
                or t <= 0:
            raise FigureError(f"the jitter at word {getattr(e, 'word', '?')} is {t!r}, not a "
                              f"positive number")
    worst = max(estimates, key=lambda e: e.total_ps)
    best = min(estimates, key=lambda e: e.total_ps)
    return JitterOverWords(estimates, worst, best)


def jitter_over_words(p: BlockParams, logic_factory=None, positions: int = JITTER_WORDS,
                      **kw) -> JitterOverWords:
    """jitter_breakdown with the lock placed at each of lock_words(p, positions) (the band
    kept, t0 moved: model.dco.at_word), each run with the same seed and arguments kw; the
    worst and best of them.  A real loop locks at whatever word its corner and temperature
    need, and the dithered DCO's staircase makes the jitter depend on the word's fraction, so
    the figure is the worst over the word.  Any position that fails fails the whole."""
    _, words = lock_words(p, positions)
    return worst_over_words(jitter_breakdown(p, logic_factory, word=w, **kw) for w in words)


def jitter_rms_ps(p: BlockParams, logic_factory=None, **kw) -> float:
    """rms jitter of the 4 GHz output integrated from 10 kHz to 125 MHz of the output's
    phase-noise spectrum of the model run with its noise sources (jitter_breakdown's total),
    the worst over the lock words of jitter_over_words (eight across one fine unit), an
    estimate from simulated noise, in ps."""
    return jitter_over_words(p, logic_factory, **kw).worst.total_ps


# ---- the supply source ---------------------------------------------------------------------

# The specification's jitter_rms row: at most 5 ps rms from 10 kHz to 125 MHz (its slow corner;
# supply_noise_max_nv gives the density at that limit at every corner the model bench runs).
JITTER_LIMIT_PS = 5.0


def supply_at_word(p: BlockParams, est: JitterEstimate, density_v_rthz: float) -> float:
    """The supply source's rms jitter (ps) from est.f_lo to est.f_hi at one lock word: a white
    supply noise of density_v_rthz (V/sqrt(Hz)) through the DCO's pushing (p.dco_pushing_per_v)
    and the loop linearised at that word's run (est.linearised, est.k_t_s), the path of the
    DCO's own white noise (model.linear.supply_psd).  ParamError when p holds no pushing;
    FigureError at a word with no linearised loop (the staircase does not rise there)."""
    p.supply_gain_hz_per_v                      # raises ParamError when p holds no pushing
    if not est.s_lin or not (math.isfinite(est.k_t_s) and est.k_t_s > RISE_MIN * p.dt_fine_s):
        raise FigureError(f"no linearised loop at word {est.word:.4g} (local slope "
                          f"{est.k_t_s:.4g} s a unit): the supply source can't be passed "
                          f"through it")
    lin = est.linearised
    s = linear.supply_psd(est.f_lin_hz, p, density_v_rthz, lin.kbb_per_s, lin.kp_units,
                          lin.ki_units, est.k_t_s)
    return math.sqrt(noise.integrate(est.f_lin_hz, s, est.f_lo_hz, est.f_hi_hz)) * 1e12


@dataclass
class SupplyEstimate:
    """The supply source over the lock words of a jitter sweep (supply_figures).
    density_v_rthz: the stated supply noise; jitter_ps: the supply source's jitter at it, the
    worst over the words (at worst_word); density_max_v_rthz: the density at which the word's
    device-noise jitter (its run's total_ps) and the supply's reach limit_ps together as
    powers, the lowest over the words (at max_word); by_word: (word, device ps, supply ps at
    the density, that word's density at the limit) in the sweep's order."""
    density_v_rthz: float
    pushing_per_v: float
    gain_hz_per_v: float
    limit_ps: float
    jitter_ps: float
    worst_word: float
    density_max_v_rthz: float
    max_word: float
    by_word: list


def supply_figures(p: BlockParams, sweep: JitterOverWords,
                   density_v_rthz: float = noise.SUPPLY_DENSITY_V_RTHZ,
                   limit_ps: float = JITTER_LIMIT_PS) -> SupplyEstimate:
    """The supply source at every word of a jitter sweep (jitter_over_words of the same p):
    supply_at_word at the density, and at each word the density at which the device noise's
    jitter there (the run's total_ps, the figure jitter_rms_ps is the worst of) and the supply's
    reach limit_ps together (model.noise.density_for_limit; 0 where the device noise alone
    reaches it).  jitter_rms_ps itself is not changed: it stays the device noise's.  Fails
    (ParamError) when p holds no pushing, and (FigureError) when a word has no linearised
    loop."""
    gain = p.supply_gain_hz_per_v               # raises ParamError when p holds no pushing
    rows = []
    for e in sweep.estimates:
        per = supply_at_word(p, e, 1.0)         # ps at 1 V/sqrt(Hz): it scales with density
        rows.append((e.word, e.total_ps, per * density_v_rthz,
                     noise.density_for_limit(e.total_ps, per, limit_ps)))
    if not rows:
        raise FigureError("no lock words in the sweep")
    worst = max(rows, key=lambda r: r[2])
    low = min(rows, key=lambda r: r[3])
    return SupplyEstimate(density_v_rthz, p.dco_pushing_per_v, gain, limit_ps, worst[2],
                          worst[0], low[3], low[0], rows)


def supply_lines(est: SupplyEstimate) -> tuple[dict, list[str]]:
    """The printed figures (jitter_supply_ps, supply_noise_max_nv) and their notes."""
    figs = {"jitter_supply_ps": est.jitter_ps,
            "supply_noise_max_nv": est.density_max_v_rthz * 1e9}
    notes = [f"supply source: white supply noise of {est.density_v_rthz * 1e9:.2f} nV/sqrt(Hz) "
             f"(1 mV rms over 10 kHz to 125 MHz, a stated budget) through the DCO's pushing "
             f"{est.pushing_per_v:.4g} /V ({est.gain_hz_per_v / 1e6:.4g} MHz/V at 4 GHz; block "
             f"runs at the corner's supply -+ 10 mV) and the loop's high-pass |1/(1+L)|^2, "
             f"integrated 10 kHz to 125 MHz: {est.jitter_ps:.4f} ps at word "
             f"{est.worst_word:.4f} (the worst of the words)",
             f"supply_noise_max_nv: the density at which the device noise's jitter and the "
             f"supply's reach {est.limit_ps:g} ps rms together (as powers; jitter_rms_ps stays "
             f"the device noise's): {est.density_max_v_rthz * 1e9:.4g} nV/sqrt(Hz) at word "
             f"{est.max_word:.4f}, the lowest of the words; an estimate from simulated "
             f"sensitivities and device noise (the kit's model cards have empty noise "
             f"sections: BSIM-CMG's default noise parameters)"]
    notes += [f"supply at word {w:.4f}: device {d:.4f} ps, supply {s:.4f} ps, the limit at "
              f"{m * 1e9:.4g} nV/sqrt(Hz)" for w, d, s, m in est.by_word]
    return figs, notes


def supply_curve(p: BlockParams, est: JitterEstimate,
                 density_v_rthz: float = noise.SUPPLY_DENSITY_V_RTHZ):
    """(f, S_x, ps) of the supply source at one jitter estimate's word (phase-noise plot):
    the spectrum on est.f_lin_hz and its integral.  Fails as supply_at_word."""
    ps = supply_at_word(p, est, density_v_rthz)
    lin = est.linearised
    s = linear.supply_psd(est.f_lin_hz, p, density_v_rthz, lin.kbb_per_s, lin.kp_units,
                          lin.ki_units, est.k_t_s)
    return est.f_lin_hz, s, ps


# ---- settling after a phase step -------------------------------------------------------------
# The settling time itself is benches/asrota_bench/loop_measure.settle_ns, the one function that
# reads the transistor loop's trace and the model's alike (benches/loop.py run_with_model).

def settle_error_pct(model_ns: float, transistor_ns: float) -> float:
    """loop.settle_error_pct = |model - transistors| / transistors * 100."""
    if not (math.isfinite(model_ns) and math.isfinite(transistor_ns) and transistor_ns > 0
            and model_ns >= 0):
        raise FigureError("settling times must be finite, the transistors' positive")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


def step_trace(p: BlockParams, logic, writes, n_cycles: int, step_cycle: int,
               step_s: float = 20e-12, noise=False, seed: int = 1, ref_phase_s: float = 0.0):
    """The model's run for the settling comparison: the given start (the same register
    writes as the transistor loop), a reference step of step_s at step_cycle, noiseless by
    default like the transistor run (its devices are silent in transient)."""
    return loop.simulate(p, logic, n_cycles, writes, np.random.default_rng(seed),
                         ref_phase_s=ref_phase_s, ref_step=(step_cycle, step_s), noise=noise)


# ---- standby and wake ------------------------------------------------------------------------
# The standby of the register map ("Standby"): CTRL.standby = 1 in RUN takes the loop to HOLD
# (divider held, ring running, 2 edges) and STANDBY (ring parked, codes kept); CTRL.standby = 0
# wakes it by the preset start's path without LOAD or band search (RELEASE, START, ALIGN, RUN)
# from the stored codes at the stored gear's gains, and a wake whose stored point does not lock
# within WAKE_CLAIMS claim windows falls back to a band search (STATUS.fallback).

WAKE_LOCK_CYCLES = 1000      # the locked run before the standby is written (4 us: the preset
                             # start locks within some 50 cycles, then the gear steps down to
                             # the tracking gains, a lock window (64 cycles) a stage, 6 stages)
WAKE_STANDBY_CYCLES = 64     # from the write of CTRL.standby = 1 to that of 0 (256 ns)
WAKE_AFTER_CYCLES = 1000     # after the wake's write (4 us: a fallback's search and lock fit)
WAKE_LOCK_BASE_NS = 50.0     # wake_lock_ns's target: this plus the claim windows
WAKE_FREQ_PCT = 0.1          # wake_freq_err_pct's target: |error| within this
WAKE_FIGURES = ("wake_first_error_ps", "wake_lock_ns", "wake_freq_err_pct", "wake_trials",
                "wake_fallback")
S_RELEASE, S_RUN, S_SEARCH, S_HOLD, S_STANDBY = (rm.STATE[n] for n in (
    "RELEASE", "RUN", "SEARCH", "HOLD", "STANDBY"))


@dataclass
class WakeRun:
    """A run of wake_run: the loop's Trace and, per reference cycle k (after edge k), the
    sequencer's state (STATUS.state), STATUS as read from the logic, and the DCO period in
    force (the plant's, NaN while the ring is parked); the cycles whose falling edges take the
    writes CTRL.standby = 1 (standby_cycle) and 0 (wake_cycle); claim_w, LOCKCLAIM.W of the
    run in cycles (0 read as 256); drift_s, the DCO period's move while parked; band and word
    (fine units) of the start; kp_reg, ki_reg the tracking gains (GAIN) of the run."""
    trace: loop.Trace
    state: np.ndarray
    status: np.ndarray
    period_s: np.ndarray
    standby_cycle: int
    wake_cycle: int
    claim_w: int
    drift_s: float = 0.0
    band: int = -1
    word: float = math.nan
    kp_reg: int = -1
    ki_reg: int = -1


def _count(name, value, lo):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < lo:
        raise FigureError(f"{name} must be an integer of at least {lo}, got {value!r}")
    return int(value)


def wake_run(p: BlockParams, logic_factory=None, seed: int = 1, noise=True,
             kp_reg: int = rm.KP_TRACK, ki_reg: int = rm.KI_TRACK,
             lock_cycles: int = WAKE_LOCK_CYCLES, standby_cycles: int = WAKE_STANDBY_CYCLES,
             after_cycles: int = WAKE_AFTER_CYCLES, drift_s: float = 0.0) -> WakeRun:
    """A locked loop put in standby and woken, with the logic (the twin unless a factory is
    given) in the loop: started at the lock code with CTRL.enable and CTRL.preset and the
    tracking gains written to GAIN (as locked_trace, the DCO anchored at the lock code p
    records), run lock_cycles cycles (locked, the gear at the tracking gains when the standby
    is written, else FigureError), then CTRL.standby = 1 written (enable and preset kept),
    standby_cycles later CTRL.standby = 0 (the wake), and after_cycles more.  Every noise
    source on unless noise says otherwise (model.loop.simulate), one seed.  drift_s, when not
    0, is added to every DCO period from the edge that parks the ring (the state STANDBY) on:
    the DCO's table moved during standby (a test of the stored point's failing).  A logic
    without STATUS reads or one that never enters standby raises FigureError."""
    lock_cycles = _count("lock_cycles", lock_cycles, 100)
    standby_cycles = _count("standby_cycles", standby_cycles, 4)
    after_cycles = _count("after_cycles", after_cycles, 100)
    if isinstance(drift_s, bool) or not isinstance(drift_s, (int, float)) \
            or not math.isfinite(drift_s):
        raise FigureError(f"drift_s must be a finite number of seconds, got {drift_s!r}")
    pa = at_lock_code(p)
    band, units = lock_code(pa)
    word = int(round(units * 256))
    ctrl = CTRL_ENABLE | CTRL_PRESET
    writes = start_writes(band, word, ctrl, kp_reg, ki_reg)
    k_sb = len(writes) + lock_cycles
    k_wk = k_sb + standby_cycles
    n = k_wk + after_cycles
    writes += [(k_sb, A_CTRL, ctrl | CTRL_STANDBY), (k_wk, A_CTRL, ctrl)]
    logic = (logic_factory or _twin())()
    for attr in ("read", "gains"):
        if not callable(getattr(logic, attr, None)):
            raise FigureError(f"the logic {type(logic).__name__} has no {attr}(): the wake "
                              f"run reads STATUS and the gains from it")
    plant = loop.Plant(pa, n, np.random.default_rng(seed), noise=noise)
    wtab = loop._writes(writes, n)
    state = np.zeros(n, int)
    status = np.zeros(n, int)
    period = np.full(n, math.nan)
    logic.reset()
    drifted = False
    for k in range(n):
        up = plant.detect()
        if k == k_sb:
            if plant.rec["locked"][k - 1] != 1:
                raise FigureError(f"the loop is not locked when the standby is written "
                                  f"(cycle {k}, {lock_cycles} cycles after the start)")
            if tuple(logic.gains()) != (kp_reg, ki_reg):
                raise FigureError(f"the gear runs at {tuple(logic.gains())}, not at the "
                                  f"tracking gains ({kp_reg}, {ki_reg}), when the standby "
                                  f"is written")
        if k in wtab:
            addr, data = wtab[k]
            logic.write(addr, data)
            if addr == A_CTRL and data & CTRL_ENABLE and plant.enable_cycle is None:
                plant.enable_cycle = k
        out = logic.clock(up, plant.fb_edges)
        st = loop._int_out(out, "state", 0, 15)
        if drift_s and not drifted and st == S_STANDBY:
            plant.period_offset_s, drifted = float(drift_s), True
        plant.apply(out)
        state[k], status[k] = st, logic.read(A_STATUS)
        if plant.running:
            period[k] = plant.period
    if not np.any(state[k_sb:] == S_STANDBY):
        raise FigureError("the logic never entered standby (no state STANDBY after "
                          "CTRL.standby = 1)")
    claim_w = (logic.read(A_LOCKCLAIM) & rm.BY_NAME["LOCKCLAIM"].field("W").mask) or 256
    return WakeRun(plant.trace(), state, status, period, k_sb, k_wk, int(claim_w),
                   float(drift_s), int(band), units, int(kp_reg), int(ki_reg))


def wake_cycles(run: WakeRun) -> dict:
    """The cycles of a wake run the figures are read at (indices of its arrays, a value after
    that cycle's falling edge): seen, the edge that sees CTRL.standby = 0 (the state STANDBY
    before it, RELEASE after it, at or after the wake's write); run, the first after it in
    RUN; first, the first decision after run with a feedback edge (a finite error); start,
    the edge at or after seen where the ring restarts (a period in force after it, none
    before); lock, the first cycle from which the lock flag stays high to the end (None when
    it does not, or holds for fewer than LOCK_HOLD cycles at the end).  FigureError when the
    run is garbled: arrays of unequal length, no standby entry (HOLD, then STANDBY) after the
    standby's write, no wake, no RUN or no error after it, the ring never restarted, or the
    lock flag high at the wake."""
    tr = run.trace
    n = tr.n_cycles
    arrays = {"state": run.state, "status": run.status, "period_s": run.period_s}
    for name, a in arrays.items():
        if not isinstance(a, np.ndarray) or a.shape != (n,):
            raise FigureError(f"the wake run's {name} is not an array of its {n} cycles")
    for name in ("standby_cycle", "wake_cycle"):
        v = getattr(run, name)
        if isinstance(v, bool) or not isinstance(v, (int, np.integer)) or not 0 < v < n:
            raise FigureError(f"the wake run's {name} {v!r} is not a cycle of the run")
    if not run.standby_cycle < run.wake_cycle:
        raise FigureError("the wake is written before the standby")
    st = np.asarray(run.state)
    after = np.arange(n) > run.standby_cycle
    hold = np.nonzero(after & (st == S_HOLD))[0]
    if hold.size == 0 or not np.any((np.arange(n) > hold[0]) & (st == S_STANDBY)):
        raise FigureError("no standby entry (HOLD, then STANDBY) after the standby's write")
    seen = [k for k in range(max(run.wake_cycle, 1), n)
            if st[k - 1] == S_STANDBY and st[k] == S_RELEASE]
    if not seen:
        raise FigureError("no wake: no edge from STANDBY to RELEASE after the wake's write")
    k0 = seen[0]
    runs = np.nonzero((np.arange(n) > k0) & (st == S_RUN))[0]
    if runs.size == 0:
        raise FigureError("the wake never reached RUN")
    k_run = int(runs[0])
    err = np.asarray(tr.err_s, float)
    firsts = np.nonzero((np.arange(n) > k_run) & np.isfinite(err))[0]
    if firsts.size == 0:
        raise FigureError("no detector decision with a feedback edge after the wake's RUN")
    per = np.asarray(run.period_s, float)
    starts = [k for k in range(k0, n) if np.isfinite(per[k]) and not np.isfinite(per[k - 1])]
    if not starts:
        raise FigureError("the ring never restarted after the wake")
    locked = np.asarray(tr.locked)
    if locked[k0] != 0:
        raise FigureError("the lock flag is high at the wake (standby drops it)")
    k_lock = None
    if locked[-1] == 1:
        low = np.nonzero(locked == 0)[0]
        k_lock = int(low[-1] + 1)
        if n - k_lock < LOCK_HOLD:
            k_lock = None
    return {"seen": k0, "run": k_run, "first": int(firsts[0]), "start": starts[0],
            "lock": k_lock}


def wake_figures(run: WakeRun) -> dict:
    """The wake's figures from a wake run (wake_cycles for the cycles):
      wake_first_error_ps  the detector's phase error t_fb - t_ref at the first decision after
                           the wake's RUN with a feedback edge, in ps;
      wake_lock_ns         from the edge that sees CTRL.standby = 0 to the lock flag (from which
                           it stays high to the end of the run), in ns; inf when it does not;
      wake_freq_err_pct    the 4 GHz output's relative frequency error at the first reference
                           edge after the ring restarts: (T_ref / n_div) / T - 1 with T the
                           DCO period in force there (the codes set at the restart's edge, and
                           the plant's drift and flicker), in per cent (negative: slow);
      wake_trials          band-search trials after the wake: each comparison of a search (a
                           divider release in SEARCH that stays in SEARCH: 8 for a whole
                           search, the 7 binary steps and the half-band check) and each band
                           correction (RUN to SEARCH);
      wake_fallback        STATUS.fallback at the end of the run (1: the wake fell back to a
                           band search)."""
    c = wake_cycles(run)
    tr, st = run.trace, np.asarray(run.state)
    p = tr.params
    k0 = c["seen"]
    lock_ns = (c["lock"] - k0) * p.t_ref_s * 1e9 if c["lock"] is not None else math.inf
    t = run.period_s[c["start"]]
    rstb = np.asarray(tr.div_rstb)
    trials = 0
    for k in range(k0 + 1, tr.n_cycles):
        if st[k - 1] == S_SEARCH and st[k] == S_SEARCH and rstb[k - 1] == 0 and rstb[k] == 1:
            trials += 1
        elif st[k - 1] == S_RUN and st[k] == S_SEARCH:
            trials += 1
    return {"wake_first_error_ps": float(tr.err_s[c["first"]]) * 1e12,
            "wake_lock_ns": float(lock_ns),
            "wake_freq_err_pct": float((p.t_out_s / t - 1.0) * 100),
            "wake_trials": trials,
            "wake_fallback": int(bool(int(run.status[-1]) & rm.STATUS_FALLBACK))}


def wake_targets(run: WakeRun) -> dict:
    """The wake's targets: wake_lock_ns within WAKE_LOCK_BASE_NS plus the claim windows,
    2 x LOCKCLAIM.W x T_ref at the run's LOCKCLAIM.W; |wake_freq_err_pct| within
    WAKE_FREQ_PCT; wake_trials and wake_fallback 0."""
    w = run.claim_w
    if isinstance(w, bool) or not isinstance(w, (int, np.integer)) or not 1 <= w <= 256:
        raise FigureError(f"LOCKCLAIM.W of the run is {w!r}, not 1..256 cycles")
    return {"wake_lock_ns": WAKE_LOCK_BASE_NS + 2 * w * run.trace.params.t_ref_s * 1e9,
            "wake_freq_err_pct": WAKE_FREQ_PCT, "wake_trials": 0, "wake_fallback": 0}


def wake_notes(run: WakeRun, figs: dict | None = None) -> list[str]:
    """Plain notes of a wake run: the run, the targets, and each figure against its target."""
    figs = wake_figures(run) if figs is None else figs
    tg = wake_targets(run)
    c = wake_cycles(run)
    t_ref_ns = run.trace.params.t_ref_s * 1e9
    met = {
        "wake_lock_ns": figs["wake_lock_ns"] <= tg["wake_lock_ns"],
        "wake_freq_err_pct": abs(figs["wake_freq_err_pct"]) <= tg["wake_freq_err_pct"],
        "wake_trials": figs["wake_trials"] == 0, "wake_fallback": figs["wake_fallback"] == 0}
    word = "met" if all(met.values()) else "missed: " + ", ".join(k for k, v in met.items()
                                                                  if not v)
    lock = (f"lock at +{c['lock'] - c['seen']}" if c["lock"] is not None else "no lock")
    return [
        f"wake run (model, the twin in the loop): preset start at band {run.band} word "
        f"{run.word:.3f}, GAIN KP {run.kp_reg} KI {run.ki_reg}, locked, CTRL.standby = 1 "
        f"written at cycle {run.standby_cycle}, 0 at {run.wake_cycle} "
        f"({run.wake_cycle - run.standby_cycle} cycles), {run.trace.n_cycles} cycles in all; "
        f"from the edge that sees standby = 0 (+0): ring restarted at +{c['start'] - c['seen']}, "
        f"RUN at +{c['run'] - c['seen']}, first decision with a feedback edge at "
        f"+{c['first'] - c['seen']}, {lock}",
        f"wake_lock_ns target: within {tg['wake_lock_ns']:.0f} ns ({WAKE_LOCK_BASE_NS:.0f} ns "
        f"plus the claim windows, 2 x LOCKCLAIM.W {run.claim_w} x T_ref {t_ref_ns:g} ns)",
        f"wake_freq_err_pct target: within {WAKE_FREQ_PCT:g} % (its magnitude)",
        "wake_trials target: 0 and wake_fallback target: 0 (the wake runs from the stored "
        "codes, no band search)",
        f"wake figures against their targets: {word}"]


def word_figures(sweep: JitterOverWords) -> dict:
    """The printed figures of jitter_over_words: jitter_rms_ps (the worst), the word it came
    at (jitter_rms_worst_word, fine units) and the best (jitter_rms_best_ps)."""
    return {"jitter_rms_ps": sweep.worst.total_ps, "jitter_rms_worst_word": sweep.worst.word,
            "jitter_rms_best_ps": sweep.best.total_ps}


def word_notes(sweep: JitterOverWords) -> list[str]:
    """One plain note a word: its figure, the run's mean word, the local slope against dt_fine
    and the linearised sum and bandwidth at it (or why there is none)."""
    out = []
    for e in sweep.estimates:
        p = e.linearised
        lin = (f"linearised {e.linear_ps:.3f} ps, bandwidth {e.bandwidth_mhz:.3f} MHz"
               if math.isfinite(e.linear_ps) else "no linearised part (the staircase falls)")
        out.append(f"jitter at band {e.band} word {e.word:.4f}: {e.total_ps:.4f} ps (mean word "
                   f"{e.mean_word:.4f}, K_t {e.k_t_s * 1e12:.4f} ps a unit, sigma_e "
                   f"{p.sigma_e_s * 1e12:.3f} ps; {lin})")
    return out


def word_lines(sweep: JitterOverWords) -> list[str]:
    """word_figures as NAME = value lines, then word_notes as notes."""
    return ([f"{k} = {v:.4g}" for k, v in word_figures(sweep).items()]
            + [f"note: {n}" for n in word_notes(sweep)])


def main(argv=None) -> int:
    """python3 -m model.figures PARAMS.json [...]: each file's figures as NAME = value lines
    (lock_us, bandwidth_mhz, jitter_rms_ps with jitter_rms_worst_word and jitter_rms_best_ps,
    the wake figures of wake_run with their notes; `failed` with a note when one cannot be
    made)."""
    import argparse
    import sys
    from .params import ParamError, load
    ap = argparse.ArgumentParser(description="the model's figures from block parameters")
    ap.add_argument("params", nargs="+", help="BlockParams JSON files")
    args = ap.parse_args(argv)
    status = 0
    for path in args.params:
        try:
            p = load(path)
        except ParamError as exc:
            print(f"note: {path}: {exc}")
            status = 1
            continue
        print(f"note: model, corner {p.corner}, parameters {path}")
        for name, fn in (("lock_us", lock_us), ("bandwidth_mhz", bandwidth_mhz),
                         ("jitter_rms_ps", jitter_over_words)):
            try:
                v = fn(p)
                if name == "jitter_rms_ps":
                    for line in word_lines(v):
                        print(line)
                    continue
                print(f"{name} = {v:.4g}" if math.isfinite(v) else f"{name} = failed")
                if not math.isfinite(v):
                    print(f"note: {name}: a start did not lock")
                    status = 1
            except (FigureError, ValueError, RuntimeError) as exc:
                print(f"{name} = failed")
                print(f"note: {name}: {exc}")
                status = 1
        try:
            run = wake_run(p)
            figs = wake_figures(run)
            for k, v in figs.items():
                print(f"{k} = {v:.4g}" if math.isfinite(v) else f"{k} = failed")
            for line in wake_notes(run, figs):
                print(f"note: {line}")
        except (FigureError, ValueError, RuntimeError) as exc:
            for k in WAKE_FIGURES:
                print(f"{k} = failed")
            print(f"note: wake figures: {exc}")
            status = 1
        sys.stdout.flush()
    return status


if __name__ == "__main__":
    raise SystemExit(main())
