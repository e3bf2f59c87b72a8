"""Plots of Asrota's model: docs/plots/phase_noise.png and docs/plots/model_lock.png.

  python3 -m model.plots --noise-params PARAMS.json --lock-params PARAMS.json [--out docs/plots]
                         [--run "THE RUN THE PARAMETERS CAME FROM"]

phase_noise.png  the 4 GHz output's phase noise L(f) = (2 pi f0)^2 S_x / 2 in dBc/Hz from
                 10 kHz to 125 MHz: the model run's own spectrum (figures.jitter_breakdown),
                 each linearised source, their sum, and the free-running DCO; an estimate from
                 simulated noise (model); and, as a separate curve outside the sum, the supply
                 source (figures.supply_curve: the stated white supply noise through the DCO's
                 pushing and the loop), or a line in the title saying that the parameters hold
                 no pushing (block tables written before it was measured)
model_lock.png   a lock transient with band search from enable (figures.start_writes, band
                 preset 64, noise on, seed 1): band, fine word, detector input time error and
                 the lock and overflow flags against time (model)
Each plot's title names the corner and the parameter file's source.
"""
from __future__ import annotations

import argparse
import datetime as dt
import sys
from pathlib import Path

import numpy as np

from . import dco, figures, loop, noise, params


RUN = None      # the run the parameters came from, as main's --run names it (titles)


def _source(p) -> str:
    note = RUN or p.source.get("run") or p.source.get("note") or "source not stated"
    return note if len(note) < 90 else note[:87] + "..."


def phase_noise_png(p, path, logic_factory=None, **kw):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    j = figures.jitter_breakdown(p, logic_factory, **kw)
    k = (2 * np.pi * p.f0_hz) ** 2 / 2
    fig, ax = plt.subplots(figsize=(8, 5.4))
    sel = (j.f_run_hz >= j.f_lo_hz) & (j.f_run_hz <= j.f_hi_hz)
    ax.semilogx(j.f_run_hz[sel], noise.dbc(k * j.s_run[sel]), color="0.6", lw=0.6,
                label=f"model run, all sources ({j.total_ps:.2f} ps rms)")
    names = {"dco_white": "DCO white", "dco_flicker": "DCO flicker", "ref": "reference",
             "det": "detector noise", "dsm": "delta-sigma quantisation",
             "bb": "bang-bang quantisation"}
    total = np.zeros_like(j.f_lin_hz)
    for key, s in j.s_lin.items():
        total += s
        ax.semilogx(j.f_lin_hz, noise.dbc(k * np.maximum(s, 1e-300)), lw=1.2,
                    label=f"{names[key]} ({j.by_source_ps[key]:.2f} ps)")
    ax.semilogx(j.f_lin_hz, noise.dbc(k * total), color="k", lw=1.6,
                label=f"linearised sum ({j.linear_ps:.2f} ps)")
    if p.dco_pushing_per_v is None:
        supply = "supply source: not shown, these parameters hold no supply pushing"
    elif not j.s_lin:
        supply = "supply source: not shown, no linearised loop at this word"
    else:
        f_s, s_s, ps_s = figures.supply_curve(p, j)
        ax.semilogx(f_s, noise.dbc(k * np.maximum(s_s, 1e-300)), color="m", ls="-.", lw=1.2,
                    label=f"supply, {noise.SUPPLY_DENSITY_V_RTHZ * 1e9:.1f} nV/rtHz white "
                          f"({ps_s:.2f} ps; not in the sum)")
        supply = (f"supply source: pushing {p.dco_pushing_per_v:.3g} /V, 1 mV rms white over "
                  f"10 kHz to 125 MHz (a stated budget), outside the sum")
    ax.semilogx(j.f_lin_hz, noise.dbc(k * noise.dco_sx(p, j.f_lin_hz)), "k--", lw=0.8,
                label="free-running DCO")
    ax.set_xlim(j.f_lo_hz, j.f_hi_hz)
    ax.set_ylim(-180, -60)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) of the 4 GHz output (dBc/Hz)")
    lin = j.linearised
    ax.set_title(f"Phase noise by source, {p.corner} (model, estimate from simulated noise)\n"
                 f"Kbb at sigma_e {lin.sigma_e_s * 1e12:.2f} ps, Kp {lin.kp_units:.3g}, "
                 f"Ki {lin.ki_units:.3g} units\n{supply}\nparameters: {_source(p)}", fontsize=8)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return j


def model_lock_png(p, path, logic_factory=None, band=64, n_cycles=400, seed=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    factory = logic_factory or figures._twin()
    p = dco.at_lock_code(p)            # the DCO of figures.lock_runs
    tr = loop.simulate(p, factory(), n_cycles, figures.start_writes(band),
                       np.random.default_rng(seed))
    t_us = (np.arange(n_cycles) - tr.enable_cycle) * p.t_ref_s * 1e6
    lc = figures.lock_cycle(tr)
    fig, axs = plt.subplots(4, 1, figsize=(8, 7), sharex=True,
                            gridspec_kw={"height_ratios": [2, 2, 2, 1]})
    axs[0].step(t_us, tr.band, where="post")
    axs[0].set_ylabel("band")
    axs[1].step(t_us, tr.word_units, where="post")
    axs[1].set_ylabel("fine word (units)")
    e = tr.err_s * 1e12
    axs[2].plot(t_us, e, ".", ms=2)
    axs[2].set_yscale("symlog", linthresh=20)
    axs[2].axhspan(-20, 20, color="g", alpha=0.1)
    axs[2].set_ylabel("t_fb - t_ref (ps)")
    axs[3].step(t_us, tr.locked, where="post", label="locked")
    axs[3].step(t_us, tr.ovf * 0.5, where="post", label="ovf (x0.5)")
    axs[3].set_ylabel("flags")
    axs[3].legend(fontsize=7, loc="center right")
    axs[3].set_xlabel("time from the CTRL.enable write (us)")
    if lc is not None:
        for ax in axs:
            ax.axvline(t_us[lc], color="r", lw=0.8)
    lock = f"lock at {t_us[lc]:.3f} us" if lc is not None else "no lock"
    axs[0].set_title(f"Lock transient with band search, {p.corner} (model, noise on, seed "
                     f"{seed}), {lock}\nparameters: {_source(p)}", fontsize=8)
    for ax in axs:
        ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return tr


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--noise-params", required=True, help="BlockParams JSON (slow corner)")
    ap.add_argument("--lock-params", required=True, help="BlockParams JSON")
    ap.add_argument("--out", default="docs/plots")
    ap.add_argument("--run", default=None,
                    help="the run the parameter files came from, named in the titles (else "
                         "their own source record)")
    args = ap.parse_args(argv)
    global RUN
    RUN = args.run
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    pn = params.load(args.noise_params)
    pl = params.load(args.lock_params)
    stamp = dt.datetime.now(dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    j = phase_noise_png(pn, out / "phase_noise.png")
    print(f"note: {stamp} model, {pn.corner}: jitter_rms_ps = {j.total_ps:.3f} (run), "
          f"{j.linear_ps:.3f} (linearised sum)")
    tr = model_lock_png(pl, out / "model_lock.png")
    lc = figures.lock_cycle(tr)
    print(f"note: {stamp} model, {pl.corner}: lock transient, lock cycle {lc}, "
          f"enable cycle {tr.enable_cycle}, ovf {int(tr.ovf[-1])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
