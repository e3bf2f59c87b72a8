"""Level 1 (wire loads): every stated wire load in circuits/ and in the decks the benches and
design scripts write carries the one wire-load scale, {K*wires*cwire*cscale}, and every net of
every circuit carries a wire load (asrota_bench.wire_loads); the scale doubles exactly the
wire loads and nothing else, at 1 it gives the stated loads to the bit, and ngspice reads it
so.  The decks come from tests/deck_catalog.py (their own deck functions, no simulation).
Known-bad copies of a circuit (a bare {cwire*cscale}, a net without a wire load, a header
that misstates its loaded ports) must fail the checks."""
from __future__ import annotations

import importlib.util
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

from asrota_bench import spice  # noqa: E402
from asrota_bench import wire_loads as W  # noqa: E402
import deck_catalog  # noqa: E402

CIRCUITS = sorted((ROOT / "circuits").glob("*.sp"))
SIGNED_OFF = {"dco": "benches/dco.py", "divider": "benches/divider.py",
              "power": "benches/power.py", "model": "benches/model.py", "loop": "benches/loop.py"}


def circuits_text(replace: dict[str, list[tuple[str, str]]] | None = None) -> str:
    """Every circuit's text; replace {file name: [(old, new), ...]} changes a copy (each old
    text once, and it must be there)."""
    out = []
    for path in CIRCUITS:
        text = path.read_text()
        for old, new in (replace or {}).get(path.name, []):
            assert old in text, (path.name, old)
            text = text.replace(old, new, 1)
        out.append(text)
    return "\n".join(out)


@pytest.fixture(scope="module")
def decks():
    return deck_catalog.decks()


# ------------------------------------------------------------------------------------------
# circuits

def test_every_circuit_wire_load_carries_the_scale():
    text = circuits_text()
    assert W.scale_faults(text) == []
    loads = W.wire_loads(text)
    assert len(loads) >= 370                      # 377 on 2026-12-20
    assert {W.multiple(v) for *_, v in loads} == {1.0, 2.0, 3.0, 4.0, 8.0}
    assert len(CIRCUITS) >= 13


def test_no_circuit_net_lacks_a_wire_load():
    assert W.unloaded_nets(circuits_text()) == []


@pytest.mark.parametrize("file, old, new", [
    ("bbpd.sp", "Cw_g1 g1 vss {wires*cwire*cscale}", "Cw_g1 g1 vss {cwire*cscale}"),
    ("dco_stage.sp", "Cw_outp outp vss {2*wires*cwire*cscale}", "Cw_outp outp vss {2*cwire*cscale}"),
    ("dco_core.sp", "Cw_q3 q3 vss {4*wires*cwire*cscale}", "Cw_q3 q3 vss {4*wires*wires*cwire*cscale}"),
    ("div23.sp", "Cw_fa_x1 fa_x1 vss {wires*cwire*cscale}", "Cw_fa_x1 fa_x1 vss {cwire*wires*cscale}"),
    ("refbuf.sp", "Cw_rb rb vss {wires*cwire*cscale}", "Cw_rb rb vss 0.15f"),
    ("phdiv.sp", "Cw_rstb rstb vss {wires*cwire*cscale}", "Cw_rstb rstb vdd {wires*cwire*cscale}"),
    ("dco_stage.sp", "Cbp6a outp mbp6a {3.2597f*cscale}", "Cbp6a outp mbp6a {3.2597f*wires*cscale}"),
    ("dco_stage.sp", "Cx_mbp0 mbp0 vss {0.4974f*cscale}", "Cx_mbp0 mbp0 vss {0.4974f*wires*cscale}"),
])
def test_known_bad_wire_load_fails(file, old, new):
    faults = W.scale_faults(circuits_text({file: [(old, new)]}))
    assert len(faults) == 1, faults


def test_known_bad_pin_load_with_the_scale_fails():
    deck = "Cpin_up up vss {0.5f*wires*cscale}\nCl_out out vss {5f*cscale}\n"
    assert len(W.scale_faults(deck)) == 1
    assert W.scale_faults("Cpin_up up vss {0.5f*cscale}\n") == []


@pytest.mark.parametrize("file, old, new, says", [
    ("bbpd.sp", "Cw_g1 g1 vss {wires*cwire*cscale}\n", "", "internal net g1 has no wire load"),
    ("syncdiv.sp", "Cw_tq tq vss {2*wires*cwire*cscale}", "Cx_tq tq vss {0.3f*cscale}",
     "internal net tq has no wire load"),
    ("bbpd.sp", "* Wire-loaded ports: up upb", "* Wire-loaded ports: up",
     "port upb carries a wire load that the header does not state"),
    ("div16.sp", "* Wire-loaded ports: fb fbb", "* Wire-loaded ports: ck fb fbb",
     "port ck is stated wire-loaded but has no wire load"),
    ("dco_stage.sp", "Cw_outn outn vss {2*wires*cwire*cscale}\n", "",
     "dco_stage: port outn is stated wire-loaded but has no wire load"),
])
def test_known_bad_net_without_wire_load_fails(file, old, new, says):
    found = W.unloaded_nets(circuits_text({file: [(old, new)]}))
    assert any(says in x for x in found), found


def test_a_parent_net_loaded_in_no_child_fails():
    """dco_core's ring nodes p(k) are loaded in dco_stage (on its outputs, through dco_ring):
    without the stage's statement and load on outn, dco_ring's p4..p7 and dco_core lose it."""
    found = W.unloaded_nets(circuits_text({"dco_stage.sp": [
        ("Cw_outn outn vss {2*wires*cwire*cscale}\n", ""),
        ("* Wire-loaded ports: outp outn", "* Wire-loaded ports: outp")]}))
    assert any(x.startswith("dco_ring: port p4 is stated") for x in found), found
    assert any(x.startswith("dco_core: internal net p4 has no wire load") for x in found), found


def test_a_circuit_without_its_statement_fails():
    text = circuits_text({"outbuf.sp": [("* Wire-loaded ports: none\n", "")]})
    with pytest.raises(W.WireLoadError, match="outbuf"):
        W.unloaded_nets(text)
    with pytest.raises(W.WireLoadError, match="does not have"):
        W.stated_ports(circuits_text({"outbuf.sp": [("Wire-loaded ports: none",
                                                     "Wire-loaded ports: mid2")]}))


def test_garbled_netlists_fail():
    with pytest.raises(W.WireLoadError):
        W.elements(".subckt a x vss\nCw_x x vss {wires*cwire*cscale}\n")      # no .ends
    with pytest.raises(W.WireLoadError):
        W.unloaded_nets("* Wire-loaded ports: none\n.subckt a x vss\nKk x y 1\n.ends\n")
    with pytest.raises(W.WireLoadError, match="not in the circuits"):
        W.unloaded_nets("* Wire-loaded ports: none\n.subckt a x vss\nXb x vss nocell\n.ends\n")


def test_multiple_known_answers():
    assert W.multiple("{wires*cwire*cscale}") == 1.0
    assert W.multiple("{8*wires*cwire*cscale}") == 8.0
    assert W.multiple("{2.5*wires*cwire*cscale}") == 2.5
    for bad in ("{cwire*cscale}", "{2*cwire*cscale}", "{wires*cwire}", "{cwire*wires*cscale}",
                "{wires*2*cwire*cscale}", "0.15f", "{wires*cwire*cscale*2}"):
        assert W.multiple(bad) is None, bad


def test_evaluate_known_answers():
    p = {"cwire": 0.15e-15, "cscale": 1.15, "wires": 2.0, "vdd": 0.7}
    assert W.evaluate("{4*wires*cwire*cscale}", p) == 4 * 2.0 * 0.15e-15 * 1.15
    assert W.evaluate("{0.5f*cscale}", p) == 0.5e-15 * 1.15
    assert W.evaluate("10f", p) == pytest.approx(10e-15, rel=1e-15)
    assert W.evaluate("{1meg*2}", p) == 2e6
    assert W.evaluate("{vdd/2}", p) == 0.35
    with pytest.raises(W.WireLoadError, match="not defined"):
        W.evaluate("{wires*cwire*cscale}", {"cwire": 1e-16, "cscale": 1.0})
    for bad in ("{cwire*}", "{cwire**2}", "{cwire;}", "{}"):
        with pytest.raises(W.WireLoadError):
            W.evaluate(bad, p)


# ------------------------------------------------------------------------------------------
# the decks the benches write

def test_the_catalog_covers_every_signed_off_bench(decks):
    assert tuple(decks) == deck_catalog.NAMES
    for made_by in ("benches/dco_deck.py", "benches/asrota_bench/blocks.py",
                    "benches/divider.py", "benches/loop.py", "benches/power.py"):
        assert any(f"made by {made_by}" in d for d in decks.values()), made_by


def test_every_deck_wire_load_carries_the_scale(decks):
    for name, deck in decks.items():
        assert W.scale_faults(deck) == [], name
        assert len(W.wire_loads(deck)) >= 10, name
        assert len(re.findall(r"^\.param\s+wires\b", deck, re.M | re.I)) == 1, name
        assert re.search(r"^\.param wires=1$", deck, re.M), name


def test_known_bad_deck_fails(decks):
    bad = decks["loop"].replace("Cw_up up vss {wires*cwire*cscale}", "Cw_up up vss {cwire*cscale}")
    assert bad != decks["loop"]
    assert [x for x in W.scale_faults(bad) if "Cw_up up" in x]
    bad = decks["power"].replace("Cw_clk_4g clk_4g vss {8*wires*cwire*cscale}",
                                 "Cw_clk_4g clk_4g vss {16*cwire*cscale}")
    assert len(W.scale_faults(bad)) == 1
    without = re.sub(r"^\.param wires=1\n", "", decks["divider"], flags=re.M)
    assert without != decks["divider"]
    with pytest.raises(W.WireLoadError, match="wires is not defined"):
        W.capacitor_values(without, ROOT)


def test_scale_one_is_the_stated_loads_and_two_doubles_only_the_wire_loads(decks):
    """At wires = 1 every wire load evaluates, to the bit, to what its value gave before the
    scale ({K*cwire*cscale}); at 2 every wire load is exactly twice that and every other
    capacitor (pin, output, device) is unchanged."""
    for name, deck in decks.items():
        full = W.with_includes(deck, ROOT)
        params = W.deck_params(full)
        assert params["wires"] == 1.0, name
        one = W.capacitor_values(deck, ROOT)
        two = W.capacitor_values(deck, ROOT, {"wires": 2.0})
        wires = {}
        for cell, cap, _, _, value in W.wire_loads(full):
            wires[(cell, cap.lower())] = value
        assert wires, name
        for key, (_, _, c1) in one.items():
            c2 = two[key][2]
            if key in wires:
                stated = W.evaluate(wires[key].replace("wires*", ""), params)
                assert c1 == stated, (name, key)
                assert c2 == 2 * c1, (name, key)
            else:
                assert c2 == c1, (name, key)


def _ngspice_capacitances(deck: str, folder: Path, tag: str) -> list[float]:
    """Every capacitor instance's capacitance as ngspice evaluates it (show c), in its order."""
    text = re.sub(r"^\.control.*?^\.endc[^\n]*\n?", "", deck, flags=re.M | re.S)
    text = re.sub(r"^(\.tran|\.op|\.noise|A\S*|\.model asrota_logic|\.model abr|\.model dbr)\b.*$",
                  "", text, flags=re.M)
    text = re.sub(r"^\.end\s*$", "", text, flags=re.M)
    text += "\n.control\nshow c : capacitance\nquit\n.endc\n.end\n"
    log = spice.run(text, folder / tag, "show")
    values, names = [], None
    for line in log.read_text().splitlines():
        f = line.split()
        if f[:1] == ["device"]:
            names = f[1:]
        elif f[:1] == ["capacitance"]:
            if names is None or len(f) - 1 != len(names):
                raise AssertionError(f"{tag}: a capacitance line without its devices: {line}")
            values += [float(x) for x in f[1:]]
            names = None
    return values


def test_ngspice_reads_the_scale(decks, tmp_path):
    """ngspice's own values (show c) of every capacitor instance of each deck: at wires = 1 the
    same multiset as the Python reading of the flattened deck, and at wires = 2 each wire-load
    instance (and only those) doubled."""
    for name, deck in decks.items():
        flat = W.flat_capacitors(W.with_includes(deck, ROOT))
        params = W.deck_params(W.with_includes(deck, ROOT))
        want = sorted(W.evaluate(v, params) for _, _, v in flat)
        n_wire = sum(1 for _, w, _ in flat if w)
        one = _ngspice_capacitances(deck, tmp_path, f"{name}_1")
        two = _ngspice_capacitances(re.sub(r"^\.param wires=1$", ".param wires=2", deck,
                                           flags=re.M), tmp_path, f"{name}_2")
        assert len(one) == len(two) == len(flat), name
        assert sorted(one) == pytest.approx(want, rel=1e-6, abs=0), name
        doubled = [b == pytest.approx(2 * a, rel=1e-9, abs=0) for a, b in zip(one, two)]
        same = [b == pytest.approx(a, rel=1e-9, abs=0) for a, b in zip(one, two)]
        assert all(d or s for d, s in zip(doubled, same)), name
        assert sum(doubled) == n_wire, name


def test_a_deck_without_the_scale_stops_ngspice(tmp_path):
    """A circuit with wire loads in a deck that does not define wires: ngspice fails (never a
    silent 1); the same deck with the header's definition runs."""
    header = spice.header_text()
    deck = (f"* refbuf alone\nHEADER\n{(ROOT / 'circuits' / 'refbuf.sp').read_text()}\n"
            "Vdd vdd 0 {vdd}\nVss vss 0 0\nVin in 0 0\nXr in out vdd vss refbuf\n"
            ".control\nop\nprint v(out)\nquit\n.endc\n.end\n")
    spice.run(deck.replace("HEADER", header), tmp_path / "with", "deck")
    without = re.sub(r"^\.param wires=\S+\n", "", header, flags=re.M)
    assert without != header
    with pytest.raises(spice.SimError):
        spice.run(deck.replace("HEADER", without), tmp_path / "without", "deck")
    assert "Undefined parameter [wires]" in (tmp_path / "without" / "deck.log").read_text()


# ------------------------------------------------------------------------------------------
# the scale's one place: spice.header_text and the benches' --wires

def test_wires_value():
    assert spice.wires_value("2") == 2.0 and spice.wires_value("1.5") == 1.5
    for bad in ("0", "-1", "nan", "inf", "abc", "", None):
        with pytest.raises(ValueError):
            spice.wires_value(bad)


def test_header_defines_the_scale_once(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "_WIRES", None)
    for var in ("SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(var, raising=False)
    assert spice.wires() == 1.0
    assert re.findall(r"^\.param wires=.*$", spice.header_text(), re.M) == [".param wires=1"]
    spice.set_wires("2")
    h = spice.header_text(seed=4)
    assert re.findall(r"^\.param wires=.*$", h, re.M) == [".param wires=2"]
    assert h.endswith(".option seed=4\n")
    # signoff's header: the scale is added once, after it
    path = tmp_path / "header.sp"
    path.write_text("* tt\n.param vdd=0.7\n.param cscale=1\n.param cwire=1.5e-16")
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    assert spice.header_text().endswith(".param cwire=1.5e-16\n.param wires=2\n")
    path.write_text("* tt\n.param wires=1\n")
    with pytest.raises(spice.SimError, match="already defines wires"):
        spice.header_text()


def test_under_signoff_a_bench_must_give_the_scale(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "_WIRES", None)
    path = tmp_path / "header.sp"
    path.write_text("* tt\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    with pytest.raises(spice.SimError, match="--wires"):
        spice.header_text()
    spice.set_wires(2)
    assert spice.wires() == 2.0


def _load(rel: str):
    spec = importlib.util.spec_from_file_location("wires_" + Path(rel).stem, ROOT / rel)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.mark.parametrize("bench", sorted(SIGNED_OFF))
def test_signed_off_bench_needs_wires(bench, monkeypatch, capsys):
    """Each signed-off bench that writes decks stops on its command line (before any run)
    when --wires is missing or not a number above 0."""
    monkeypatch.setattr(spice, "_WIRES", None)
    mod = _load(SIGNED_OFF[bench])
    base = ["--band", "48", "--fine", "16"] if bench == "loop" else []
    for argv in (base, base + ["--wires", "0"], base + ["--wires", "two"]):
        with pytest.raises(SystemExit) as stop:
            mod.main(argv)
        assert stop.value.code == 2, (bench, argv)
    assert "--wires" in capsys.readouterr().err


def test_configuration_passes_the_scale_to_every_bench_with_decks():
    cfg = tomllib.loads((ROOT / "signoff" / "asrota.toml").read_text())
    assert cfg["vars"] == {"wires": "1"}
    assert cfg["name"] == "asrota-w$wires"
    benches = {b["name"]: b for b in cfg["bench"]}
    assert set(SIGNED_OFF) | {"logic", "flow"} == set(benches)   # no decks: no --wires
    for name, b in benches.items():
        has = b["command"].endswith(" --wires $wires")
        assert has == (name in SIGNED_OFF), name
        assert has == bool(b.get("cell")), name
