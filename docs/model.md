# Asrota's phase-domain model

`model/` is a phase-domain model of Asrota's bang-bang loop in NumPy and SciPy.  It steps the
loop one reference cycle at a time around the logic's Python twin (`model/logic_twin.py`,
bit for bit the RTL), takes the DCO's period steps, the detector's offset and window and the
divider's delay from block benches on the transistors, and the DCO's phase noise from .noise
and the impulse sensitivity function.  Every figure it gives is the model's, never the
transistors'; its jitter is an estimate from simulated noise sources.

Documents cited: the dissertation *Clock Generator Circuits for Low-Power Heterogeneous
Multiprocessor Systems-on-Chip* (Höppner; Sections 4.1.2 to 4.1.5, Appendix A.1) and the
EECS251B lecture *Clocks* (Nikolić; slides on noise transfer and digital PLLs).

## Modules and their equations

| module | what | equations (source) |
|---|---|---|
| `params.py` | `BlockParams`, one corner's numbers; `from_dict`, `to_dict`, `save`, `load(path)` (JSON; a missing, unknown or garbled field fails) | |
| `dco.py` | `period_s(p, band, units, dsm=0)`, `frequency_hz`, `band_table(p)` (rows band, T(b,0), T(b,32)), `band_overlap(p)`, `lock_code(p)`, `anchored(p, band, units, period)` (t0 moved so that the code's period is the measured one), `at_lock_code(p)` (anchored at the lock code the block bench's parameters record; the DCO of every figure); the dithered staircase: `level_period_s(p, L)`, `fine_mean_s(p, w)`, `dither_step_s(p, w)`, `fine_slope_s(p, w)`, `at_word(p, band, w)` (t0 moved so that the mean period at word w of the band is T_ref/16) | T = t0 + Σ_k bit_k(band) dt_band[k] + units dt_fine + dsm dt_dsm: a period linear in the switched load (Section 3.1; Section 4.1.5.3, Eq. 4.12); with the logic's half-unit modulator level L loads T_fine(L) = (L >> 1) dt_fine + (L & 1) dt_dsm, and the mean at word w is (1 − f) T_fine(⌊2w⌋) + f T_fine(⌊2w⌋ + 1), f = 2w − ⌊2w⌋: local slope 2 dt_dsm for a word fraction in [0, 0.5), 2 (dt_fine − dt_dsm) in [0.5, 1) |
| `detector.py` | `decide(p, dt_s, rng, prev=None)`, `kbb_per_s(sigma)`, `input_sigma_s`, `QUANTISATION_VARIANCE` | up = [dt − offset + n > 0], dt = t_fb − t_ref, n ~ N(0, det_window) (Eq. 4.4); Kbb = sqrt(2/π)/σ, var(q) = 1 − 2/π (lecture, "Digital PLL Analysis"; Section 4.1.2) |
| `divider.py` | `is_rise`, `is_fall`, `first_edge_after_start_s` | fb rises at the 8th, 24th, ... DCO rising edge after the release, falls at the 16th, 32nd, ...; the parked ring's first rising edge comes T/2 after its start (Section 4.1.5.4; docs/div16.md) |
| `noise.py` | `dco_sx`, `l_from_sx`, `dbc`, `sigma_period_from_l`, `l_white_from_isf`, `flicker_corner_from_isf`, `white_sx`, `flicker_sequence`, `psd`, `integrate`, `log_grid` | S_x,dco = σ_T²/(2π² f² T0)(1 + fc/f), L = f0³ σ_T²/f² (1 + fc/f); L = Σ Γ_rms² S_i/(2 q_max² (2πf)²), fc = f_1/f (Γ_dc/Γ_rms)²; jitter² = ∫ S_x df (Appendix A.1, Eqs. A.3, A.4) |
| `linear.py` | `filter_c`, `dco_g`, `open_loop`, `jitter_transfer`, `bandwidth_hz`, `output_psds` (each with K_t = dt_fine unless given; `output_psds` also takes the dither's step, dt_dsm unless given) | C = Kp + Ki z⁻¹/(1 − z⁻¹) (Eqs. 4.4, 4.5); G = N K_t ((1 − a) z⁻¹ + a z⁻²)/(1 − z⁻¹), a = 1/2 + t_div/T_ref (`code_share`: the share of a feedback cycle, from the DCO edge that launched fb to the logic's falling edge, still at the previous code) (Eqs. 4.6, 4.7); L = Kbb C G; H = L/(1 + L), DCO 1/(1 + L) (Section 4.1.2, Fig. 4.4; lecture, "Phase Noise at the PLL Input", "VCO Phase Noise – Noise Transfer Function") |
| `loop.py` | `simulate(...)` → `Trace`; `Plant` (the analog side stepped by hand: `detect()` → up, `apply(outputs)`, `trace()`), for a logic that runs outside Python, e.g. the RTL under cocotb | the event model of Eqs. 4.3 to 4.7 with the logic's DSM (Eqs. 4.8 to 4.10), below |
| `figures.py` | `lock_us`, `bandwidth_mhz`, `jitter_rms_ps`, `settle_error_pct`, `step_trace` and the functions behind them (`jitter_over_words`, `lock_words`, `worst_over_words`, `jitter_breakdown(..., word=)`, `dsm_levels`); the wake from standby: `wake_run`, `wake_cycles`, `wake_figures`, `wake_targets`, `wake_notes` | definitions below; the settling time itself is `benches/asrota_bench/loop_measure.settle_ns` |
| `plots.py` | `python3 -m model.plots --noise-params P --lock-params P [--out docs/plots]` | |
| (command) | `python3 -m model.figures P.json ...` prints each file's lock_us, bandwidth_mhz, jitter_rms_ps (with jitter_rms_worst_word, jitter_rms_best_ps and a note a word) and the wake figures (with their notes) as `NAME = value` (or `failed` with a note) | |

### The loop, one reference cycle k (`loop.simulate`)

- Reference: t_r(k) = k T_ref + step(k) + a sin(2π f_m k T_ref) + j_ref(k), j_ref ~ N(0,
  ref_jitter); the logic's falling edge t_f(k) = t_r(k) + T_ref/2 (Eq. 4.3).
- DCO: rising edges t(m+1) = t(m) + T(code)(1 + y(k)) + w(m), T from `dco.period_s` at the codes
  in force, y the flicker frequency noise held over a reference cycle (one-sided
  S_y = 2 σ_T² f0 fc / f), w ~ N(0, σ_T) the white period jitter (Eq. 4.6).  A code change at
  t_f keeps the phase (the running period's rest is stretched by T_new/T_old).  en_dco low
  parks the ring; on en_dco rising its first edge comes at t_f + start delay + T/2, at the
  run's first start `ref_phase_s` later.
- Divider: counts DCO rising edges after div_rstb rose; t_fb = t_dco(8 + 16 j) + div_delay;
  div_rstb low holds fb low (Eq. 4.7).
- Detector: dt(k) = t_fb − t_r(k) for the feedback rising edge nearest t_r(k) within half a
  reference period (the rule of `benches/asrota_bench/loop_measure.detector_errors`, so model
  and transistor traces are read alike); up(k) = `detector.decide`.  With no such edge, up is
  fb's level (1 while low) and dt is NaN (Eq. 4.4).
- Feedback: fb(k), the feedback's rising edges in (t_f(k-1), t_f(k)] from the same edge times
  (1 a cycle while the phase holds, 0 or 2 in a cycle where the loop slips a period, 0 while
  the divider is held; a rise still in flight when div_rstb falls is dropped).
- Logic: at t_f(k) `logic.clock(up(k), fb(k))` gives band, fine (ones of the thermometer),
  dsm, en_dco, div_rstb, locked, lol, ovf, word, which act from t_f(k) (Eqs. 4.4, 4.5, 4.8 to
  4.10).

Noise sources `dco_white`, `dco_flicker`, `ref`, `det` (on with `noise=True`, off with
`False`, or a list); each draws from its own child generator of `rng`, so switching one off
leaves the others' draws unchanged.  The delta-sigma and bang-bang quantisation always act.

`simulate(p, logic, n_cycles, writes=(), rng=None, *, ref_phase_s=0, ref_step=None,
ref_pm=None, period_offset_s=0, noise=True, record_edges=False)`: `writes` are
(cycle, addr, data), one a cycle, presented for that cycle's falling edge; `ref_step` is
(cycle, step_s); `ref_pm` is (f_hz, amp_s); `period_offset_s` shifts every DCO period (a DCO
off its measured table).  The `Trace` holds per cycle t_ref_s, err_s, up, band, fine, dsm,
word_units, locked, lol, ovf, en_dco, div_rstb, fb, with enable_cycle and, when asked, every DCO
rising edge (the 4 GHz output) in edges_s.

## Parameters and where they come from

| field | meaning | from |
|---|---|---|
| corner | corner name | the bench's corner |
| t_ref_s, n_div | 4 ns, 16 | the frequency plan |
| t0_s | period at band 0, no unit loaded | DCO block runs (benches/model.py, benches/asrota_bench/blocks.py); the figures move it so that the model's period at the recorded lock code (source lock_code) is the verifying run's (`dco.at_lock_code`): the steps, measured a few bands from the lock band, put the sum 2 to 12 ps off there (docs/failures/model-lock-2x.md) |
| dt_band_s[k] | period step of band[k], k = 0..6 | DCO block runs, steps at every band line near the lock band |
| dt_fine_s, dt_dsm_s | period step of one fine unit, of the dsm unit | DCO block runs |
| dco_start_delay_s | from en_dco's edge to the ring's first transition | DCO block runs |
| div_delay_s | launching DCO edge to fb at the detector | DCO block runs (div16 on the bus) |
| det_offset_s, det_hyst_s | dt of half the decisions up; its change with the latch's last state | bbpd block runs (bisection after up = 0 and up = 1) |
| det_window_s | rms of the detector's equivalent input noise | bbpd block runs: the input chains' edge jitter from .noise and the probed metastable span, an estimate |
| dco_sigma_period_s, dco_flicker_corner_hz | white FM as rms period jitter at f0 (L = f0³ σ²/f²), 1/f³ corner | ISF (charge kicks) and .noise of a stage at the cycle's bias points, through `noise.l_white_from_isf` relations: an estimate |
| ref_jitter_s | rms reference edge jitter | refbuf's edge jitter from .noise, an estimate (the reference source itself taken as noiseless) |
| source | which runs made them | the bench |

The block bench's numbers are committed: the block tables tests/cases/blocks_<corner>.json
(`python3 benches/model.py --write-case`, from the model bench's schematic block runs of
2026-12-22 23:09 / 23:15 / 23:10 UTC at tt / ss / ff, from the tree of b84ff1c: every parameter
as in the tables of 09:43 / 09:50 / 09:55 UTC on 1588f5f / 1588f5f / 3cc598e, the digest of
benches/model.py new after the wake's printing), each
recording the digest of the circuits and bench scripts it came from (tests/test_block_tables.py
fails when they no longer match); `python3 -m model.figures`, the logic bench and the bring-up
code's tests run on them, while the model bench makes its own block runs at each corner.  The
model's own unit tests keep two typed-in cases, `tests/cases/model/params_tt.json` and
`params_ss.json`: t0, the band LSB (binary weights)
and the fine step from the DCO bench figures of docs/dco.md (band 0 frequency, lock band and
fine code, kfine), the detector's offset and hysteresis from docs/bbpd.md and the divider's
delay from docs/div16.md; the detector's noise, the reference jitter and the DCO noise in those
cases are placeholders, not measurements.

## The figures (`model/figures.py`)

- **lock_us**: lock time from enable, band search included, the worst over `lock_runs`'s 24
  distinct starts: 12 reference phases, 0 to 3.67 ns a twelfth of the period apart
  (`ref_phase_s`, the first start's phase error) × seeds 1 and 2, each 1000 reference cycles
  with every noise source on and CTRL.enable alone (the band search runs; it ignores the band
  preset, so one preset, 64, is run: before 2026-12-22 the starts were band presets 0, 64 and
  127 × phases 0, 1, 2, 3 ns × the two seeds, 24 runs of which 8 were distinct).  A run's lock time is from the
  falling edge that writes CTRL.enable to the first cycle from which, to the end, the lock
  flag stays high and the detector's error stays within ±20 ps (the lock rows' window); at
  least 32 such cycles at the end and ovf low, else inf.  The DCO is anchored at the lock code
  the parameters record (`dco.at_lock_code`), as in the locked runs below.
- **bandwidth_mhz**: the −3 dB frequency of |H(f)| = |L/(1 + L)| of the linearised loop,
  with Kbb = sqrt(2/π)/sqrt(σ_e² + det_window²), σ_e the rms of the simulated detector error
  of a locked run (started at `dco.lock_code` with CTRL.preset, every noise source on, cycles
  2000 to 6000, seed 1), and Kp, Ki read from that run's own fine word:
  word(k) − word(k−1) = Ki e(k−1) + Kp (e(k) − e(k−1)), e = −1 for up, +1 for down (least
  squares; it fails if the word does not follow that law).  `transfer_td` measures H(f) in
  the time-domain model by a sinusoidal reference modulation, a check of the linearised one.
  The bandwidth stays at the anchored lock word with K_t = dt_fine, the mean fine step; it is
  not taken over the lock words of jitter_rms_ps.  The jitter's runs print each word's
  linearised bandwidth at the local slope beside it (notes of the model bench), a check of
  how far the word moves it (below, Results).
- **jitter_rms_ps**: the 4 GHz output's rms jitter, 10 kHz to 125 MHz, the worst over eight
  lock words across one fine unit (`jitter_over_words`).  The logic's modulator dithers the
  word in half units (rtl/dsm.sv), so the mean period against the word is a staircase whose
  local slope is 2 dt_dsm over the lower half of each fine unit and 2 (dt_fine − dt_dsm)
  over the upper half (`dco.fine_slope_s`): the two are equal only when the dsm unit is
  half a fine unit, and a loop that locks at one word sees a DCO gain and a dither step that
  another word does not.  A loop locks at whatever word its corner and temperature need, so
  the figure is the worst over the word.  Words: the anchored lock code's band and fine word
  u (`dco.at_lock_code`, `dco.lock_code`), w0 = ⌊u⌋, and w0 + j/8 for j = 0..7
  (`lock_words`); at each, t0 is moved so that the mean period at that word of the same band
  is T_ref/16 (`dco.at_word`, every step kept), and the locked run starts there.  Each run:
  the time-interval error of every DCO rising edge of a locked run of 2^17 reference cycles
  (524 µs) with every noise source on, after 2000 cycles, its one-sided spectrum (Welch,
  Hann, segments of 2^20 edges, half overlap, linear detrend, sampled at 4 GHz), integrated
  over the band; every run has the same seed, and a word whose run fails fails the figure.
  The model bench prints the worst as jitter_rms_ps, beside it jitter_rms_worst_word (fine
  units) and jitter_rms_best_ps, and a note a word (its figure, the run's mean word, the local
  slope, σ_e, the linearised sum and bandwidth).  An estimate from simulated noise.
  `jitter_breakdown` also gives each source's share through the linearised loop (DCO white
  and flicker, reference, detector, delta-sigma and bang-bang quantisation) and their sum,
  which holds no limit cycle, with the DCO gain K_t the staircase's local slope at the word
  and the dither's step there (`dco.dither_step_s`: dt_dsm or dt_fine − dt_dsm), not the
  mean step.  Where the staircase falls or stays flat at the word (a dsm unit of more than
  half a fine unit makes the upper half fall), the loop cannot hold that word: the word then
  stands for a locked period that the loop holds on a rising part nearby or by hopping between
  two of them, the run's own figure stands, and no linearised part is made there (NaN, with a
  note).  The logic's levels a fine unit come from its class (`DSM_LEVELS`: 2 for the twin;
  the tests' stand-in, which dithers whole units onto the dsm unit, 1); a logic that does not
  say fails the figure.
- **settling** (`benches/asrota_bench/loop_measure.settle_ns(errors, step_index, step_s,
  t_ref, pre=8, fraction=0.9)`, the one function that benches/loop.py applies to the
  transistor loop's trace, from `detector_errors`, and to the model's run of the same start
  and step): m, the mean error over the 8 cycles before the step; the level m − 0.1 step_s;
  the settling time is from the step's cycle to the first time at which the error,
  interpolated linearly between cycles, has come back across that level (90 % of the step
  taken up), times T_ref, not quantised to whole cycles.  It fails on a missing value before
  the crossing or in the pre-step window, a step too near either end of the trace, a zero
  step, or an error that never comes back.  `figures.step_trace` runs the model's step,
  noiseless like the transistor run.  **settle_error_pct** = |model − transistors| /
  transistors × 100 (`figures.settle_error_pct`).  (An earlier `figures.settle_ns`, a band
  of the pre-step peak plus 1 ps over 32 cycles, was used by no bench and is gone.)

## Standby and wake

The register map's standby (CTRL.standby; rtl/sequencer.sv's header): written 1 in RUN, the
loop goes to HOLD (divider held, ring running, 2 edges) and STANDBY (ring parked, codes,
integrator and gear kept); written 0, it wakes by the preset start's path without LOAD or
band search (RELEASE, START, ALIGN, RUN at +4 from the edge that sees standby = 0) and runs
from the stored codes, the gear back at its first stage from the wake's edge for the
proportional gain alone (KP = max(GAIN.KP, GAINACQ.KP >> g), halving at every second change
of the detector's decision to GAIN.KP, KI at GAIN.KI throughout, until the next new start;
SCHED.wake_trk keeps the stored gear instead); a wake that has not claimed lock within
WAKE_CLAIMS (4) claim windows of RUN, or meets lol, ovf or the integrator's pin first, falls
back to a band search (STATUS.fallback).  The watch ends at the claim; the lock flag, the claim
with the gear at its end, follows at the gear's end (the register map, "Lock detection").

`figures.wake_run(p)`: the twin in the loop, at the corner's block parameters, the DCO
anchored at the recorded lock code; a preset start at the lock code with GAIN at the
tracking gains (KP 3, KI 4, as the locked runs of bandwidth_mhz and jitter_rms_ps), every
noise source on, seed 1; 1000 cycles (locked, and the gear at the tracking gains when the
standby is written, else the run fails), CTRL.standby = 1, 64 cycles later 0, then 1000
cycles: 2068 reference cycles in all, about 0.2 CPU s.  `drift_s` adds a period move from
the edge that parks the ring (the DCO's table moved in standby; the tests only).
`figures.wake_figures`:
- **wake_first_error_ps**: t_fb − t_ref at the first decision after the wake's RUN with a
  feedback edge (+5 from the edge that sees standby = 0 in every run here);
- **wake_lock_ns**: from the edge that sees standby = 0 to the lock flag (from which it stays
  high to the run's end, at least 32 cycles; else inf, printed as failed); target within
  50 ns plus the claim windows, 2 × LOCKCLAIM.W × T_ref (178 ns at the reset LOCKCLAIM.W
  of 16, which the model bench keeps);
- **wake_freq_err_pct**: (T_ref/16)/T − 1 in per cent, T the DCO period in force at the
  first reference edge after the ring restarts (+1): the held codes' period, with the
  plant's flicker and any drift; target within ±0.1 %;
- **wake_trials**: band-search trials after the wake (each comparison of a search, 8 for a
  whole search, and each band correction); 0 expected;
- **wake_fallback**: STATUS.fallback at the run's end; 0 expected.
The model bench prints the five after jitter_rms_ps, and the run, the targets and the
figures against them in `note:` lines (`benches/model.py`, `wake_figures`).

Results (model; block parameters from the committed tables, tests/cases/blocks_<corner>.json,
schematic, tt of 2026-12-23 16:15 UTC; `python3 -c` on figures.wake_run and wake_figures, seed
1, 2026-12-24 09:39 UTC, on 74bf4fa, each corner's table):

| corner | first error ps | lock ns | freq err % | trials | fallback |
|---|---|---|---|---|---|
| tt_0p70_25c | +20.84 | 144 | −0.0149 | 0 | 0 |
| ss_0p665_100c | +61.64 | 148 | +0.0236 | 0 | 0 |
| ff_0p735_0c | −5.54 | 144 | −0.0102 | 0 | 0 |

At 144 ns the claim comes at +36 from the edge that sees standby = 0 (the earliest the claim
windows allow: +4 and two claim windows of 16) and finds the wake's gear at its end, so the
flag rises with it; at ss the flag came one edge after the gear's last step, at +37.  Over
seeds 1 to 40 (figures.wake_run on the same tables, the twin of 74bf4fa, 2026-12-24 09:45 UTC)
wake_lock_ns spans 144 to 148 ns at tt, 144 at ff and 144 to 244 at ss, where 5 of the 40
exceed model_wake_lock's 178 ns; the model bench's run, and so the row, takes seed 1.  The rows model_wake_lock (at most 178 ns),
model_wake_freq (within 0.1 %), model_wake_trials and model_wake_fallback (at most 0) judge the
figures at every corner in the sign-off.  The model bench was not run on this logic; on the
logic before it (37cab45, the wake staging both gains and the flag at the claim; `signoff sim
signoff/asrota.toml model --corner tt_0p70_25c`, 2026-12-22 22:27 to 23:12 UTC, on the tables
of then) it gave wake_lock_ns = 144 at tt with every figure against its target met.

The first design missed (the runs of 2026-12-22 about 22:00 UTC on cf33e50, the wake at the
stored gear's tracking gains): the wake fell back at every corner (lock 896 / 872 / 920 ns at
tt / ss / ff, a band search's, 8 trials), because the aligned restart (ALIGN) puts the first
feedback edge 23 to 99 ps late (the ring's phase at the release, set by its start delay and
period, plus the divider's delay: the same as a preset start's first errors, 51.6, 98.5 and
21.9 ps), which the tracking gains slewed at about 1 ps a cycle and overshot, and at those
gains the decisions came in runs of 8 to 16 cycles, so two good claim windows in a row did
not come within the watch's 64 edges.  Model experiments then (a patched twin, not kept): a
watch of 200 claim windows locked in 784 / 1872 / 400 ns; the gear restarted at its first
stage at the wake in 144 ns at every corner and seeds 1 to 3
(docs/failures/wake-at-tracking-gains.md).  The wake restarts the gear's stages, for the
proportional gain alone (above).

The transistors against the model at the wake: the transistor wake run at tt
(docs/loop.md, "Standby and wake on transistors") has its own start (the loop bench's deck and
reference shift), so its first error is not this table's; the logic twin on the model with
that run's shift and writes predicted +52.1 ps where the transistors gave -58.3 ps (run on
d729d16), while at the run's first start the two were 21.5 ps apart: the model's restart of a
ring parked after running (model.loop: the first edge at the falling edge plus the start
delay plus half a period) is not the transistors' there.  Not repaired here; the wake's lock
does not hang on it (the gear's first stage pulls either sign in).

Tests (tests/test_model_wake.py): the figures at known cycles of a hand-made record (an error
before RUN not taken, the lock flag's last rise, the frequency error of a slow and of a fast
ring, trials of a fallback's search and of a correction, no lock at the end), garbled records
and arguments failing; the twin's wake on a stand-in set (the tt table with the ring's start
delay 233.00 ps longer, so that the first feedback edge lands about 2 ps from the reference
edge; noise off; a point of a scan with the logic whose flag waits for the gear's end, since
the first error scatters about 3 ps about its trend with the start delay; the test module's
docstring): no trial, no fallback, the first error +2.23 ps, lock in 144 ns (within 178; the
twin of 74bf4fa, 2026-12-24), the frequency error that of the held codes' period exactly, the
sequencer's counts (+1, +4, +5); its first error moving
by ±10 ps with the start delay; the DCO's table moved 8 ps either way in standby (more than
three bands): fallback 1, 8 trials, the frequency error −3.1 / +3.3 % (the moved period's,
its sign with the move's), a lock after the search; the tt table's own run meeting its
targets; the bench's printing.

## Tests

`tests/test_model_blocks.py`, `test_model_noise.py`, `test_model_loop.py`,
`test_model_figures.py`, `test_model_words.py`, `test_model_wake.py`; `tests/test_model_standin.py` holds a minimal stand-in of the logic
for these tests only (never imported by the package), so that the model's tests do not move
with the twin.  Known answers: period sums per bit; the decision's sign at ±1 fs of the offset
and its noise at one rms (P = 0.841); Kbb against a regression of sign(e) on a Gaussian e;
the one-sided PSD of white noise integrating to σ²; a 1/f sequence's band integral s1 ln 100;
the open loop's first error 7.5 T + div_delay + phase − T_ref/2 and drift 16 T − T_ref; a
20 ps reference step moving the error by −20 ps; the divider's restart counting from the
release; white period jitter and flicker noise injected with their spectra; a first-order
loop's bandwidth K f_ref/(2π); gains read back from a run; a model step run settling (the
bench's settle_ns); the worst lock time in both orders; the code share a = 1/2 + t_div/T_ref
in G(z) (0.55 at t_div = 0.2 ns, 0.6 at twice that, the new code's share first); the
staircase's local slope (a dsm unit of half a fine unit: dt_fine on both halves; of a whole
fine unit: 2 dt_fine and 0 alternately; of 0.3: 0.6 and 1.4 dt_fine, not swapped), the twin's
and the stand-in's own dither averaging to the staircase's mean at 13.25 and 13.75 units, the
lock placed at a word, the worst over the words in both orders, a run placed on a falling half
(the dither doubled) with no linear part and several times the jitter of the rising half; the
wake figures at known cycles of a hand-made record and the twin's wake on a stand-in set
(above, Standby and wake); and failing input throughout.

## Cost of the block runs

Runs of 2026-12-20 on this branch: `signoff sim signoff/asrota.toml model --corner C`, one
corner at a time on a machine shared with other work (schematic; every figure of the model
bench the model's, with block parameters from the schematic at the same corner).  CPU
minutes are the ngspice children's own (rusage, each run's `<deck>.cpu.json`); the tables by
run and corner were in docs/ci_cost.md then (made by benches/ci_cost.py from those run
folders), which holds the CI run on 01bb967's since (the model bench 23 / 27 / 23 ngspice runs
and 9.3 / 11.2 / 9.9 CPU minutes at tt / ss / ff).
The same DCO runs took 5.63 and 4.16 CPU minutes at tt in two runs of the same deck: on this
machine a run's CPU time moves by a third with the load beside it, its time points and
iterations do not.

| corner | runs of | before: runs, time points, iterations, CPU min | after |
|---|---|---|---|
| tt_0p70_25c | detector | 13, 113360, 331047, 6.19 | 9, 79993, 233648, 3.43 |
| ss_0p665_100c | detector | 13, 113888, 330600, 6.20 | 11, 85065, 246951, 3.57 |
| ff_0p735_0c | detector | 13, 112986, 334789, 6.70 | 9, 79739, 236279, 4.48 |
| tt_0p70_25c | DCO (find_codes, unchanged) | 12, 17979, 75758, 5.63 | the same runs, 4.16 |
| tt_0p70_25c | noise (unchanged) | 3, 5791, 24241, 1.80 | the same runs, 1.65 |
| tt_0p70_25c | bench model, all | 28, 137130, 431046, 13.6 (13.9 with Python) | 24, 103763, 333647, 9.2 (9.5) |
| tt_0p70_25c | bench loop's block runs (no noise runs; after: no probes) | 25, 131339, 406805, 11.8 | 20, 71541, 232052, 6.3 (7.5 run alone in the loop bench's mode) |

The detector rows before at ss and ff are the search as it stood at 7aa5a2c, run alone on the
after runs' header and netlist (design runs, not signed off); at tt the bench's own run.  Bench loop's block runs are those of bench model without its noise
runs (and, after, without the metastable probes), the same decks, so its rows are read from
the model bench's runs; the loop bench's block runs made alone at tt (benches/model.py's
`measure(noise=False)`, 2026-12-20, not the whole bench) gave the same runs, time points and
iterations, the same detector offset and hysteresis (−0.6508, 0.3104 ps) and a window of 0.

What changed:
- The detector's flips are found by a bracketing search (blocks.next_flip_test): after the
  first run (now two tests: after down at the first bracket's low end, after up at its high
  end; the first test, and so the edge-path slews and the edge-noise estimate, as before), the
  guess dt = 0 on the measured edges, steps of 1 ps away from it doubling until one crosses,
  then midpoints down to 40 fs: 7 runs at tt and ff and 9 at ss where the bisection took 11
  runs after a first run of four tests.
- Bench loop makes no metastable probes (its model runs are noiseless; the window is read
  only by the noise source `det`).
- Tried and not taken: the detector deck at a 5 ps step instead of 2 ps (half the points):
  at tt the flips moved to −0.283 / −0.669 ps after down / up against −0.496 / −0.806 ps,
  the offset by +0.17 ps and the hysteresis by +0.08 ps, and the edge-path slews by 15 to
  25 %, beyond the search's resolution.

Block parameters, before and after (ps; the DCO's steps and the divider's delay come from
the same, unchanged runs: equal to every printed digit at tt, and at ss and ff given once,
from the after runs, as no bench run before was made there; the edge-path slews of
the first detector run are equal to every digit at ss and ff, so the detector window, whose
probed metastable part is 0 before and after at every corner, is too):

| corner | det_offset before, after | det_hyst before, after | det_window | dt_fine, dt_dsm | div_delay |
|---|---|---|---|---|---|
| tt_0p70_25c | −0.6459, −0.6508 | 0.3203, 0.3104 | 0.1861 | 0.1701, 0.1729 | 166.52 |
| ss_0p665_100c | −0.8711, −0.8717 | 0.5338, 0.5051 | 0.3128 | 0.2722, 0.2693 | 247.29 |
| ff_0p735_0c | −0.4007, −0.4033 | 0.1669, 0.1617 | 0.1216 | 0.1038, 0.1102 | 119.79 |

Each flip moved by less than the resolution of the two searches (37 fs before, 31 to 40 fs
after); the offset by at most 5 fs, the hysteresis by at most 29 fs.

The model's figures, their measurement noise, and the code share: the bang-bang loop's
figures move chaotically with its parameters.  With each corner's after parameters and the
detector offset moved by −10, −5, +5 and +10 fs (far below its resolution), lock_us stays at
0.988 / 1.096 / 0.824 us at tt / ss / ff, bandwidth_mhz spans 15.82 to 16.55, 8.88 to 9.13
and 18.41 to 19.13, jitter_rms_ps 1.752 to 1.761, 2.784 to 2.822 and 1.435 to 1.451.  The
code share a = 1/2 + t_div/T_ref (0.542 / 0.562 / 0.530) raises the bandwidth by about 1 %
over a = 1/2 (ss, nine offsets from −12 to +12 fs: 8.77 to 9.01 MHz at a = 1/2, 8.88 to 9.13
at the code share); it leaves lock_us and jitter_rms_ps, which come from the time-domain
model, as they are.  Against the sign-off run of 0168605 (the README of that day): lock_us
0.988 / 1.096 / 0.824 before and after; bandwidth_mhz 16.08 / 8.80 / 18.62 before, 16.09 / 9.12 / 19.05 after
(with the code share); jitter_rms_ps 1.75 / 2.79 / 1.45 before, 1.760 / 2.822 / 1.441 after:
every change within the spread above.

## Results so far (model)

On this logic (the twin of 74bf4fa: the lock flag at the gear's end, the gear stepped at every
second change of the decision, a wake staging the proportional gain alone), the block tables of
tests/cases (schematic; tt of 2026-12-23 16:15 UTC), `python3 -c` on model.figures, 2026-12-24
09:39 to 09:43 UTC (every figure the model's; the jitter an estimate from simulated noise):
lock_us 0.816 / 0.772 / 0.908 us at tt / ss / ff (the logic before this one, the flag at the
claim: 0.684 / 0.608 / 0.804 on the same tables), bandwidth_mhz 12.80 / 7.98 / 14.61 MHz,
jitter_rms_ps 1.486 / 2.535 / 1.266 ps (the worst over the eight lock words), wake_lock_ns
144 / 148 / 144 ns at seed 1 (Standby and wake, above).  The model bench itself (block runs of
its own) was not run on this logic.  The paragraphs below are earlier runs, on the logic and
the tables of their dates.

jitter_rms_ps as the worst over the lock word (2026-12-22, commit 0c5da5e; model, with block
parameters from the schematic; every jitter figure an estimate from simulated noise):
- ss, the model bench (`signoff sim signoff/asrota.toml model --corner ss_0p665_100c --out
  build/signoff/fault-ss`, 09:20 to 09:29 UTC; its block parameters equal to the committed
  table's, tests/cases/blocks_ss_0p665_100c.json): jitter_rms_ps **2.261** at word 13.875 of
  band 18, best 2.116 at 13.25; at 13.000, 13.125, ... 13.875: 2.200, 2.165, 2.116, 2.193,
  2.207, 2.231, 2.229, 2.261 ps.  With the one anchored word (13.61) the same table gave 2.268
  in the CI run on ba8b560.  The dsm unit is 0.517 of a fine unit, so the local slope is
  0.3128 ps a unit (1.035 dt_fine) on the lower halves and 0.2918 (0.965 dt_fine) on the
  upper; the linearised bandwidth at the local slope spans 8.06 to 9.16 MHz over the words,
  against bandwidth_mhz 8.295 at the anchored word with the mean step.
- tt and ff, the committed block tables (`figures.jitter_over_words` with the loop's tracking
  gains, 2026-12-22 09:29 to 09:31 UTC, two runs side by side): 1.384 ps at word 10.625 (best
  1.344) and 1.018 ps at 19.25 (best 0.976).  The linearised bandwidth at the local slope:
  14.06 to 15.61 MHz at tt, 20.00 to 24.17 MHz at ff (the upper halves, K_t 0.1285 ps a unit,
  1.057 dt_fine: the dsm unit is 0.472 of a fine unit there), against bandwidth_mhz 14.89 /
  22.22 MHz at the anchored word in the CI run on ba8b560.  Read over the words at the local
  slope, ff's bandwidth would stand 0.83 MHz under the specification's 25 MHz; the row keeps
  the anchored word and the mean step.
- With the planted fault ring_dsm_on_two_stages (the same bench at ss on a copy of 0c5da5e
  with tests/faults/ring_dsm_on_two_stages.patch applied, 09:10 to 09:18 UTC; dt_dsm 0.3130 ps
  against dt_fine 0.3023, kdsm −5.002 MHz): jitter_rms_ps **9.609** at word 13.0 (the run's
  mean word 12.685), best 1.985 at 13.125; at 13.000 ... 13.875: 9.609, 1.985, 2.038, 2.033,
  8.705, 8.893, 9.244, 9.512 ps.  The lower halves rise at 0.626 ps a unit (2.07 dt_fine),
  the upper halves fall (−0.0214 ps a unit): a loop placed there holds its period only by
  hopping between the rising halves (σ_e 8.7 to 9.0 ps against 1.96 on them).  lock_us 1.0,
  bandwidth_mhz 9.57 MHz.  Against the row's 5 ps, the patched figure misses and the
  unpatched one is met, so the faults check, which reruns this bench at ss on a patched copy,
  would catch the fault; the faults check itself was not run here.
- Cost: the eight words took 82.0 CPU s of the model at ss (76.0 with the patch), where one
  word took 11.0 s (the same table, 2026-12-22, before the change): about 71 CPU s more a model
  bench run, at each of its three corners and once more in the faults check.  At tt and ff
  the eight took 99 and 103 CPU s (side by side, beside the ss bench).  The bench's whole run
  at ss took 88.8 CPU s of Python and 875 of ngspice (bench.cpu.json), 8.2 min wall.

Since the DCO is anchored at the recorded lock code in the figures (model runs of 2026-12-21 on
the block tables of tests/cases and on the bench's parameters of the 2x sign-off run on
d01d7a1; docs/failures/model-lock-2x.md): lock_us 1.008 / 0.984 / 1.256 us at 1x and 1.444 /
2.020 / 1.272 us at 2x (tt / ss / ff), bandwidth_mhz 14.89 / 8.26 / 22.20 and 8.34 / 4.82 /
11.50 MHz, jitter_rms_ps 1.34 / 2.25 / 1.01 and 1.71 / 2.86 / 1.25 ps (an estimate from
simulated noise).  The sign-off runs' figures below were made before it.

The model bench in the sign-off run of .ci/run on a clean clone of 01bb967 (2026-12-21 08:22
to 09:50 UTC: the band-cell DCO, the sized div16, the logic's reset registers GAIN KP 3 / KI 4, GAINACQ KP 96 / KI 128; each corner's own block runs; every
figure the model's, with block parameters from the schematic): lock_us 1.008 / 0.964 /
1.152 us (worst of 24 starts with band search, 8 of them distinct: the search ignored the
band preset, so 4 phases x 2 seeds), bandwidth_mhz 14.61 / 7.82 / 20.78 MHz,
jitter_rms_ps 1.39 / 2.27 / 1.00 ps at tt / ss / ff (an estimate from simulated noise).  The
bandwidth at ff was 4.2 MHz inside the specification's 25 MHz.  In the CI run on 2535326
(2026-12-20, from 23:52 UTC, the same DCO and gains): 1.008 / 0.960 / 1.268 us, 14.73 / 7.82
/ 21.10 MHz, 1.37 / 2.31 / 0.99 ps.  The model of the loop bench's start and step settles
within 20 % of the transistors at ff only in the run on 01bb967 (56.3 / 253.1 / 18.0 %,
docs/loop.md).

Before the band-cell DCO (the model bench in the sign-off run of .ci/run on a clean clone
of b3e6d39, 2026-12-20 12:23 to 13:26: the DCO with the half-unit dithered unit and the band nodes'
dividers, the logic's reset registers GAIN KP 5 / KI 4, GAINACQ KP 96 / KI 128, LOCKWIN W 64 /
M 4, the detector found by the bracketing search with the logic's fb pin on div16's fb; each
corner's own block runs; every figure the model's, with block parameters from the schematic):
lock_us 1.444 / 0.964 / 1.272 us, bandwidth_mhz 16.37 / 8.57 / 22.70 MHz, jitter_rms_ps 1.74 /
2.91 / 1.32 ps at tt / ss / ff (an estimate from simulated noise).  The block parameters of
the loop bench in that run: fine step 0.169 / 0.269 / 0.107 ps of period and the dithered half
unit 0.086 / 0.137 / 0.053 ps (kfine -2.71 / -4.30 / -1.71 MHz), detector offset +0.58 / +1.24 /
+0.32 ps (fb loaded by the logic's pin, fbb not), divider delay 168.2 / 249.9 / 120.7 ps.  The
bandwidth at ff was 2.3 MHz inside the specification's 25 MHz: the fine gain at ff was 40 %
above the earlier DCO's.  The model of the loop bench's start and step settled within 20 % of
the transistors at ss only (the loop bench runs on f1518e5, docs/loop.md).

Before this stage (the sign-off run on 0168605):
(the model bench in the sign-off run of .ci/run on a clean clone of 0168605,
2026-12-20 03:26 to 04:46; each corner's own block runs, the lock code read on the settled
ring, docs/failures/model-lock-word-offset.md; every figure the model's, with block
parameters from the schematic): lock_us 0.988 / 1.096 / 0.824 us, bandwidth_mhz 16.08 / 8.80 /
18.62 MHz, jitter_rms_ps 1.75 / 2.79 / 1.45 ps at tt / ss / ff (an estimate from simulated
noise).  The model in the loop bench now starts from the transistors' measured start
(benches/loop.py start_phase_for); its settling still disagrees (docs/loop.md).

Before (model bench, `signoff sim signoff/asrota.toml model --corner C` at the three corners,
2026-12-19 20:31 to 20:44 on commit 6d4b906: the gear's stages, tracking gains KP 5 / KI 4, the
detector measured in the loop's own drive, each corner's own block runs; every figure the
model's, with block parameters from the schematic): lock_us 0.988 / 1.096 / 0.824 us,
bandwidth_mhz 15.55 / 9.37 / 19.31 MHz, jitter_rms_ps 1.76 / 2.70 / 1.45 ps at tt / ss / ff (an
estimate from simulated noise).  The comparison with the transistor loop: docs/loop.md.
The paragraphs below are the earlier runs, kept with their dates.

Runs of 2026-12-19 13:54 UTC: `python3 -m model.figures FILE ...` and `python3 -m model.plots
--noise-params tests/cases/blocks_ss_0p665_100c.json --lock-params
tests/cases/blocks_tt_0p70_25c.json`, with the logic's twin as it stood then.  Every figure is
the model's; none is from transistors.  `params.load` reads a block bench's case file (the
parameters under "params", its run beside them) as well as a plain parameter file.

From the block bench's cases (tests/cases/blocks_*.json, written by `benches/model.py
--write-case` from schematic block runs of 2026-12-19 13:45 (tt) and 13:49 (ss); the file
records that the circuits had changed since the commit it names; the DCO's noise is an
estimate from the ISF and .noise, the reference jitter that file's own figure):

| figure | tt_0p70_25c | ss_0p665_100c | limit (the specification's) |
|---|---|---|---|
| lock_us (worst of 24 starts, 8 of them distinct) | 1.004 | 1.164 | at most 2 |
| bandwidth_mhz | 62.7 | 55.6 | at most 25 |
| jitter_rms_ps, 10 kHz to 125 MHz (estimate) | 2.63 | 3.12 | at most 5 at ss (stretch 3.5) |
| jitter, linearised sum of the sources (ps) | 2.19 | 2.60 | |
| sigma_e, Kp, Ki of the locked run | 2.54 ps, 0.996, 0.082 units | 3.00 ps, 0.633, 0.051 units | |

At ss the largest shares of the jitter are the bang-bang quantisation (1.84 ps), the DCO's
white noise (1.39 ps) and the delta-sigma quantisation (1.15 ps); the detector's noise, the
DCO's flicker noise and the reference give 0.25, 0.18 and 0.11 ps.

From the typed-in cases of the tests (tests/cases/model/params_*.json: DCO steps, detector
offset and divider delay from the docs' transistor figures; detector noise, reference jitter
and DCO noise placeholders):

| figure | tt_0p70_25c | ss_0p665_100c |
|---|---|---|
| lock_us | 1.02 | 1.064 |
| bandwidth_mhz | 61.5 | 48.9 |
| jitter_rms_ps (estimate) | 1.84 | 2.28 |

The bandwidth is that of a bang-bang loop whose error is mostly its own limit cycle: the
loop gain per cycle Kbb Kp N dt_fine is 0.85 (typed-in tt case, Kp = 1.008 units, sigma_e
1.77 ps) and 0.63 (typed-in ss case), and |H| peaks at 1.2 to 1.5 between 10 and 30 MHz; in
those cases the time-domain modulation (`transfer_td`, 2 ps at 1, 10 and 30 MHz) gives |H|
within 5 % of the linearised one at 1 and 10 MHz and within 11 % at 30 MHz.  A smaller
proportional gain shrinks the limit cycle and sigma_e with it, so the bandwidth falls more
slowly than Kp: with the stand-in logic of the tests at the typed-in tt case, KP = 8 (half a
unit) gave 43.7 MHz against 62.1 MHz at KP = 16.

The two plots below were made by `make model-plots` on 2026-12-20 23:52 UTC from
tests/cases/blocks_*.json (the model bench's block runs of 2026-12-20 22:29, 22:58 and 22:35
UTC at tt, ss and ff on the band-cell DCO, written by its --write-case) with the logic's twin
at its reset registers (KP 3 / KI 4).  In the plots made before them (2026-12-20 13:28, block
runs of 10:47 to 10:52 on the previous DCO cell with its half unit) the delta-sigma
quantisation's share at ss was 0.48 ps against 1.15 ps with the whole dithered unit (model,
an estimate from simulated noise); that share was not read from the present plots.

![phase noise](plots/phase_noise.png)

![model lock](plots/model_lock.png)
