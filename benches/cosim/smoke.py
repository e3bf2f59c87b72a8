"""Smoke test of the d_cosim model of Asrota's logic (bench-only, never signed off).

Runs benches/cosim/smoke.sp in build/cosim/smoke/ against build/cosim/asrota_cosim.so and
checks what the start-up sequencer and the filter must do:
  * CTRL is written at the falling clk_ref edge at 14 ns (cycle 0, edge +0) with enable and
    the preset start (0x0005: no band search, the start the transistor loop bench uses);
    div_rstb rises at +2 (22 ns) while the ring is parked, en_dco one edge later at +3
    (26 ns); div_rstb falls at +5 (34 ns) and rises at +6 (38 ns), the preset start's aligned
    restart of the divider with the ring running, and the loop closes at +6;
  * the fine thermometer holds the preset (16 units) until the loop closes, drops by the
    proportional kick at the first update (+7, 42 ns), and moves the right way: with up = 1
    (DCO must speed up) it unloads units, with up = 0 it loads them; the counts are the
    filter's exact values for the acquisition gains written at cycles 1 and 2 (GAINACQ KP 64,
    KI 64 with SCHED's scheduling off: kick 4 units, integral step 1/4 unit; the gear stays
    at acquisition until the first lock): 12 units after the first kick; 40 updates with
    up = 1, 42 to 198 ns: 2 units (word 6.0 less the kick); 50 more with up = 0: 22 units
  * the thermometer's ones sit at the bottom (fine1 set and fine2 clear at 2 units, fine21
    and fine22 at 22: both sides of the wrapper's two output ports);
  * band is the preset (64); fc is 0x05 until the register write at cycle 60, then 0x38:
    fc changes at that write's edge (254 ns) and fc_req rises one edge later (258 ns), once;
  * locked stays 0 while up never changes and rises once up toggles every cycle (claimed by
    LOCKCLAIM's reset windows, 16 cycles with 3 transitions; LOCKWIN, written 16 / 4, loses
    lock); lol and ovf stay 0;
  * the write timed from the lock flag (cycle field 0x8004): fc returns to 0x05 at the fourth
    falling edge after the one at which locked rose, 16 ns after the flag.
Exit status non-zero on any miss.  Usage: python3 benches/cosim/smoke.py
"""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from asrota_bench import spice  # noqa: E402

SO = ROOT / "build" / "cosim" / "asrota_cosim.so"
RUN = ROOT / "build" / "cosim" / "smoke"
VDD = 0.7
# cycle[15:0] addr[7:0] data[15:0]: enable with the preset start at cycle 0, acquisition gains
# KP = KI = 64 and gain scheduling off at cycles 1 and 2 (before the loop closes at cycle 6),
# the lock window of 16 with M = 4 at cycle 3, ratio 24 (fc 0x38) at cycle 60,
# and, timed from the lock flag (cycle 0x8000 + 4: the fourth falling edge after the one at
# which `locked` rose), ratio 3 (fc 0x05) again
REGS = ("// cycle addr data\n0000000005\n0000094040\n00000A0100\n0003030410\n003C010038\n"
        "8004010005\n")

NAMES = ["t_en", "t_rstb", "t_rstb_low", "t_rstb2", "fine_0", "fine_40", "fine_43", "fine_199", "fine_399", "f1_199", "f2_199", "f21_399", "f22_399", "band_100",
         "fc_200", "fc_300", "t_fc5", "t_req", "req_max", "locked_399", "t_lock", "t_fc5_back", "lol_max",
         "ovf_max"]


def main() -> int:
    if not SO.exists():
        print(f"smoke: {SO} is missing: run benches/cosim/build.sh first")
        return 1
    if RUN.exists():
        shutil.rmtree(RUN)
    RUN.mkdir(parents=True)
    (RUN / "cosim_regs.hex").write_text(REGS)
    deck = (ROOT / "benches" / "cosim" / "smoke.sp").read_text()
    try:
        log = spice.run(deck, RUN, name="smoke")
        m = spice.read_meas(log, NAMES)
    except spice.SimError as exc:
        print(f"smoke: simulation failed: {exc}")
        return 1
    checks = [
        ("div_rstb rises at 22 ns (+2)", abs(m["t_rstb"] - 22.0e-9) < 0.1e-9),
        ("en_dco rises at 26 ns (+3)", abs(m["t_en"] - 26.0e-9) < 0.1e-9),
        ("div_rstb falls at 34 ns (+5)", abs(m["t_rstb_low"] - 34.0e-9) < 0.1e-9),
        ("div_rstb rises again at 38 ns (+6)", abs(m["t_rstb2"] - 38.0e-9) < 0.1e-9),
        ("fine = 16 after reset", abs(m["fine_0"] - 16) < 0.01),
        ("fine = 16 before the first update", abs(m["fine_40"] - 16) < 0.01),
        ("fine = 12 after the first kick at 42 ns (up = 1)", abs(m["fine_43"] - 12) < 0.01),
        ("fine = 2 after 40 updates with up = 1", abs(m["fine_199"] - 2) < 0.01),
        ("fine = 22 after 50 more with up = 0", abs(m["fine_399"] - 22) < 0.01),
        ("thermometer in place at 2: fine1 = 1, fine2 = 0",
         m["f1_199"] > VDD / 2 and m["f2_199"] < VDD / 2),
        ("thermometer in place at 22: fine21 = 1, fine22 = 0",
         m["f21_399"] > VDD / 2 and m["f22_399"] < VDD / 2),
        ("band = 64 (preset)", abs(m["band_100"] - 64) < 0.01),
        ("fc = 0x05 before the write", abs(m["fc_200"] - 5) < 0.01),
        ("fc = 0x38 after the write", abs(m["fc_300"] - 0x38) < 0.01),
        ("fc changes at the write's edge, 254 ns", abs(m["t_fc5"] - 254.0e-9) < 0.1e-9),
        ("fc_req rises one edge later, 258 ns", abs(m["t_req"] - 258.0e-9) < 0.1e-9),
        ("fc_req high after it", m["req_max"] > VDD / 2),
        ("not locked while up is constant", m["locked_399"] < VDD / 2),
        ("locked once up toggles", 420e-9 < m["t_lock"] < 600e-9),
        ("the write timed from the lock flag: fc back to 0x05 four edges after it rose",
         abs(m["t_fc5_back"] - m["t_lock"] - 4 * 4e-9) < 0.1e-9),
        ("lol stays 0", m["lol_max"] < VDD / 2),
        ("ovf stays 0", m["ovf_max"] < VDD / 2),
    ]
    for name in NAMES:
        print(f"{name} = {m[name]:.6g}")
    bad = [text for text, ok in checks if not ok]
    for text, ok in checks:
        print(f"{'pass' if ok else 'MISS'}: {text}")
    print(f"smoke: {len(checks) - len(bad)} of {len(checks)} checks pass")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
