"""Every kind of deck that the benches and the design scripts write, built by their own deck
functions at a fixed code, corner (tt_0p70_25c, outside signoff) and schedule, without running
ngspice: for the wire-load checks (tests/test_wire_loads.py).  Each deck's wire loads and
capacitors do not depend on the codes or times chosen here, only on which deck function made it.

    python3 tests/deck_catalog.py OUT_DIR    writes each deck to OUT_DIR/<name>.sp

Decks (name: the function that makes it, the bench or script that runs it):
  dco_nominal, dco_mismatch     benches/dco_deck.py deck (bench dco; sizing/size_dco.py,
                                benches/step_check.py and benches/ring_start.py build on it)
  ring_start_park               benches/ring_start.py build (design run)
  blocks_dco                    asrota_bench.blocks.dco_deck (benches model and loop, power's
                                and divider's lock codes)
  blocks_detector               asrota_bench.blocks.detector_deck (benches model and loop)
  blocks_detector_candidate     the same with sizing/size_bbpd.py's candidate cell
  blocks_noise, blocks_edge_noise   asrota_bench.blocks noise_deck, edge_noise_deck (bench model)
  divider                       benches/divider.py deck (bench divider)
  loop                          benches/loop.py deck (bench loop)
  power                         benches/power.py deck (bench power)
  bbpd_char, bbpd_char_mismatch benches/blocks/bbpd_char.py deck (design run)
  div16_char                    benches/blocks/div16_char.py deck (design run)
  phdiv_start                   benches/blocks/phdiv_start.py deck (design run)
  size_div16                    sizing/size_div16.py bench_deck with a candidate cell
  size_phdiv, size_phdiv_mismatch   sizing/size_phdiv.py deck
  size_phdiv_reset              sizing/size_phdiv.py deck with the --reset pulses
  sync_tau, sync_tau_slave      benches/blocks/sync_tau.py deck (design run; S1's master, slave)
  kit_ring                      sizing/kit_sweep.py ring_deck (the kit tables' ring check)
"""
from __future__ import annotations

import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NAMES = ("dco_nominal", "dco_mismatch", "ring_start_park", "blocks_dco", "blocks_detector",
         "blocks_detector_candidate", "blocks_noise", "blocks_edge_noise", "divider", "loop",
         "power", "bbpd_char", "bbpd_char_mismatch", "div16_char", "phdiv_start", "size_div16",
         "size_phdiv", "size_phdiv_mismatch", "size_phdiv_reset", "sync_tau", "sync_tau_slave",
         "kit_ring")
BAND, FINE = 48, 16


def _paths() -> None:
    for sub in ("benches", "benches/blocks", "benches/cosim", "sizing"):
        path = str(ROOT / sub)
        if path not in sys.path:
            sys.path.insert(0, path)


def _load(rel: str, name: str):
    """A script as a module of its own name (benches/model.py is not the model package)."""
    spec = importlib.util.spec_from_file_location(name, ROOT / rel)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def decks() -> dict[str, str]:
    """{name: deck text} of every deck in NAMES, at the typical corner outside signoff."""
    for var in [v for v in os.environ if v.startswith("SIGNOFF_")]:
        os.environ.pop(var)
    _paths()
    from asrota_bench import blocks, spice
    out = {}
    header = spice.header_text()
    netlist = spice.leaf_netlist_text()
    nominal = spice.merge_parallel(netlist)

    dco_deck = _load("benches/dco_deck.py", "catalog_dco_deck")
    sched = [(0.0, BAND, FINE, 0), (1e-9, BAND + 1, 0, 0)]
    out["dco_nominal"] = dco_deck.deck(header, nominal, dco_deck.parents_inline(), sched,
                                       2e-9, 5e-12)
    out["dco_mismatch"] = dco_deck.deck(spice.header_text(seed=3), netlist,
                                        dco_deck.parents_inline(), sched[:1], 2e-9, 2.5e-12,
                                        with_mismatch=True)
    ring_start = _load("benches/ring_start.py", "catalog_ring_start")
    out["ring_start_park"] = ring_start.build("park", BAND, None, "tt", netlist, nominal)[0]

    out["blocks_dco"] = blocks.dco_deck([(0.0, BAND, FINE, 0), (1e-9, BAND, FINE + 1, 0)], 2e-9)
    tests = [(True, 0.0), (False, 2e-12)]
    out["blocks_detector"] = blocks.detector_deck(tests)
    size_bbpd = _load("sizing/size_bbpd.py", "catalog_size_bbpd")
    out["blocks_detector_candidate"] = blocks.detector_deck(
        tests, bbpd=size_bbpd.bbpd_text(size_bbpd.BASE))
    out["blocks_noise"] = blocks.noise_deck([(0.1, 0.6, 0.1, 0.6)], BAND, FINE)
    out["blocks_edge_noise"] = blocks.edge_noise_deck()

    divider = _load("benches/divider.py", "catalog_divider")
    dsched, t_stop = divider.schedule(divider.chains()[0], 250e-12, 5e-9)
    out["divider"] = divider.deck(dsched, t_stop, {"band": BAND, "fine": FINE,
                                                   "source": "deck catalog"})
    loop = _load("benches/loop.py", "catalog_loop")
    out["loop"] = loop.deck(spice.header_text(), 10e-9)
    power = _load("benches/power.py", "catalog_power")
    out["power"] = power.deck(spice.header_text(), BAND, FINE, 10e-9)

    bbpd_char = _load("benches/blocks/bbpd_char.py", "catalog_bbpd_char")
    out["bbpd_char"] = bbpd_char.deck(5e-12, True)
    out["bbpd_char_mismatch"] = bbpd_char.deck(5e-12, False, seed=2)
    div16_char = _load("benches/blocks/div16_char.py", "catalog_div16_char")
    out["div16_char"] = div16_char.deck(4e9, 0.3e-9)
    phdiv_start = _load("benches/blocks/phdiv_start.py", "catalog_phdiv_start")
    out["phdiv_start"] = phdiv_start.deck(BAND, 15, 0x05, False, "loop", 40e-9)

    size_div16 = _load("sizing/size_div16.py", "catalog_size_div16")
    cell = size_div16.div16_text(*size_div16.CANDIDATES["min"])
    out["size_div16"] = size_div16.bench_deck(cell, 4e9)[0]
    size_phdiv = _load("sizing/size_phdiv.py", "catalog_size_phdiv")
    out["size_phdiv"] = size_phdiv.deck(spice.header_text(), 0x05)[0]
    out["size_phdiv_mismatch"] = size_phdiv.deck(spice.header_text(seed=1), 0x05,
                                                 mismatch=True)[0]
    pulses, t_stop = size_phdiv.reset_schedule(0x05)
    out["size_phdiv_reset"] = size_phdiv.deck(spice.header_text(), 0x05, t_stop=t_stop,
                                              pulses=[(a, b) for a, b, _ in pulses])[0]
    sync_tau = _load("benches/blocks/sync_tau.py", "catalog_sync_tau")
    offs = [k * 1e-12 for k in range(-4, 4)]
    out["sync_tau"] = sync_tau.deck(spice.header_text(), offs, "rise")[0]
    out["sync_tau_slave"] = sync_tau.deck(spice.header_text(), offs, "rise", "slave")[0]
    kit_sweep = _load("sizing/kit_sweep.py", "catalog_kit_sweep")
    out["kit_ring"] = kit_sweep.ring_deck(True)
    if tuple(out) != NAMES:
        raise RuntimeError(f"catalog built {list(out)}, expected {list(NAMES)}")
    return out


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tests/deck_catalog.py OUT_DIR")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in decks().items():
        (folder / f"{name}.sp").write_text(text)
        print(f"{name}: {len(text.splitlines())} lines")
