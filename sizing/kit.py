"""Lookups in Asrota's kit tables (sizing/tables/, made by sizing/kit_sweep.py) for the block
sizing scripts: gm/ID against current density, threshold, Ion and Ioff, gate and drain
capacitance per fin, inverter delay against fan-out or load.  ASAP7, typical corner
(7nm_TT, 25 C, vdd 0.70 V).

Units: currents in A per fin (ion/ioff helpers say theirs), gm/ID in 1/V, capacitances in fF
per fin, delays in ps, lengths in nm (a value below 1e-6 is taken as metres: 20e-9 = 20 nm).
Devices: nmos_rvt, nmos_lvt, nmos_slvt, pmos_rvt, pmos_lvt, pmos_slvt; inverters: rvt, lvt (or
inv_rvt, inv_lvt).  Between table points the lookups interpolate (gm/ID and VGS in log ID,
the rest linearly); outside the table they raise KitTableError rather than extrapolate.

    from sizing import kit            # with the repository root on sys.path
    kit.gm_id_at("nmos_rvt", 2, 20, 1e-6)      # gm/ID (1/V) at 1 uA per fin
    kit.cgg_per_fin("nmos_rvt", 20)            # fF, |VGS| = vdd, VDS = 0
    kit.inv_delay("rvt", 2, fanout=4)          # ps, mean of rise and fall

Kit(folder) reads another folder of tables (the tests use a hand-made one).
"""
from __future__ import annotations

import csv
import math
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent / "tables"
VDD = 0.70


class KitTableError(ValueError):
    """A kit table that is missing, garbled or inconsistent, or a lookup outside it."""


def _l_nm(l) -> float:
    l = float(l)
    return l * 1e9 if l < 1e-6 else l


def _inverter(name: str) -> str:
    return name if name.startswith("inv_") else f"inv_{name}"


def _interp(x, xs, ys, what: str) -> float:
    xs = np.asarray(xs, float)
    ys = np.asarray(ys, float)
    order = np.argsort(xs)
    xs, ys = xs[order], ys[order]
    if xs.size == 0:
        raise KitTableError(f"{what}: no table points")
    if np.any(np.diff(xs) <= 0):
        raise KitTableError(f"{what}: repeated or unordered table points")
    tol = 1e-9 * max(1.0, abs(xs[-1] - xs[0]))
    if x < xs[0] - tol or x > xs[-1] + tol:
        raise KitTableError(f"{what}: {x:g} is outside the table ({xs[0]:g} to {xs[-1]:g})")
    return float(np.interp(x, xs, ys))


class Kit:
    """The kit tables of one folder, read on first use and checked as they are read."""

    # columns each table must have; the first ones named are text, the rest numbers
    TEXT = {"device", "quantity", "inverter", "wire"}
    COLUMNS = {
        "gmid": ["l_nm", "nfin", "vgs_v", "id_per_fin_a", "gm_per_fin_s", "gm_id_per_v"],
        "devices.csv": ["device", "l_nm", "nfin", "ion_per_fin_ua", "ioff_per_fin_pa",
                        "vth_elr_v", "vth_cc_v"],
        "caps.csv": ["device", "l_nm", "nfin", "quantity", "vgs_v", "vds_v", "c_per_fin_ff"],
        "inv_fanout.csv": ["inverter", "nfin", "fanout", "tphl_ps", "tplh_ps", "tp_ps"],
        "inv_load.csv": ["inverter", "nfin", "cload_ff", "tphl_ps", "tplh_ps", "tp_ps"],
    }

    def __init__(self, folder: Path | str = TABLES):
        self.folder = Path(folder)
        self._cache: dict[str, dict] = {}

    # ---------------------------------------------------------------- reading
    def table(self, name: str) -> dict[str, np.ndarray]:
        """Columns of table `name` (e.g. 'devices.csv', 'gmid_nmos_rvt.csv')."""
        if name in self._cache:
            return self._cache[name]
        path = self.folder / name
        if not path.exists():
            raise KitTableError(f"kit table {path} is missing: run python3 sizing/kit_sweep.py")
        lines = [ln for ln in path.read_text(errors="replace").splitlines()
                 if ln.strip() and not ln.lstrip().startswith("#")]
        if len(lines) < 2:
            raise KitTableError(f"kit table {path} has no rows")
        rows = list(csv.reader(lines))
        head = [h.strip() for h in rows[0]]
        need = self.COLUMNS["gmid" if name.startswith("gmid_") else name] \
            if (name.startswith("gmid_") or name in self.COLUMNS) else []
        missing = [c for c in need if c not in head]
        if missing:
            raise KitTableError(f"kit table {path} lacks column(s) {', '.join(missing)}")
        cols: dict[str, list] = {h: [] for h in head}
        for n, row in enumerate(rows[1:], start=2):
            if len(row) != len(head):
                raise KitTableError(f"kit table {path}: data row {n - 1} has {len(row)} fields, "
                                    f"the header {len(head)}")
            for h, cell in zip(head, row):
                cols[h].append(cell.strip())
        out = {}
        for h, cells in cols.items():
            if h in self.TEXT:
                out[h] = np.array(cells, dtype=object)
                continue
            try:
                out[h] = np.array([float(c) for c in cells])
            except ValueError:
                bad = next(c for c in cells if not _is_number(c))
                raise KitTableError(f"kit table {path}: column {h} holds {bad!r}, not a number") \
                    from None
        for h in need:
            if h not in self.TEXT and not np.all(np.isfinite(out[h])):
                raise KitTableError(f"kit table {path}: column {h} holds nan or inf")
        if name.startswith("gmid_"):
            self._check_gmid(path, out)
        self._cache[name] = out
        return out

    @staticmethod
    def _check_gmid(path: Path, t: dict) -> None:
        """gm/ID must be gm over ID, and ID must rise with VGS at each (L, nfin)."""
        if np.any(t["id_per_fin_a"] <= 0):
            raise KitTableError(f"kit table {path}: id_per_fin_a must be positive")
        ratio = t["gm_per_fin_s"] / t["id_per_fin_a"]
        bad = np.nonzero(np.abs(ratio / t["gm_id_per_v"] - 1) > 0.01)[0]
        if bad.size:
            i = bad[0]
            raise KitTableError(f"kit table {path}: data row {i + 1}: gm_id_per_v "
                                f"{t['gm_id_per_v'][i]:g} is not gm/ID = {ratio[i]:g}")
        for l_nm in np.unique(t["l_nm"]):
            for k in np.unique(t["nfin"]):
                sel = (t["l_nm"] == l_nm) & (t["nfin"] == k)
                order = np.argsort(t["vgs_v"][sel])
                if np.any(np.diff(t["id_per_fin_a"][sel][order]) <= 0):
                    raise KitTableError(f"kit table {path}: ID does not rise with VGS at "
                                        f"L {l_nm:g} nm nfin {k:g}")

    # ---------------------------------------------------------------- helpers
    def _by_nfin(self, nfin, fins, values_of, what: str) -> float:
        """values_of(k) at the table's fin counts, interpolated linearly in nfin."""
        fins = sorted(set(float(k) for k in fins))
        if not fins:
            raise KitTableError(f"{what}: not in the table")
        nfin = float(nfin)
        if nfin in fins:
            return values_of(nfin)
        return _interp(nfin, fins, [values_of(k) for k in fins], f"{what}, nfin")

    def _gm_curve(self, device: str, nfin, l):
        t = self.table(f"gmid_{device}.csv")
        l_nm = _l_nm(l)
        at_l = t["l_nm"] == l_nm
        if not np.any(at_l):
            raise KitTableError(f"{device}: L {l_nm:g} nm is not in the table "
                                f"(has {', '.join(f'{v:g}' for v in np.unique(t['l_nm']))})")
        return t, at_l, l_nm

    # ---------------------------------------------------------------- gm/ID
    def gm_id_at(self, device: str, nfin, l, id_per_fin: float) -> float:
        """gm/ID (1/V) at |VDS| = vdd/2 and a drain current per fin (A), interpolated in log ID."""
        t, at_l, l_nm = self._gm_curve(device, nfin, l)

        def at(k):
            sel = at_l & (t["nfin"] == k)
            return _interp(math.log(id_per_fin), np.log(t["id_per_fin_a"][sel]),
                           t["gm_id_per_v"][sel], f"{device} L {l_nm:g} nm nfin {k:g}: ID per fin")
        if id_per_fin <= 0:
            raise KitTableError(f"{device}: ID per fin must be positive, got {id_per_fin:g}")
        return self._by_nfin(nfin, t["nfin"][at_l], at, f"{device} L {l_nm:g} nm")

    def vgs_at(self, device: str, nfin, l, id_per_fin: float) -> float:
        """|VGS| (V) giving a drain current per fin (A) at |VDS| = vdd/2."""
        t, at_l, l_nm = self._gm_curve(device, nfin, l)

        def at(k):
            sel = at_l & (t["nfin"] == k)
            return _interp(math.log(id_per_fin), np.log(t["id_per_fin_a"][sel]), t["vgs_v"][sel],
                           f"{device} L {l_nm:g} nm nfin {k:g}: ID per fin")
        if id_per_fin <= 0:
            raise KitTableError(f"{device}: ID per fin must be positive, got {id_per_fin:g}")
        return self._by_nfin(nfin, t["nfin"][at_l], at, f"{device} L {l_nm:g} nm")

    def id_per_fin_at(self, device: str, nfin, l, vgs: float) -> float:
        """Drain current per fin (A) at |VGS| = vgs and |VDS| = vdd/2, interpolated in log ID."""
        t, at_l, l_nm = self._gm_curve(device, nfin, l)

        def at(k):
            sel = at_l & (t["nfin"] == k)
            return math.exp(_interp(vgs, t["vgs_v"][sel], np.log(t["id_per_fin_a"][sel]),
                                    f"{device} L {l_nm:g} nm nfin {k:g}: VGS"))
        return self._by_nfin(nfin, t["nfin"][at_l], at, f"{device} L {l_nm:g} nm")

    # ---------------------------------------------------------------- device summary
    def _device(self, device: str, l, nfin, column: str) -> float:
        t = self.table("devices.csv")
        l_nm = _l_nm(l)
        sel = (t["device"] == device) & (t["l_nm"] == l_nm)
        if not np.any(sel):
            raise KitTableError(f"devices.csv has no {device} at L {l_nm:g} nm")
        fins, vals = t["nfin"][sel], t[column][sel]
        return self._by_nfin(nfin, fins, lambda k: float(vals[fins == k][0]),
                             f"devices.csv {device} L {l_nm:g} nm")

    def ion_per_fin(self, device: str, l=20, nfin=1) -> float:
        """Ion per fin (A) at |VGS| = |VDS| = vdd."""
        return self._device(device, l, nfin, "ion_per_fin_ua") * 1e-6

    def ioff_per_fin(self, device: str, l=20, nfin=1) -> float:
        """Ioff per fin (A) at VGS = 0, |VDS| = vdd."""
        return self._device(device, l, nfin, "ioff_per_fin_pa") * 1e-12

    def vth(self, device: str, l=20, nfin=1, method: str = "cc") -> float:
        """Threshold |V|: 'cc' constant current at |VDS| = vdd, 'elr' max-gm extrapolation at
        |VDS| = 50 mV."""
        if method not in ("cc", "elr"):
            raise KitTableError(f"threshold method {method!r}: use 'cc' or 'elr'")
        return self._device(device, l, nfin, f"vth_{method}_v")

    # ---------------------------------------------------------------- capacitance
    def _cap(self, device: str, l, quantity: str, vgs: float, vds: float, nfin) -> float:
        t = self.table("caps.csv")
        l_nm = _l_nm(l)
        sel = (t["device"] == device) & (t["l_nm"] == l_nm) & (t["quantity"] == quantity)
        if not np.any(sel):
            raise KitTableError(f"caps.csv has no {quantity} of {device} at L {l_nm:g} nm")
        at_vds = sel & np.isclose(t["vds_v"], vds, atol=1e-6)
        if not np.any(at_vds):
            have = ", ".join(f"{v:g}" for v in np.unique(t["vds_v"][sel]))
            raise KitTableError(f"caps.csv: {quantity} of {device} has no |VDS| = {vds:g} V "
                                f"(has {have})")

        def at(k):
            s = at_vds & (t["nfin"] == k)
            return _interp(vgs, t["vgs_v"][s], t["c_per_fin_ff"][s],
                           f"caps.csv {quantity} {device} L {l_nm:g} nm |VDS| {vds:g} V: |VGS|")
        return self._by_nfin(nfin, t["nfin"][at_vds], at, f"caps.csv {quantity} {device}")

    def cgg_per_fin(self, device: str, l=20, vgs: float = VDD, vds: float = 0.0, nfin=1) -> float:
        """Gate capacitance Cgg per fin (fF) at |VGS| = vgs, |VDS| = vds (table points:
        VDS 0 with VGS 0 and vdd; VDS vdd with VGS 0 and vdd; VDS vdd/2 with VGS vdd/2)."""
        return self._cap(device, l, "cgg", vgs, vds, nfin)

    def cdd_per_fin(self, device: str, l=20, vgs: float = 0.0, vds: float = VDD / 2,
                    nfin=1) -> float:
        """Drain capacitance Cdd per fin (fF) at |VGS| = vgs, |VDS| = vds (table points: VGS 0
        with VDS 0, vdd/2, vdd; VGS vdd with VDS 0, vdd/2)."""
        return self._cap(device, l, "cdd", vgs, vds, nfin)

    # ---------------------------------------------------------------- inverters
    def inv_delay(self, inverter: str, nfin, fanout: float | None = None,
                  load_ff: float | None = None, edge: str = "mean") -> float:
        """Inverter delay (ps) at vdd/2: driving `fanout` copies of itself (inv_fanout.csv), or
        an added load capacitor of load_ff fF alone (inv_load.csv).  edge: 'mean', 'fall'
        (tphl: output falling) or 'rise' (tplh)."""
        if (fanout is None) == (load_ff is None):
            raise KitTableError("inv_delay: give exactly one of fanout and load_ff")
        column = {"mean": "tp_ps", "fall": "tphl_ps", "rise": "tplh_ps"}.get(edge)
        if column is None:
            raise KitTableError(f"inv_delay: edge {edge!r}: use 'mean', 'fall' or 'rise'")
        name, axis, x = (("inv_fanout.csv", "fanout", fanout) if fanout is not None
                         else ("inv_load.csv", "cload_ff", load_ff))
        t = self.table(name)
        inv = _inverter(inverter)
        sel = t["inverter"] == inv
        if not np.any(sel):
            raise KitTableError(f"{name} has no inverter {inv}")

        def at(k):
            s = sel & (t["nfin"] == k)
            return _interp(float(x), t[axis][s], t[column][s], f"{name} {inv} nfin {k:g}: {axis}")
        return self._by_nfin(nfin, t["nfin"][sel], at, f"{name} {inv}")

    def inv_cin_ff(self, inverter: str, nfin) -> float:
        """Effective input capacitance (fF) of one inverter: the load capacitor that gives the
        FO4 delay in inv_load.csv (whose input edge is an FO4 stage's), divided by 4."""
        target = self.inv_delay(inverter, nfin, fanout=4)
        t = self.table("inv_load.csv")
        inv = _inverter(inverter)
        sel = (t["inverter"] == inv) & (t["nfin"] == float(nfin))
        if not np.any(sel):
            raise KitTableError(f"inv_load.csv has no {inv} nfin {nfin}")
        loads, delays = t["cload_ff"][sel], t["tp_ps"][sel]
        order = np.argsort(loads)
        return _interp(target, delays[order], loads[order],
                       f"inv_load.csv {inv} nfin {nfin}: FO4 delay") / 4


def _is_number(text: str) -> bool:
    try:
        float(text)
        return True
    except ValueError:
        return False


_DEFAULT = Kit()


def gm_id_at(device, nfin, l, id_per_fin):
    return _DEFAULT.gm_id_at(device, nfin, l, id_per_fin)


def vgs_at(device, nfin, l, id_per_fin):
    return _DEFAULT.vgs_at(device, nfin, l, id_per_fin)


def id_per_fin_at(device, nfin, l, vgs):
    return _DEFAULT.id_per_fin_at(device, nfin, l, vgs)


def ion_per_fin(device, l=20, nfin=1):
    return _DEFAULT.ion_per_fin(device, l, nfin)


def ioff_per_fin(device, l=20, nfin=1):
    return _DEFAULT.ioff_per_fin(device, l, nfin)


def vth(device, l=20, nfin=1, method="cc"):
    return _DEFAULT.vth(device, l, nfin, method)


def cgg_per_fin(device, l=20, vgs=VDD, vds=0.0, nfin=1):
    return _DEFAULT.cgg_per_fin(device, l, vgs, vds, nfin)


def cdd_per_fin(device, l=20, vgs=0.0, vds=VDD / 2, nfin=1):
    return _DEFAULT.cdd_per_fin(device, l, vgs, vds, nfin)


def inv_delay(inverter, nfin, fanout=None, load_ff=None, edge="mean"):
    return _DEFAULT.inv_delay(inverter, nfin, fanout, load_ff, edge)


def inv_cin_ff(inverter, nfin):
    return _DEFAULT.inv_cin_ff(inverter, nfin)
