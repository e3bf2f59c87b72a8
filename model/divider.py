"""The TSPC divide-by-16 of Asrota's model, and the ratio equation of its phase-switching
divider (at the end of this module).

div16 counts the DCO's rising edges.  Reset (div_rstb low) loads count 7, and fb stays low.
After the release the n-th DCO rising edge (n = 1, 2, ...) moves the count; fb rises at the
edges n = 8, 24, 40, ... (n mod 16 = 8, the count wrapping) and falls at n = 16, 32, ...
(docs/div16.md, "Aligned start"): with the release made while the ring is parked, the first
feedback edge comes a fixed time after the reference edge (the cited dissertation, Section
4.1.5.4, restart at a known phase).  The feedback edge at the detector is

    t_fb(j) = t_dco(n_j) + div_delay,   n_j = 8 + 16 j,   j = 0, 1, ...

The ring's first rising edge comes half a period after it starts (it parks with its clock
node high, so its first transition is a fall), which puts the first feedback edge
7.5 T + div_delay after the start.
"""
from __future__ import annotations

FIRST_RISE = 8        # the DCO rising edge after the release that launches fb's first rise


def is_rise(n: int, n_div: int = 16) -> bool:
    """fb rises at the n-th DCO rising edge after the release when n mod n_div = n_div/2."""
    return n > 0 and n % n_div == n_div // 2


def is_fall(n: int, n_div: int = 16) -> bool:
    """fb falls at the n-th DCO rising edge after the release when n mod n_div = 0."""
    return n > 0 and n % n_div == 0


def first_edge_after_start_s(period_s: float) -> float:
    """The ring's first rising edge after it starts: half a period (its first transition is a
    fall)."""
    return 0.5 * period_s


# ---- the phase-switching divider (phdiv) -------------------------------------------------
# T_fab = T_dco * Nsync * (N23 - nsw * nstep / 8) (the cited dissertation, Section 5.1.2,
# Eq. 5.1), with the fields of the fc code (docs/register_map.md, "Fabric-clock ratios"):
# fc[5:4] = Nsync/2 - 1, fc[3] = N23 - 2, fc[2:1] = nsw (at most N23), fc[0] = nstep - 1.

def phase_divider_fields(fc: int) -> tuple[int, int, int, int]:
    """(Nsync, N23, nsw, nstep) of a 6-bit fc code; raises ValueError for a code that is not
    one (nsw > N23, or outside 0..63)."""
    if isinstance(fc, bool) or int(fc) != fc or not 0 <= fc < 64:
        raise ValueError(f"fc must be an integer 0..63, got {fc!r}")
    fc = int(fc)
    nsync, n23, nsw, nstep = 2 * ((fc >> 4) + 1), ((fc >> 3) & 1) + 2, (fc >> 1) & 3, (fc & 1) + 1
    if nsw > n23:
        raise ValueError(f"fc 0x{fc:02X} is not valid: {nsw} phase switchings in a "
                         f"divide-by-{n23} cycle")
    return nsync, n23, nsw, nstep


def fabric_eighths(fc: int) -> int:
    """The fabric period of code fc in eighths of a DCO period: Nsync (8 N23 - nsw nstep)."""
    nsync, n23, nsw, nstep = phase_divider_fields(fc)
    return nsync * (8 * n23 - nsw * nstep)


def fabric_period_s(period_s: float, fc: int) -> float:
    """T_fab = T_dco Nsync (N23 - nsw nstep / 8) for a DCO period period_s."""
    return period_s * fabric_eighths(fc) / 8
