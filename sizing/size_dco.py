"""Sizing sweeps for Asrota's DCO (dco_stage, phbuf, outbuf), by small ngspice runs.

circuits/dco_stage.sp is hand-written; this script reads it and overrides chosen values by
element name (nfin of device groups, unit capacitors) to run variants, so the sweeps always
run the file's own topology.  Runs go to build/sizing/dco/<name>/, at most 3 side by side.

    python3 sizing/size_dco.py drive      # band 0 / band 127 frequency for drive variants
"""
from __future__ import annotations

import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from asrota_bench import measure, spice  # noqa: E402
import dco_deck  # noqa: E402

OUT = ROOT / "build" / "sizing" / "dco"
VDD = {"tt": 0.70, "ss": 0.665, "ff": 0.735}


def header(corner: str) -> str:
    old = os.environ.get("SIGNOFF_CORNER")
    os.environ["SIGNOFF_CORNER"] = corner
    try:
        return spice.header_text()
    finally:
        if old is None:
            os.environ.pop("SIGNOFF_CORNER")
        else:
            os.environ["SIGNOFF_CORNER"] = old


def _set_nfin(line: str, nf: int) -> str:
    a, p = nf * 1.458e-15, nf * 1.08e-7
    line = re.sub(r"nfin=\S+", f"nfin={nf}", line)
    line = re.sub(r"adej=\S+", f"adej={a:.5g}", line)
    line = re.sub(r"asej=\S+", f"asej={a:.5g}", line)
    line = re.sub(r"pdej=\S+", f"pdej={p:.4g}", line)
    return re.sub(r"psej=\S+", f"psej={p:.4g}", line)


def stage_variant(nfin: dict[str, int] | None = None, caps: dict[str, float] | None = None,
                  model: dict[str, str] | None = None, length: dict[str, str] | None = None) -> str:
    """The stage file with overrides.  Keys are regexes on element names:
    nfin {'N[PN]m_': 6}, caps {'Cb[pn]3': 1.2e-15}, model {'N[PN]m_': 'slvt'}."""
    out = []
    for line in (ROOT / "circuits" / "dco_stage.sp").read_text().splitlines():
        name = line.split()[0] if line.strip() and not line.startswith(("*", "+", ".")) else ""
        for pat, nf in (nfin or {}).items():
            if name and re.fullmatch(pat + r".*", name):
                line = _set_nfin(line, nf)
        for pat, c in (caps or {}).items():
            if name and re.fullmatch(pat + r".*", name):
                line = re.sub(r"\{[0-9.eE+-]+f?\*cscale\}", f"{{{c:.4g}*cscale}}", line)
        for pat, vt in (model or {}).items():
            if name and re.fullmatch(pat + r".*", name):
                line = re.sub(r"(nmos|pmos)_\w+", rf"\1_{vt}", line)
        for pat, l in (length or {}).items():
            if name and re.fullmatch(pat + r".*", name):
                line = re.sub(r"l=\S+", f"l={l}", line)
        out.append(line)
    return "\n".join(out) + "\n"


def netlist(stage: str | None = None) -> str:
    """Leaf cells from circuits/, with the stage replaced by a variant."""
    parts = []
    for c in spice.LEAF_CELLS:
        path = ROOT / "circuits" / f"{c}.sp"
        if not path.exists():
            continue
        parts.append(stage if (c == "dco_stage" and stage) else path.read_text())
    return "\n".join(parts)


def freq_run(name, corner, schedule, t_stop, t_max, stage=None, seg=None, nodes=("q0",)):
    """One transient; returns the frequency of q0 in each segment [(t0, t1)] (GHz)."""
    folder = OUT / name
    d = dco_deck.deck(header(corner), netlist(stage), spice.parents_text(), schedule, t_stop,
                      t_max, nodes=nodes)

    def task():
        t0 = time.time()
        spice.run(d, folder, needs=["wave.txt"])
        w = spice.read_wrdata(folder / "wave.txt", list(nodes))
        vdd = VDD[corner[:2]]
        fs = []
        for a, b in seg or [(0.5e-9, t_stop)]:
            m = (w["time"] >= a) & (w["time"] <= b)
            try:
                fs.append(measure.frequency(w["time"][m], w["q0"][m], vdd, skip=1) / 1e9)
            except measure.MeasureError:
                fs.append(float("nan"))
        return name, fs, time.time() - t0
    return task


def drive():
    variants = {
        "a": {},
        "b": {"nfin": {"N[PN]en_": 8, "N[PN]m_": 6}},
        "c": {"nfin": {"N[PN]en_": 8, "N[PN]m_": 6, "N[PN]k_": 2}},
    }
    tasks = []
    for v, kw in variants.items():
        st = stage_variant(**kw)
        sched = [(0, 0, 16, 0), (1.5e-9, 127, 16, 0)]
        tasks.append(freq_run(f"drive_{v}", "tt_0p70_25c", sched, 4e-9, 2e-12, st,
                              seg=[(0.3e-9, 1.5e-9), (2.0e-9, 4e-9)]))
    for r in spice.run_many(tasks, 3):
        print(r, flush=True)



def extremes(*corners):
    """Band 0 and band 127 (fine 16) in one transient at each corner."""
    tasks = []
    for c in corners or ("tt_0p70_25c", "ss_0p665_100c", "ff_0p735_0c"):
        sched = [(0, 0, 0, 0), (1.2e-9, 127, 32, 0)]
        tasks.append(freq_run(f"ext_{c}", c, sched, 4.0e-9, 1.5e-12,
                              seg=[(0.3e-9, 1.2e-9), (1.6e-9, 4.0e-9)]))
    for r in spice.run_many(tasks, 3):
        print(r, flush=True)


if __name__ == "__main__":
    globals()[sys.argv[1]](*sys.argv[2:])
