"""Kit tables (sizing/tables/, made by sizing/kit_sweep.py) and their lookups (sizing/kit.py).

Known answers come from the hand-made tables in tests/cases/kit_tables/ (round numbers chosen so
that every interpolated answer is exact); the real tables get sanity checks only.
"""
from __future__ import annotations

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing import kit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "kit_tables"
REAL = ROOT / "sizing" / "tables"

# (lookup, arguments, known answer) on the hand-made tables
KNOWN = [
    ("gm_id_at", ("nmos_rvt", 1, 20, 1e-8), 25.0),                        # a table point
    ("gm_id_at", ("nmos_rvt", 1, 20, math.sqrt(1e-8 * 1e-7)), 20.0),      # midpoint in log ID
    ("gm_id_at", ("nmos_rvt", 1, 20e-9, 1e-6), 5.0),                      # L given in metres
    ("gm_id_at", ("nmos_rvt", 1.5, 20, 1e-8), 26.0),                      # between fin counts
    ("vgs_at", ("nmos_rvt", 1, 20, math.sqrt(1e-8 * 1e-7)), 0.25),
    ("id_per_fin_at", ("nmos_rvt", 1, 20, 0.25), math.sqrt(1e-8 * 1e-7)),
    ("ion_per_fin", ("nmos_rvt", 20, 1), 36e-6),
    ("ion_per_fin", ("nmos_rvt", 20, 1.5), 37e-6),
    ("ioff_per_fin", ("nmos_rvt", 20, 2), 18e-12),
    ("vth", ("nmos_rvt", 20, 1, "elr"), 0.29),
    ("cgg_per_fin", ("nmos_rvt", 20, 0.7, 0.0), 0.06),
    ("cgg_per_fin", ("nmos_rvt", 20, 0.35, 0.0), 0.04),                   # midpoint in VGS
    ("cdd_per_fin", ("nmos_rvt", 20, 0.0, 0.35), 0.05),
    ("inv_delay", ("rvt", 2, 4), 11.5),
    ("inv_delay", ("inv_rvt", 2, 3), 9.25),                               # midpoint in fan-out
    ("inv_delay", ("rvt", 2, None, 0.5), 9.25),                           # midpoint in load
    ("inv_delay", ("rvt", 2, 4, None, "rise"), 12.0),
    ("inv_cin_ff", ("rvt", 2), 6.5 / 8.5 / 4),
]


def wrong_answers(k: kit.Kit) -> list[str]:
    """The known-answer lookups that k gets wrong by more than 1e-9 relative (or refuses)."""
    bad = []
    for name, args, want in KNOWN:
        try:
            got = getattr(k, name)(*args)
        except kit.KitTableError as error:
            bad.append(f"{name}{args} refused: {error}")
            continue
        if not math.isclose(got, want, rel_tol=1e-9):
            bad.append(f"{name}{args} = {got:g}, want {want:g}")
    return bad


def copy_cases(tmp_path: Path) -> Path:
    folder = tmp_path / "tables"
    shutil.copytree(CASES, folder)
    return folder


def edit(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))


# ---------------------------------------------------------------- hand-made tables
def test_known_answers():
    assert wrong_answers(kit.Kit(CASES)) == []


def test_factor_of_two_in_a_table_is_caught(tmp_path):
    # gm and gm/ID both doubled at one point: the table is self-consistent, the answer is wrong
    folder = copy_cases(tmp_path)
    edit(folder / "gmid_nmos_rvt.csv", "20,1,0.2,1e-8,2.5e-7,25", "20,1,0.2,1e-8,5e-7,50")
    bad = wrong_answers(kit.Kit(folder))
    assert any(b.startswith("gm_id_at('nmos_rvt', 1, 20, 1e-08) = 50") for b in bad), bad
    # a doubled delay and a doubled capacitance are caught the same way
    folder2 = tmp_path / "t2"
    shutil.copytree(CASES, folder2)
    edit(folder2 / "inv_fanout.csv", "inv_rvt,2,4,11,12,11.5", "inv_rvt,2,4,22,24,23")
    edit(folder2 / "caps.csv", "cgg,0.7,0,0.06", "cgg,0.7,0,0.12")
    bad = wrong_answers(kit.Kit(folder2))
    assert any(b.startswith("inv_delay") for b in bad)
    assert any(b.startswith("cgg_per_fin") for b in bad)


def test_gm_id_inconsistent_with_gm_over_id_fails(tmp_path):
    folder = copy_cases(tmp_path)
    edit(folder / "gmid_nmos_rvt.csv", "20,1,0.2,1e-8,2.5e-7,25", "20,1,0.2,2e-8,2.5e-7,25")
    with pytest.raises(kit.KitTableError, match="is not gm/ID"):
        kit.Kit(folder).gm_id_at("nmos_rvt", 1, 20, 1e-8)


def test_missing_table_fails_clearly(tmp_path):
    with pytest.raises(kit.KitTableError, match=r"nokit.*missing.*kit_sweep\.py"):
        kit.Kit(tmp_path / "nokit").inv_delay("rvt", 2, fanout=4)


@pytest.mark.parametrize("old,new,message", [
    ("inv_rvt,2,2,7,7,7", "inv_rvt,2,2,7,seven,7", "tplh_ps holds 'seven', not a number"),
    ("inv_rvt,2,2,7,7,7", "inv_rvt,2,2,7,7", "has 5 fields, the header 6"),
    ("tp_ps", "tpd", "lacks column"),
    ("inv_rvt,2,2,7,7,7", "inv_rvt,2,2,7,7,nan", "tp_ps holds nan"),
])
def test_garbled_table_fails_clearly(tmp_path, old, new, message):
    folder = copy_cases(tmp_path)
    edit(folder / "inv_fanout.csv", old, new)
    with pytest.raises(kit.KitTableError, match=message):
        kit.Kit(folder).inv_delay("rvt", 2, fanout=4)


def test_empty_table_fails_clearly(tmp_path):
    folder = copy_cases(tmp_path)
    (folder / "devices.csv").write_text("# nothing\n")
    with pytest.raises(kit.KitTableError, match="no rows"):
        kit.Kit(folder).ion_per_fin("nmos_rvt")


def test_outside_the_table_is_refused():
    k = kit.Kit(CASES)
    with pytest.raises(kit.KitTableError, match="outside the table"):
        k.inv_delay("rvt", 2, fanout=8)
    with pytest.raises(kit.KitTableError, match="outside the table"):
        k.gm_id_at("nmos_rvt", 1, 20, 1e-3)
    with pytest.raises(kit.KitTableError, match="L 40 nm is not in the table"):
        k.gm_id_at("nmos_rvt", 1, 40, 1e-8)
    with pytest.raises(kit.KitTableError, match="exactly one"):
        k.inv_delay("rvt", 2)


# ---------------------------------------------------------------- the real tables
DEVICES = [f"{p}_{f}" for p in ("nmos", "pmos") for f in ("rvt", "lvt", "slvt")]
REAL_NAMES = [f"gmid_{d}.csv" for d in DEVICES] + ["devices.csv", "caps.csv", "inv_fanout.csv",
                                                    "inv_load.csv", "ring.csv"]


@pytest.fixture(scope="module")
def real():
    return kit.Kit(REAL)


@pytest.mark.parametrize("name", REAL_NAMES)
def test_real_table_says_its_generator(name):
    path = REAL / name
    assert path.exists(), f"{path} is missing: run python3 sizing/kit_sweep.py"
    first = path.read_text().splitlines()[0]
    assert first.startswith("# generated by sizing/kit_sweep.py")
    rows = len([ln for ln in path.read_text().splitlines() if ln and not ln.startswith("#")]) - 1
    assert 2 <= rows <= 500


def test_delay_rises_with_fanout_and_load(real):
    for table, axis in (("inv_fanout.csv", "fanout"), ("inv_load.csv", "cload_ff")):
        t = real.table(table)
        for inv in np.unique(t["inverter"]):
            for k in np.unique(t["nfin"]):
                sel = (t["inverter"] == inv) & (t["nfin"] == k)
                order = np.argsort(t[axis][sel])
                for col in ("tp_ps", "tphl_ps", "tplh_ps"):
                    d = t[col][sel][order]
                    assert np.all(np.diff(d) > 0), f"{table} {inv} nfin {k:g}: {col} not rising"


def test_gm_id_falls_with_current_density(real):
    # Below about 1 nA per fin the currents carry ngspice's 1 pA absolute tolerance, so the
    # check starts there.
    for device in DEVICES:
        t = real.table(f"gmid_{device}.csv")
        for l_nm in (20, 40):
            for k in (1, 2, 4, 8):
                sel = (t["l_nm"] == l_nm) & (t["nfin"] == k) & (t["id_per_fin_a"] >= 1e-9)
                order = np.argsort(t["id_per_fin_a"][sel])
                g = t["gm_id_per_v"][sel][order]
                assert g.size > 10
                assert np.all(np.diff(g) <= 0), f"{device} L {l_nm} nfin {k}: gm/ID rises"
                # and it stays under the thermal limit q/kT at 25 C (38.9 /V), with noise room
                assert g.max() < 40.0


def test_flavours_and_per_fin_scaling(real):
    for p in ("nmos", "pmos"):
        ion = [real.ion_per_fin(f"{p}_{f}", 20) for f in ("rvt", "lvt", "slvt")]
        ioff = [real.ioff_per_fin(f"{p}_{f}", 20) for f in ("rvt", "lvt", "slvt")]
        vth = [real.vth(f"{p}_{f}", 20) for f in ("rvt", "lvt", "slvt")]
        assert ion[0] < ion[1] < ion[2] and ioff[0] < ioff[1] < ioff[2] and vth[0] > vth[1] > vth[2]
        for f in ("rvt", "lvt", "slvt"):
            d = f"{p}_{f}"
            assert real.ion_per_fin(d, 40) < real.ion_per_fin(d, 20)
            assert real.ion_per_fin(d, 20, 8) == pytest.approx(real.ion_per_fin(d, 20, 1), rel=0.01)
            assert real.cgg_per_fin(d, 20, nfin=8) == pytest.approx(real.cgg_per_fin(d, 20), rel=0.01)
            assert real.cgg_per_fin(d, 20, vgs=0.7) > real.cgg_per_fin(d, 20, vgs=0.0) > 0


def test_ring_matches_the_known_figure(real):
    # An 11-stage rvt nfin=2 inverter ring at tt 0.70 V 25 C has been seen at 9.1 GHz.
    t = real.table("ring.csv")
    bare = float(t["f_ghz"][t["wire"] == "none"][0])
    assert 8.5 < bare < 9.7
    # and the FO1 delay is close to the ring's stage delay (same stage, same load)
    stage = float(t["t_stage_ps"][t["wire"] == "none"][0])
    assert real.inv_delay("rvt", 2, fanout=1) == pytest.approx(stage, rel=0.1)
