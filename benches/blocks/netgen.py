"""Device-line helpers for Asrota's design-time block sweeps (sizing/size_*.py and the
characterisation scripts in benches/blocks/).  Not used by signed-off benches.

A transistor line follows the architecture page (section Loads): N prefix, l=20n, nfin=K,
adej = asej = K*1.458e-15 m^2 and pdej = psej = K*1.08e-7 m.  Bulk is vdd for pmos, vss for nmos.
"""
from __future__ import annotations


def dev(name: str, d: str, g: str, s: str, typ: str, nfin: int, flavour: str = "rvt") -> str:
    if typ not in ("n", "p"):
        raise ValueError(f"device type {typ!r}: n or p")
    if int(nfin) != nfin or nfin < 1:
        raise ValueError(f"nfin {nfin!r}: a positive whole number")
    nfin = int(nfin)
    bulk = "vdd" if typ == "p" else "vss"
    model = ("pmos_" if typ == "p" else "nmos_") + flavour
    area = nfin * 1.458e-15
    perim = nfin * 1.08e-7
    return (f"N{name} {d} {g} {s} {bulk} {model} l=20n nfin={nfin} adej={area:.4g} "
            f"asej={area:.4g} pdej={perim:.4g} psej={perim:.4g}")


def wires(nets, mult: float = 1) -> str:
    """One wire load to vss on each net: {wires*cwire*cscale}, or a stated multiple."""
    k = "" if mult == 1 else f"{mult:g}*"
    return "\n".join(f"Cw_{n} {n} vss {{{k}wires*cwire*cscale}}" for n in nets)


def inv(name: str, out: str, inp: str, nfin_n: int, nfin_p: int | None = None) -> str:
    return "\n".join([dev(f"{name}p", out, inp, "vdd", "p", nfin_p or nfin_n),
                      dev(f"{name}n", out, inp, "vss", "n", nfin_n)])
