"""Supply pushing of Asrota's DCO: the deck's supply moved by a small step, and the measure.

Which supply moves: the corner header's `.param vdd`, the one value every deck of the DCO
benches takes its supply from (the Vdd source of the DCO core, its phase buffers, the bus
loads, div16, the clk_4g outbuf and, in the model bench's decks, the detector), and with it
every level the decks give as a multiple of vdd: the code, enable, reset and select sources'
high level and the initial conditions.  The IP has one 0.7 V supply for every analog block and
the logic (the datasheet's ports), and the logic that drives the code pins is on it, so a
supply disturbance moves the code levels with the ring's supply; this is the pushing of that
one supply.  The pushing of the ring's supply alone with the code levels held (a logic on a
supply of its own) is not measured here.

  SUPPLY_STEP_V             the step either side of the corner's supply (10 mV: 1.4 % of
                            0.7 V, small against the +-5 % corners and large against the
                            edges' time resolution at 50 steps a cycle)
  supply_points(vdd)        (vdd - step, vdd + step)
  header_at_vdd(text, vdd)  the header with its one `.param vdd` set to vdd
  pushing_per_v(...)        the measure: df/f per volt from the two frequencies

Each function fails (MeasureError, SimError) on input it can't judge.
"""
from __future__ import annotations

import math
import re

from .measure import MeasureError
from .spice import SimError

SUPPLY_STEP_V = 0.010

_VDD = re.compile(r"^(\s*\.param\b[^\n]*?\bvdd\s*=\s*)([^\s{}]+)", re.M | re.I)


def supply_points(vdd: float, step: float = SUPPLY_STEP_V) -> tuple[float, float]:
    """(vdd - step, vdd + step) for a positive supply and a step smaller than it."""
    for name, v in (("vdd", vdd), ("step", step)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) \
                or v <= 0:
            raise MeasureError(f"{name} = {v!r} is not a positive number")
    if not step < vdd:
        raise MeasureError(f"a step of {step:g} V is not smaller than the supply {vdd:g} V")
    return float(vdd) - step, float(vdd) + step


def header_at_vdd(text: str, vdd: float) -> str:
    """The corner's header with its `.param vdd=VALUE` (the only definition of vdd, which
    must be there once) set to vdd.  A header without one, or with two, fails."""
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not math.isfinite(vdd) \
            or vdd <= 0:
        raise SimError(f"supply {vdd!r} is not a positive number")
    found = _VDD.findall(text)
    if len(found) != 1:
        raise SimError(f"the header defines vdd {len(found)} times (.param vdd=...), not once: "
                       f"its supply can't be moved")
    return _VDD.sub(lambda m: f"{m.group(1)}{vdd:.6g}", text, count=1)


def pushing_per_v(f_lo_hz, f_hi_hz, v_lo, v_hi) -> float:
    """Supply pushing, relative: (f_hi - f_lo) / (v_hi - v_lo) / f_mid, the centred difference
    of the frequency at the supplies v_lo < v_hi divided by the mean of the two frequencies
    (the frequency at the middle supply, to second order in the step), in 1/V (df/f per volt;
    positive when the DCO runs faster at the higher supply).  Fails on a missing, non-finite
    or non-positive frequency or supply, and on supplies that are not v_lo < v_hi."""
    vals = {"f_lo": f_lo_hz, "f_hi": f_hi_hz, "v_lo": v_lo, "v_hi": v_hi}
    for name, v in vals.items():
        if v is None or isinstance(v, bool) or not isinstance(v, (int, float)) \
                or not math.isfinite(v) or v <= 0:
            raise MeasureError(f"{name} = {v!r} is not a positive number")
    if not v_hi > v_lo:
        raise MeasureError(f"the supplies {v_lo:g} and {v_hi:g} V are not low then high")
    f_mid = 0.5 * (f_lo_hz + f_hi_hz)
    return float((f_hi_hz - f_lo_hz) / (v_hi - v_lo) / f_mid)
