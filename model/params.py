"""Block parameters of Asrota's phase-domain model, in SI units.

Each field is one number that a block bench measures on the transistors at one corner (the DCO
bench and the block benches), or the noise that .noise and the impulse sensitivity function
give.  The model (model.dco, model.detector, model.divider, model.noise, model.loop) reads
nothing else about the circuits.

Sign conventions:
  * DCO period steps are positive when a loaded unit makes the ring slower (a longer period).
  * The detector's input time error is dt = t_fb - t_ref (positive: feedback late).
"""
from __future__ import annotations

import json
import math
from dataclasses import MISSING, asdict, dataclass, field, fields
from pathlib import Path

N_BAND_BITS = 7        # band[6:0], binary weighted
N_FINE = 32            # fine thermometer units


class ParamError(ValueError):
    """A parameter set that is missing, garbled or out of its physical range."""


@dataclass
class BlockParams:
    """One corner's block parameters.

    corner              name of the corner the benches ran at (e.g. "tt_0p70_25c")
    t0_s                DCO period with band 0 and no fine or dsm unit loaded
    dt_band_s           period step of each band control line band[k], k = 0..6 (7 floats)
    dt_fine_s           period step of one fine thermometer unit
    dt_dsm_s            period step of the dithered dsm unit
    det_offset_s        detector offset: the dt at which it decides half the time up
    det_window_s        rms of the detector's equivalent input noise (its metastable,
                        noisy window): a decision is up = [dt - offset + n > 0], n ~ N(0, window)
    div_delay_s         div16 delay from the DCO edge that launches fb to fb at the detector
    ref_jitter_s        rms of the reference's rising-edge time jitter (white, edge to edge
                        independent)
    dco_sigma_period_s  white frequency noise of the DCO as the rms jitter of one period at
                        f0 = n_div / t_ref (the 1/f^2 region of its phase noise:
                        L(f) = f0^3 sigma^2 / f^2, model.noise.dco_l_white)
    dco_flicker_corner_hz  the 1/f^3 corner of the DCO's phase noise: below it flicker
                        frequency noise dominates, L(f) = f0^3 sigma^2 / f^2 * (1 + fc / f)
    t_ref_s             reference period (4 ns)
    n_div               feedback division ratio (16)
    det_hyst_s          offset difference between the latch previously at up = 0 and at up = 1
                        (offset(prev 0) = det_offset + hyst/2, offset(prev 1) = det_offset -
                        hyst/2); 0 gives one offset
    dco_start_delay_s   from the logic's falling edge that raises en_dco to the ring's first
                        transition
    dco_pushing_per_v   the DCO's supply pushing at the lock code, relative: df/f per volt
                        (positive: faster at a higher supply), a centred difference of two
                        block runs at the corner's supply -+ 10 mV (benches/model.py); None
                        when the parameters hold none (block tables written before it was
                        measured, and bench loop, which makes no noise runs): the supply
                        source of the model (model.figures.supply_*) then fails
    source              which runs made these numbers (free-form, carried along)
    """

    corner: str
    t0_s: float
    dt_band_s: list
    dt_fine_s: float
    dt_dsm_s: float
    det_offset_s: float
    det_window_s: float
    div_delay_s: float
    ref_jitter_s: float
    dco_sigma_period_s: float
    dco_flicker_corner_hz: float
    t_ref_s: float = 4e-9
    n_div: int = 16
    det_hyst_s: float = 0.0
    dco_start_delay_s: float = 0.0
    dco_pushing_per_v: float | None = None
    source: dict = field(default_factory=dict)

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ParamError("corner must be a non-empty string")
        try:
            self.dt_band_s = [float(x) for x in self.dt_band_s]
        except (TypeError, ValueError) as exc:
            raise ParamError(f"dt_band_s must be a list of {N_BAND_BITS} numbers") from exc
        if len(self.dt_band_s) != N_BAND_BITS:
            raise ParamError(f"dt_band_s has {len(self.dt_band_s)} entries, not {N_BAND_BITS}")
        if isinstance(self.n_div, bool) or int(self.n_div) != self.n_div or self.n_div < 2:
            raise ParamError("n_div must be an integer of at least 2")
        self.n_div = int(self.n_div)
        for name in ("t0_s", "dt_fine_s", "dt_dsm_s", "det_offset_s", "det_window_s",
                     "div_delay_s", "ref_jitter_s", "dco_sigma_period_s",
                     "dco_flicker_corner_hz", "t_ref_s", "det_hyst_s", "dco_start_delay_s"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ParamError(f"{name} must be a number, got {value!r}")
            if not math.isfinite(value):
                raise ParamError(f"{name} must be finite, got {value!r}")
            setattr(self, name, float(value))
        for name in ("t0_s", "t_ref_s", "dt_fine_s", "dt_dsm_s"):
            if getattr(self, name) <= 0:
                raise ParamError(f"{name} must be positive (a loaded unit slows the ring)")
        if any(x <= 0 or not math.isfinite(x) for x in self.dt_band_s):
            raise ParamError("every dt_band_s entry must be positive and finite")
        for name in ("det_window_s", "ref_jitter_s", "dco_sigma_period_s",
                     "dco_flicker_corner_hz", "div_delay_s", "dco_start_delay_s"):
            if getattr(self, name) < 0:
                raise ParamError(f"{name} must not be negative")
        if self.dco_pushing_per_v is not None:
            v = self.dco_pushing_per_v
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ParamError(f"dco_pushing_per_v must be a finite number or absent, got "
                                 f"{v!r}")
            self.dco_pushing_per_v = float(v)
        if self.t0_s * self.n_div >= 2 * self.t_ref_s:
            raise ParamError("t0_s is implausibly long for the reference period and n_div")
        if not isinstance(self.source, dict):
            raise ParamError("source must be a dict")

    @property
    def f0_hz(self) -> float:
        """The locked DCO frequency, n_div / t_ref."""
        return self.n_div / self.t_ref_s

    @property
    def supply_gain_hz_per_v(self) -> float:
        """The DCO's supply gain in Hz per volt: dco_pushing_per_v times f0.  Raises ParamError
        when the parameters hold no pushing (never a silent zero)."""
        if self.dco_pushing_per_v is None:
            raise ParamError(f"the block parameters of {self.corner} hold no supply pushing "
                             f"(dco_pushing_per_v): the supply source can't be modelled; write "
                             f"the block tables again (python3 benches/model.py --write-case "
                             f"--wires 1) or run the model bench")
        return self.dco_pushing_per_v * self.f0_hz

    @property
    def t_out_s(self) -> float:
        """The locked DCO period, t_ref / n_div."""
        return self.t_ref_s / self.n_div

    def to_dict(self) -> dict:
        return asdict(self)

    @classmethod
    def from_dict(cls, data: dict) -> "BlockParams":
        if not isinstance(data, dict):
            raise ParamError("block parameters must be a JSON object")
        names = {f.name for f in fields(cls)}
        unknown = sorted(set(data) - names)
        if unknown:
            raise ParamError(f"unknown block parameters: {', '.join(unknown)}")
        required = {f.name for f in fields(cls)
                    if f.default is MISSING and f.default_factory is MISSING}
        missing = sorted(required - set(data))
        if missing:
            raise ParamError(f"missing block parameters: {', '.join(missing)}")
        return cls(**data)

    def save(self, path) -> None:
        Path(path).write_text(json.dumps(self.to_dict(), indent=2) + "\n")


def load(path) -> BlockParams:
    """Read a BlockParams from a JSON file: either the parameters themselves (to_dict), or a
    block bench's case file that holds them under "params" (with its run beside them, whose
    description becomes source["run"] when source has none).  A missing file or garbled JSON
    raises."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise ParamError(f"cannot read block parameters {path}: {exc}") from exc
    try:
        data = json.loads(text)
    except json.JSONDecodeError as exc:
        raise ParamError(f"{path}: not JSON: {exc}") from exc
    if isinstance(data, dict) and "params" in data and "corner" not in data:
        run = data.get("run")
        data = data["params"]
        if isinstance(data, dict) and isinstance(run, dict):
            src = dict(data.get("source") or {})
            if "run" not in src:
                src["run"] = (f"{run.get('bench', 'block runs')}, {run.get('corner', '')}, "
                              f"{run.get('from', '')}, {run.get('date_utc', '')} UTC")
            data = dict(data, source=src)
    return BlockParams.from_dict(data)
