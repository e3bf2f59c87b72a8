"""The logic's Python twin (model/logic_twin.py) against the RTL (rtl/, Icarus), every output at
every falling reference edge.

The stimulus is made by closing the twin around a small ideal loop (a DCO whose period is
linear in band and fine units, the divide-by-16 with its aligned restart, a sampling
detector) with fixed seeds, and adding scripted register writes and stretches of random
decisions.  It walks through: band search from enable and lock, a frequency step beyond the
fine range after lock (the integrator pins: ovf, loss of lock), the sticky lol cleared by a
write, a restart from the presets, open-loop writes of the band and the fine word, gain and
scheduling writes, a target below and one above the DCO's range (ovf from the search),
random decisions with random writes, and a dead ring (latched: no feedback edge, so up = 1
every cycle) at a search start and at a preset start, once (one retry, then lock) and for good
(ovf after SEARCH.R retries), and a standby of a locked loop whose wake locks again, then one
in which the DCO's period steps by 12 ps, whose wake falls back to a band search.  The plant gives the feedback's rising edges of each cycle too
(fb, 0 while the divider is held or the ring dead); the random stretch adds cycles of none or
two or three (slips).  The recorded (up, fb, write) sequence then drives the RTL under Icarus
(fb as pulses after the rising reference edge) and a fresh twin; every output (en_dco,
div_rstb, band, fine[31:0] bit by bit against the register map's thermometer, dsm, fc,
fc_req, locked, lol, ovf, the sequencer state and the fine word) and reg_rdata at all 16
addresses must agree at every edge.  A tool that is missing fails the test.

Known answers (end of the file), written from the RTL's documented equations and run on the
RTL and the twin: the gear's stages (a step at every second change of up after the claim)
and the lock flag at their end, the thermometer, the fc handshake, the frequency check;
the lock claim from acquisition (claim windows with exactly LOCKCLAIM.M transitions, and one
with M - 1), the lock window at its threshold both ways (M/2 transitions hold the lock, fewer
lose it); and five of loss of lock and the gear, each also run on copies of the RTL and the
twin with a deliberate test bug (tests/faults/logic_slips/*.patch), where it must fail: a slow
ramp tracked until the fine word pins at 32.0 (ovf at the 16th clamped update, lol the edge
after), a lock dropped by ovf (lol the edge after), a beat whose slips leave a window free now
and then (never locked, lol at the first window with a slip), the gear stepping on after a lost
claim, and a wake's gear (the integral gain at GAIN.KI at every stage) followed by a restart
whose claim stages the integral gain again.
Standby (the end of the file): the entry and the wake with the codes, the gear and the
modulator kept, fc through it, the fallbacks (claim windows, pin), STATUS.fallback's clears,
standby outside RUN, disable, restart and open-loop writes in standby, a ring that stops after
a wake (retried, then the watch's fallback after its claim windows).
"""
from __future__ import annotations

import math
import random
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.logic_twin import RST_SYNC, AsrotaLogic  # noqa: E402

RTL = [ROOT / "rtl" / f for f in ("pi_filter.sv", "dsm.sv", "fb_count.sv", "lock_detect.sv",
                                  "band_search.sv", "sequencer.sv", "regs.sv", "asrota_ctrl.sv")]
WORK = ROOT / "build" / "rtl" / "twin"
FIELDS = ("en_dco", "div_rstb", "band", "fine", "dsm", "fc", "fc_req", "locked", "lol", "ovf",
          "state", "word", "kp_f", "ki_f", "integ", "acc") + tuple(f"rdata{a:X}" for a in range(16))

TB = r"""
`timescale 1ps/1ps
module tb_twin;
    logic rst_n;
    logic clk_ref = 1'b1, up = 1'b0, reg_we = 1'b0, fb = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [15:0] reg_wdata = 16'h0;
    wire en_dco, div_rstb, dsm, fc_req, locked, lol, ovf;
    wire [6:0] band;
    wire [31:0] fine;
    wire [5:0] fc;
    wire [15:0] reg_rdata;
    integer fd, n, u, nf, we, a, d, k;
    logic [15:0] rd [16];

    asrota_ctrl dut (.clk_ref, .rst_n, .up, .fb, .en_dco, .div_rstb, .band, .fine, .dsm, .fc,
                     .fc_req, .locked, .lol, .ovf, .reg_addr, .reg_wdata, .reg_we, .reg_rdata);

    initial begin
        // rst_n released between two edges; the stimulus's first rows are the reset
        // synchroniser's RST_SYNC edges (rtl_trace's sync_rows), still in reset
        rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        fd = $fopen("stim.txt", "r");
        if (fd == 0) begin $display("no stim.txt"); $finish; end
        k = 0;
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%d %d %d %d %d\n", u, nf, we, a, d);
            if (n == 5) begin
                // the cycle's feedback edges (fb rising nf times after the rising reference
                // edge), inputs set up in the high phase, the falling edge, outputs read after
                // it: every port bit, and reg_rdata at all 16 addresses
                for (int i = 0; i < nf; i++) begin #60 fb = 1'b1; #60 fb = 1'b0; end
                #(1000 - 120 * nf) up = u[0]; reg_we = we[0]; reg_addr = a[3:0];
                reg_wdata = d[15:0];
                #1000 clk_ref = 1'b0;
                #1000 reg_we = 1'b0;
                for (int i = 0; i < 16; i++) begin reg_addr = i[3:0]; #1 rd[i] = reg_rdata; end
                $display("O %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                         k, en_dco, div_rstb, band, fine, dsm, fc, fc_req, locked, lol, ovf,
                         dut.state, dut.word_q, dut.kp_f, dut.ki_f, dut.u_pi.integ_q, dut.u_dsm.acc,
                         rd[0], rd[1], rd[2], rd[3], rd[4], rd[5], rd[6],
                         rd[7], rd[8], rd[9], rd[10], rd[11], rd[12], rd[13], rd[14], rd[15]);
                #984 clk_ref = 1'b1;
                k++;
            end
        end
        $display("cycles = %0d", k);
        $finish;
    end
endmodule
"""


class ToolError(RuntimeError):
    pass


# cycles a band search from its start to the closed loop may take in the stimulus: nine
# steps of a restart (two edges) and at most SEARCH.W = 16 decisions each, with room
SEARCH_BOUND = 9 * (2 + 16) + 20


# ---- stimulus: the twin closed around a small ideal loop ------------------------------------
class Plant:
    """Ideal DCO (period t0 + band db + units df, s), divide-by-16 counting DCO edges after the
    divider's release (fb rises at the 8th, 24th, ... edge), sampling detector with Gaussian
    noise; stepped one reference cycle at a time like the model's loop."""

    T_REF = 4e-9

    def __init__(self, t0, db, df, rng):
        self.t0, self.db, self.df, self.rng = t0, db, df, rng
        self.running = self.released = False
        self.next_edge = 0.0
        self.period = 250e-12
        self.count = 0
        self.rises = []
        self.k = 0
        self.dead_starts = 0       # starts of the ring that latch (no edge while en_dco is high)
        self.latched = False
        self.pending = []          # feedback rises not yet counted at a falling edge
        self.fb = 0                # feedback rises of the last cycle, up to its falling edge

    def decide(self):
        t_r = self.k * self.T_REF
        t_f = t_r + self.T_REF / 2
        if self.running and not self.latched:
            while self.next_edge <= t_f:
                if self.released:
                    self.count += 1
                    if self.count % 16 == 8:
                        self.rises.append(self.next_edge + 20e-12)
                        self.pending.append(self.next_edge + 20e-12)
                self.next_edge += self.period
        self.fb = sum(1 for t in self.pending if t <= t_f)
        self.pending = [t for t in self.pending if t > t_f]
        best = None
        for r in self.rises[-3:]:
            dt = r - t_r
            if abs(dt) < self.T_REF / 2 and (best is None or abs(dt) < abs(best)):
                best = dt
        if best is None:
            up = 1
            if self.released and self.rises and self.rises[-1] <= t_r:
                up = 0 if t_r - self.rises[-1] < 8 * self.period else 1
            return up
        return 1 if best + 1e-12 * self.rng.gauss(0, 1) > 0 else 0

    def codes(self, out):
        t_f = self.k * self.T_REF + self.T_REF / 2
        new = self.t0 + out.band * self.db + (out.fine + out.dsm / 2) * self.df
        if not out.div_rstb:
            self.released, self.count = False, 0
            self.rises.clear()
            self.pending.clear()
        elif not self.released:
            self.released, self.count = True, 0
        if out.en_dco and not self.running:
            self.running, self.period = True, new
            self.next_edge = t_f + 0.5 * new
            self.latched = self.dead_starts > 0
            self.dead_starts = max(0, self.dead_starts - 1)
        elif out.en_dco:
            self.next_edge = t_f + (self.next_edge - t_f) * new / self.period
            self.period = new
        elif self.running:
            self.running = False
        self.k += 1


def make_stimulus(seed: int = 7):
    """(up, fb, write or None) per cycle, with the scripted events of the module docstring
    (fb: the feedback's rising edges in the cycle)."""
    rng = random.Random(seed)
    twin = AsrotaLogic()
    stim = []
    T = 250e-12

    def plant_for(lock_band, lock_fine, db=2.7e-12, df=0.12e-12):
        return Plant(T - lock_band * db - lock_fine * df, db, df, rng)

    def closed(plant, n, writes=None):
        writes = dict(writes or {})
        for i in range(n):
            up = plant.decide()
            w = writes.get(i)
            if w is not None:
                twin.write(*w)
            out = twin.clock(up, plant.fb)
            stim.append((up, plant.fb, w))
            plant.codes(out)

    # 1. search from enable, lock (target band 47, fine 17)
    p = plant_for(47, 17)
    closed(p, 700, {2: (0x0, 0x0001)})
    # 2. a frequency step beyond the fine range after lock: lock is lost (lol)
    p.t0 += 12e-12
    closed(p, 150)
    # 3. clear lol; restart from the presets at band 46, which misses the target by a few
    #    units: the integrator pins at its end (ovf); then from band 47, fine 14.0: lock again
    p.t0 -= 12e-12
    closed(p, 300, {0: (0x6, 0x0002), 2: (0x4, 46), 3: (0x5, 0x1000), 4: (0x0, 0x000D)})
    closed(p, 400, {2: (0x4, 47), 3: (0x5, 0x0E00), 4: (0x0, 0x000D)})
    # 4. open-loop writes: band, fine word; gains and scheduling; back to closed loop
    closed(p, 120, {0: (0x0, 0x0007), 3: (0x7, 46), 5: (0x8, 0x1234), 9: (0x2, 0x3018),
                    11: (0x9, 0xBF60), 13: (0xA, 0x0130), 15: (0xA, 0x0027), 17: (0x3, 0x0308),
                    19: (0x0, 0x0005)})
    # 5. a target faster than band 0 can reach, then slower than band 127: ovf from the search
    p = plant_for(-6, 16)
    closed(p, 400, {0: (0xB, 0x0118), 2: (0x0, 0x0009)})
    p = plant_for(133, 16)
    closed(p, 400, {2: (0x0, 0x0009)})
    # 6. a search, then the detector stuck at up = 1 before any lock: the integrator pins at
    #    0, the band is corrected (band - 1); then stuck at 0: it pins at 32.0, the band goes
    #    back, pins again: ovf
    p = plant_for(47, 17)
    for w in ((0xB, 0x0010), (0x0, 0x0009)):
        twin.write(*w)
        up = p.decide()
        stim.append((up, p.fb, w))
        p.codes(twin.clock(up, p.fb))
    # the search runs its nine steps (each a restart and at most SEARCH.W = 16 decisions, with
    # its settle decisions S = 0) and closes the loop: within SEARCH_BOUND cycles, or the
    # stimulus does not reach what it is for and the test fails here
    seen_search = False
    for _ in range(SEARCH_BOUND):
        if seen_search and twin.state == 4:
            break
        up = p.decide()
        stim.append((up, p.fb, None))
        p.codes(twin.clock(up, p.fb))
        seen_search = seen_search or twin.state == 5
    else:
        raise AssertionError(f"the stimulus's search of step 6 did not close the loop within "
                             f"{SEARCH_BOUND} cycles (state {twin.state})")
    for i in range(320):
        u = 1 if i < 100 else 0        # pin at 0: band - 1; pin at 32.0: back; again: ovf
        twin.clock(u, 1)
        stim.append((u, 1, None))
    # 7. random decisions with random writes (every address), and reset-free restarts
    for i in range(1500):
        up = rng.getrandbits(1) if rng.random() < 0.7 else (i // 7) & 1
        w = None
        if rng.random() < 0.03:
            a = rng.randrange(16)
            d = rng.getrandbits(16)
            if a == 0:
                d = (d & 0xFFF0) | rng.choice((0x1, 0x3, 0x5, 0x9, 0xD, 0x0, 0x7))
            if a == 0xB:
                d &= 0x3F1F        # keep windows short so that many searches run
            w = (a, d)
        # feedback edges: one a cycle, now and then none or two (a slip)
        nf = 1 if rng.random() < 0.9 else rng.choice((0, 2, 3))
        if w is not None:
            twin.write(*w)
        twin.clock(up, nf)
        stim.append((up, nf, w))
    # 8. searches whose decisions come in random runs (1 to 12 long), restarted now and then:
    #    every branch of the run comparison
    twin.write(0x0, 0x0009)
    twin.clock(0, 1)
    stim.append((0, 1, (0x0, 0x0009)))
    up, left = 0, 0
    for i in range(1500):
        if left == 0:
            up, left = 1 - up, rng.randint(1, 12)
        left -= 1
        w = (0x0, 0x0009) if i % 300 == 299 else None
        if w is not None:
            twin.write(*w)
        twin.clock(up, 1)
        stim.append((up, 1, w))
    # 9. a dead ring (latched: no feedback edge, up = 1 every cycle): a search start dead at
    #    its first start, then alive (one retry, lock); dead for good with SEARCH.R = 2 (ovf
    #    after two retries); a preset start dead once (the word pins at 0: one retry, lock);
    #    a preset start dead for good with R = 1 (ovf after the retry)
    p = plant_for(47, 17)
    closed(p, 4, {0: (0x0, 0x0000), 1: (0xB, 0x1010)})      # disabled: the ring parked
    p.dead_starts = 1
    closed(p, 900, {0: (0x0, 0x0001)})
    p.dead_starts = 100
    closed(p, 600, {0: (0xB, 0x2010), 2: (0x0, 0x0009)})
    p.dead_starts = 1
    closed(p, 900, {0: (0xB, 0x1010), 1: (0x4, 47), 2: (0x5, 0x1000), 3: (0x0, 0x000D)})
    p.dead_starts = 100
    closed(p, 500, {2: (0x0, 0x000D)})
    # 10. standby of a locked loop (a search start; CTRL.standby written with enable kept) and
    #     its wake at the stored codes; a second standby in which the DCO's period moves by
    #     12 ps (beyond the fine range): the wake cannot lock, falls back to a band search
    #     (STATUS.fallback) and locks again; a RATIO write in standby.  The lock windows at
    #     their resets (the random writes of 7 left others)
    p = plant_for(47, 17)
    closed(p, 6, {0: (0x0, 0x0000), 1: (0xB, 0x1010), 2: (0xC, 0x0310), 3: (0x3, 0x0440),
                  4: (0x6, 0x0002)})
    closed(p, 700, {0: (0x0, 0x0001)})
    closed(p, 300, {0: (0x0, 0x0011), 20: (0x1, 0x38), 40: (0x0, 0x0001)})
    closed(p, 40, {0: (0x0, 0x0011)})
    p.t0 += 12e-12
    closed(p, 1000, {0: (0x0, 0x0001)})
    return stim


def twin_trace(stim, logic_cls=AsrotaLogic, sync_rows=RST_SYNC):
    """The twin's rows from rst_n's release (reset(synchroniser=True)): `sync_rows` idle rows first
    (no write, up 0, no feedback edge; RST_SYNC: the synchroniser's edges, so the stimulus
    starts at the logic's first edge), then the stimulus; every row returned."""
    twin = logic_cls(synchroniser=True)
    rows = []
    for up, nf, w in [(0, 0, None)] * sync_rows + list(stim):
        if w is not None:
            twin.write(*w)
        o = twin.clock(up, nf)
        rows.append((o.en_dco, o.div_rstb, o.band, o.fine_bits, o.dsm, o.fc, o.fc_req,
                     o.locked, o.lol, o.ovf, o.state, o.word) + twin.gains()
                    + (twin.integ, twin.acc) + tuple(twin.read(a) for a in range(16)))
    return rows


def rtl_trace(stim, sources=None, work=None, sync_rows=RST_SYNC):
    """The RTL's rows for the stimulus under Icarus from rst_n's release, `sync_rows` idle rows
    first (as twin_trace): sources default rtl/ (a patched copy for the slip tests), work
    files in work (default build/rtl/twin)."""
    stim = [(0, 0, None)] * sync_rows + list(stim)
    sources = RTL if sources is None else sources
    work = WORK if work is None else Path(work)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ToolError(f"{tool} is not on PATH")
    work.mkdir(parents=True, exist_ok=True)
    (work / "tb_twin.sv").write_text(TB)
    lines = []
    for up, nf, w in stim:
        we, a, d = (1, w[0], w[1]) if w is not None else (0, 0, 0)
        lines.append(f"{up} {nf} {we} {a} {d}")
    (work / "stim.txt").write_text("\n".join(lines) + "\n")
    comp = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o",
                           str(work / "tb.vvp"), "-s", "tb_twin", str(work / "tb_twin.sv"),
                           *map(str, sources)], capture_output=True, text=True)
    (work / "iverilog.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise ToolError(f"iverilog failed: {comp.stderr.strip()}")
    sim = subprocess.run(["vvp", "-n", str(work / "tb.vvp")], capture_output=True, text=True,
                         cwd=work)
    (work / "vvp.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise ToolError(f"vvp failed: {sim.stderr.strip()}")
    rows = []
    for line in sim.stdout.splitlines():
        if line.startswith("O "):
            v = [int(x) for x in line.split()[1:]]
            if v[0] != len(rows):
                raise ToolError(f"cycle {v[0]} out of order")
            rows.append(tuple(v[1:]))
    if len(rows) != len(stim):
        raise ToolError(f"the RTL gave {len(rows)} cycles for {len(stim)} stimulus lines")
    return rows


def coverage(rows):
    """What the stimulus reached, from the twin's trace."""
    idx = {f: i for i, f in enumerate(FIELDS)}
    col = lambda f: [r[idx[f]] for r in rows]  # noqa: E731
    ovf, lol, locked, state = col("ovf"), col("lol"), col("locked"), col("state")
    return {
        "searches": sum(1 for a, b in zip(state, state[1:]) if a != 5 and b == 5),
        "preset_runs": sum(1 for a, b in zip(state, state[1:]) if a == 7 and b == 4),  # ALIGN -> RUN
        "locks": sum(1 for a, b in zip(locked, locked[1:]) if a == 0 and b == 1),
        "lol_rises": sum(1 for a, b in zip(lol, lol[1:]) if a == 0 and b == 1),
        "ovf_rises": sum(1 for a, b in zip(ovf, ovf[1:]) if a == 0 and b == 1),
        "corrections": sum(1 for a, b in zip(state, state[1:]) if a == 4 and b == 5),
        "retries": sum(1 for a, b in zip(state, state[1:]) if a != 6 and b == 6),
        "standbys": sum(1 for a, b in zip(state, state[1:]) if a == 4 and b == 8),
        "wakes": sum(1 for a, b in zip(state, state[1:]) if a == 9 and b == 2),
        "fallbacks": sum(1 for a, b in zip(col("rdata6"), col("rdata6")[1:])
                         if not a >> 13 & 1 and b >> 13 & 1),
        "bands": len(set(col("band"))),
    }


def test_twin_equals_rtl_every_cycle():
    stim = make_stimulus(7)
    assert len(stim) > 3000
    want = twin_trace(stim)
    cov = coverage(want)
    # the stimulus reaches what it is for: searches, locks, a loss of lock and ovf
    assert cov["searches"] >= 4 and cov["locks"] >= 2 and cov["preset_runs"] >= 2, cov
    assert cov["lol_rises"] >= 1 and cov["ovf_rises"] >= 4 and cov["corrections"] >= 2, cov
    assert cov["retries"] >= 5, cov
    assert cov["standbys"] >= 2 and cov["wakes"] >= 2 and cov["fallbacks"] >= 1, cov
    got = rtl_trace(stim)
    for k, (g, w) in enumerate(zip(got, want)):
        if g != w:
            diff = {f: (gv, wv) for f, gv, wv in zip(FIELDS, g, w) if gv != wv}
            j = k - RST_SYNC                  # the stimulus's row (after the synchroniser's reset rows)
            raise AssertionError(f"cycle {k}: RTL != twin (RTL, twin): {diff}; "
                                 f"stimulus {stim[max(0, j - 3):max(0, j + 1)]}")


def test_twin_lock_and_search_equations():
    """Figures of the twin that follow from its documented equations (not from the RTL)."""
    from model import logic_twin as lt
    # scheduling: KP = 24 at band 47 with B0 = 39: 24 * 86 >> 3 = 258 LSBs (1.008 units)
    assert lt.kick(24, lt.sched_factor(47, 39, 0)) == 258
    assert lt.istep(24, lt.sched_factor(47, 39, 0)) == 16
    assert lt.kick(16, lt.sched_factor(47, 39, 1)) == 256      # off: 16 KP
    assert lt.istep(16, lt.sched_factor(47, 39, 1)) == 16
    # kick's frequency step over corners: F scales as (band + B0)
    assert lt.kick(24, lt.sched_factor(95, 39, 0)) * 54 > lt.kick(24, lt.sched_factor(15, 39, 0)) * 133
    # comparison: an offset run of 2 then a run of 5 of the other value -> the second value
    assert lt.compare(0, 2, 5, 1) == 1 and lt.compare(0, 3, 5, 1) == 0
    assert lt.compare(1, 4, 0, 0) == 1


def test_twin_rejects_a_garbled_write():
    twin = AsrotaLogic()
    for bad in ((16, 0), (0, 1 << 16), (-1, 0)):
        try:
            twin.write(*bad)
        except ValueError:
            continue
        raise AssertionError(f"write{bad} was taken")


if __name__ == "__main__":
    s = make_stimulus(7)
    print(coverage(twin_trace(s)))


# ---- known answers: expectations written from the register map and the RTL's documented
# ---- equations, not from the twin; each scenario runs on the RTL and on the twin ----------
def _both(stim):
    """The scenario's rows on the RTL and on the twin, as dicts of FIELDS per cycle; the two
    must be equal (the twin is bit for bit), and the checks below run on the RTL's rows."""
    want = twin_trace(stim)
    got = rtl_trace(stim)
    assert got == want, "RTL and twin differ on a known-answer scenario"
    return [dict(zip(FIELDS, r)) for r in got[RST_SYNC:]]


def _preset_start_locked(n_after=460):
    """A preset start (BAND 47, FINE 16.0) with up toggling every cycle and one feedback edge
    a cycle: CTRL written at cycle 2 (edge +0), the loop runs from edge +7 (cycle 9); claim
    windows of the reset LOCKCLAIM.W = 16 edges end at cycles 24, 40, 56, ...; two good claim
    windows: the claim after cycle 40; the gear then steps at every second change of up (one a
    cycle here) and the lock flag waits for its end."""
    stim = [(0, 1, (0x4, 47)), (1, 1, (0x5, 0x1000)), (0, 1, (0x0, 0x0005))]
    for k in range(3, 3 + n_after):
        stim.append((k & 1, 1, None))
    return stim


def test_known_gear_stages_and_lock_cycle():
    rows = _both(_preset_start_locked())
    # acquisition gains (GAINACQ reset: KP 192, KI 255) until the claim at cycle 40, then halved
    # at the claim (stage 1) and at every second change of up after it (the edges of cycles
    # 42, 44, 46, 48 and 50, up changing at every edge) down to GAIN's reset (KP 3, KI 4):
    # 192 >> 6 = 3 is GAIN.KP, 255 >> 6 = 3 is under GAIN.KI = 4
    assert (rows[39]["kp_f"], rows[39]["ki_f"]) == (192, 255)
    want = {40: (96, 127), 41: (96, 127), 42: (48, 63), 43: (48, 63), 44: (24, 31),
            46: (12, 15), 48: (6, 7), 49: (6, 7), 50: (3, 4), 51: (3, 4), 462: (3, 4)}
    for k, g in want.items():
        assert (rows[k]["kp_f"], rows[k]["ki_f"]) == g, (k, rows[k]["kp_f"], rows[k]["ki_f"])
    # the lock flag: low through the gear's stages, high from the edge after the one that put
    # the tracking gains in force (cycle 51), and held
    lock = next(k for k, r in enumerate(rows) if r["locked"])
    assert lock == 51, lock
    assert all(r["locked"] == 1 for r in rows[51:])
    assert all(r["lol"] == 0 for r in rows)
    # the reset values of every register, read at all 16 addresses before the first write
    reset = {0x0: 0x0000, 0x1: 0x0005, 0x2: 0x0403, 0x3: 0x0440, 0x4: 0x0040, 0x5: 0x1000,
             0x6: 0x0400, 0x7: 0x0040, 0x8: 0x1000, 0x9: 0xFFC0, 0xA: 0x0027, 0xB: 0x1010,
             0xC: 0x0310}                 # STATUS: fc_busy (bit 10) 1 while div_rstb is low
    first = _both([(0, 0, None)])[0]
    for a in range(16):
        assert first[f"rdata{a:X}"] == reset.get(a, 0), hex(a)


def test_known_fine_thermometer_bits():
    """fine[31:0] against the register map: fine[i] = 1 for i below the word's integer part
    (a reversed thermometer, or a count of ones, fails)."""
    stim = [(0, 0, (0x0, 0x0003)), (0, 0, None), (0, 0, (0x8, 0x0A40)), (0, 0, None),
            (0, 0, (0x8, 0x1F00)), (0, 0, None), (0, 0, (0x8, 0x0100)), (0, 0, None)]
    rows = _both(stim)
    assert rows[2]["word"] == 0x0A40 and rows[2]["fine"] == 0x000003FF     # 10 units
    assert rows[4]["fine"] == 0x7FFFFFFF                                 # 31 units
    assert rows[6]["fine"] == 0x00000001                                 # 1 unit: fine[0]


# CTRL = 0x7 (enable, open loop, preset start) at cycle 0: the sequencer's start (register
# map, start-up sequence): div_rstb rises at +2, falls at +5 (the preset start's aligned
# restart), rises again at +6 and stays high (open loop: the codes hold, no search)
OPEN_START = [(0, 0, (0x0, 0x0007))]


def test_known_fc_handshake():
    """After the open-loop start (div_rstb high from cycle 6, its release hold over at 14):
    RATIO 0x38 written at cycle 20: fc 0x38 after that edge, fc_req toggles one edge later
    (cycle 21) and both hold for FC_HOLD = 8 cycles; writes at cycles 23, 24 and 25 (inside the
    hold) read back at once and the last (0x2B) goes out at cycle 29, fc_req at 30."""
    stim = OPEN_START + [(0, 0, None)] * 19
    stim += [(0, 0, (0x1, 0x38)), (0, 0, None), (0, 0, None),
             (0, 0, (0x1, 0x10)), (0, 0, (0x1, 0x22)), (0, 0, (0x1, 0x2B))]
    stim += [(0, 0, None)] * 24
    rows = _both(stim)
    fc = [r["fc"] for r in rows]
    req = [r["fc_req"] for r in rows]
    assert [r["div_rstb"] for r in rows[:8]] == [0, 0, 1, 1, 1, 0, 1, 1]
    assert fc[:20] == [0x05] * 20 and req[:21] == [0] * 21
    assert fc[20:29] == [0x38] * 9 and req[21:30] == [1] * 9
    assert fc[29:] == [0x2B] * (len(rows) - 29) and req[30:] == [0] * (len(rows) - 30)
    assert [r["rdata1"] for r in rows[22:26]] == [0x38, 0x10, 0x22, 0x2B]
    # fc changes only where fc_req does not, and fc_req toggles one edge after each change
    for k in range(1, len(rows)):
        if fc[k] != fc[k - 1]:
            assert req[k] == req[k - 1] and req[k + 1] != req[k], k
    # STATUS.fc_busy after each edge: 1 while div_rstb is low or a hold counts (the release's
    # at 6 .. 12: a write at 14, the hold's end, goes out at once), 0 after 13 to 19, 1 from
    # the write (20) through the second hold (toggle at 30, counting to 36), 0 from 37
    busy = [r["rdata6"] >> 10 & 1 for r in rows]
    assert busy[:13] == [1] * 13 and busy[13:20] == [0] * 7, busy[:20]
    assert busy[20:37] == [1] * 17 and busy[37:] == [0] * (len(rows) - 37), busy[20:40]


def _one_load(rows, w, new, old):
    """The write of RATIO = new at cycle w (fc old before it) loaded whole: RATIO reads new
    from w; fc takes new once, at the first cycle c >= w where div_rstb has been high at c
    and the FC_HOLD cycles before it (its last release at c - FC_HOLD or earlier) and no
    handshake is under way; fc_req toggles once after w, at c + 1; fc steady while div_rstb is
    low and for FC_HOLD cycles from each release; fc_req 0 at every edge where div_rstb is
    low.  Returns c."""
    from model.logic_twin import FC_HOLD
    fc = [r["fc"] for r in rows]
    req = [r["fc_req"] for r in rows]
    rb = [r["div_rstb"] for r in rows]
    assert all(r["rdata1"] == new for r in rows[w:]), "RATIO does not read back the write"
    assert fc[w - 1] == old
    c = next(k for k in range(max(w, FC_HOLD), len(rows)) if all(rb[k - FC_HOLD:k + 1]))
    assert fc[w:c] == [old] * (c - w) and fc[c:] == [new] * (len(rows) - c), (c, fc[w:c + 2])
    toggles = [k for k in range(w, len(rows)) if req[k] != req[k - 1]]
    assert toggles == [c + 1], (toggles, c)
    assert all(req[k] == 0 for k in range(len(rows)) if rb[k] == 0)
    for k in range(1, len(rows)):
        if rb[k] and not rb[k - 1]:                      # a release at k
            assert len(set(fc[k - 1:k + FC_HOLD])) == 1, k   # steady from the low through the hold
    return c


def test_known_fc_write_at_the_release():
    """A RATIO write (0x38) at the very edge that releases div_rstb (the open-loop start's
    release at cycle 6): held through the release's hold, fc 0x38 at 6 + FC_HOLD = 14 and
    fc_req's one toggle at 15; no fc_req edge before (fc_req 0 from reset, no reload)."""
    stim = OPEN_START + [(0, 0, None)] * 5 + [(0, 0, (0x1, 0x38))] + [(0, 0, None)] * 30
    rows = _both(stim)
    assert [r["div_rstb"] for r in rows[5:8]] == [0, 1, 1]
    assert _one_load(rows, 6, 0x38, 0x05) == 14
    fc = [r["fc"] for r in rows]
    req = [r["fc_req"] for r in rows]
    assert fc[:14] == [0x05] * 14 and fc[14:] == [0x38] * (len(rows) - 14)
    assert req[:15] == [0] * 15 and req[15:] == [1] * (len(rows) - 15)


def _search_with_handshake(w_search):
    """The open-loop start, a handshake done (RATIO 0x38 at cycle 20: fc_req 1 from 21), then
    CTRL = 0x9 (enable, restart) at 40: the restart, seen at 41, drops div_rstb there; a band
    search from 45 whose decisions toggle every cycle, so each comparison ends at its second
    transition and div_rstb is pulsed every 4 edges; RATIO 0x2B written at w_search."""
    stim = OPEN_START + [(0, 0, None)] * 19 + [(0, 0, (0x1, 0x38))] + [(0, 0, None)] * 19
    stim += [(0, 1, (0x0, 0x0009))]
    for k in range(41, 160):
        stim.append((k & 1, 1, (0x1, 0x2B) if k == w_search else None))
    return stim


def test_known_fc_write_during_a_search_trial():
    """fc_req, 1 after the first handshake, is cleared at the restart's edge (41), where
    div_rstb falls, and stays 0 with no reload through the search; RATIO 0x2B written during
    a band-search trial (cycle 52, div_rstb pulsed every four edges) goes out once, whole,
    FC_HOLD cycles after the search's last release, fc_req toggling once after it."""
    rows = _both(_search_with_handshake(52))
    rb = [r["div_rstb"] for r in rows]
    req = [r["fc_req"] for r in rows]
    assert req[21:41] == [1] * 20 and rb[40] == 1 and rb[41] == 0 and req[41] == 0
    assert any(r["state"] == 5 for r in rows[45:52])                  # searching
    assert sum(1 for k in range(45, 60) if rb[k] and not rb[k - 1]) >= 3   # pulsed
    c = _one_load(rows, 52, 0x2B, 0x38)
    assert rows[c - 9]["div_rstb"] == 0 and c > 60                     # after the search's pulses
    assert all(r["state"] == 4 for r in rows[c - 8:c + 1])             # the loop runs


def test_known_frequency_check():
    """After the claim of _preset_start_locked at cycle 40 (the gear's first stage, 96 / 127)
    and the lock flag at 51 (the gear's end): feedback counts of 0 then 2 (an edge moving
    across the sampling edge, at cycles 100, 120 and 140) never trip; a missing feedback edge
    at cycle 150 is a slip count of -1, a second at 160 makes it -2: the claim and the flag
    lost and lol set at cycle 162 (two synchroniser edges later).  A ring that stops (no
    feedback edge from cycle 200) is seen after a window of W = 64 empty edges (cycles 202 to
    265) and restarted: PARK at 265."""
    stim = _preset_start_locked(280)
    for k in (100, 120, 140):
        stim[k] = (stim[k][0], 0, None)
        stim[k + 1] = (stim[k + 1][0], 2, None)
    for k in (150, 160):
        stim[k] = (stim[k][0], 0, None)
    for k in range(200, len(stim)):
        stim[k] = (1, 0, None)
    rows = _both(stim)
    assert (rows[39]["kp_f"], rows[39]["ki_f"]) == (192, 255)
    assert (rows[40]["kp_f"], rows[40]["ki_f"]) == (96, 127)
    assert _first(rows, "locked") == 51
    assert all(r["locked"] == 1 and r["lol"] == 0 for r in rows[51:162]), \
        [(k, r["locked"], r["lol"]) for k, r in enumerate(rows) if 51 <= k < 162 and not r["locked"]][:3]
    assert rows[162]["locked"] == 0 and rows[162]["lol"] == 1
    assert [r["state"] for r in rows[263:268]] == [4, 4, 6, 1, 2], [r["state"] for r in rows[260:270]]
    assert rows[266]["rdata6"] >> 8 & 3 == 1          # STATUS.retries
    assert all(r["ovf"] == 0 for r in rows)


def _toggled(toggles, n, fb=None):
    """A preset start (the writes of _preset_start_locked, CTRL at cycle 2) whose decision
    starts at 0 and changes at each cycle of `toggles` (every transition the windows count is
    one of them), one feedback edge a cycle (or fb(k)), n cycles."""
    stim = [(0, 1, (0x4, 47)), (0, 1, (0x5, 0x1000)), (0, 1, (0x0, 0x0005))]
    up, tog = 0, set(toggles)
    for k in range(3, n):
        up ^= k in tog
        stim.append((up, 1 if fb is None else fb(k), None))
    return stim


def test_known_claim_from_acquisition():
    """The claim (lock_detect.sv; LOCKCLAIM reset W 16, M 3), from acquisition: the loop runs
    from cycle 9, claim windows end at cycles 24, 40, 56, 72, 88.  No transition in the first
    window; exactly M = 3 in the windows ending at 40 and 56: the claim at 56, not before,
    seen as the gear's first stage (96 / 127, from 192 / 255) and STATUS.gear at 56.  Then
    ten changes of up (58, 61, 62, 66, 69, 70, 74, 77, 78, 82): the gear steps at every
    second one, 61 (48 / 63), 66 (24 / 31), 70 (12 / 15), 77 (6 / 7) and 82 (3 / 4: GAIN's
    reset, the tracking gains), and the lock flag rises at the edge after that, 83.  With
    M - 1 = 2 in the window ending at 56 (then 3 in each later one): not good, so neither 56
    nor 72 claims (the window before 72's is not good), and the claim comes at 88 (the first
    stage's gains and STATUS.gear from 88); no change of up after it, so the gear stays at
    its first stage and the flag stays low."""
    exact = _toggled((28, 32, 36, 44, 48, 52) + (58, 61, 62, 66, 69, 70, 74, 77, 78, 82), 100)
    rows = _both(exact)
    assert [k for k, r in enumerate(rows) if r["locked"]] == list(range(83, 100)), \
        [k for k, r in enumerate(rows) if r["locked"]][:3]
    assert all((r["kp_f"], r["ki_f"]) == (192, 255) for r in rows[:56])
    assert rows[55]["rdata6"] >> 11 & 1 == 0 and rows[56]["rdata6"] >> 11 & 1 == 1
    stages = [(96, 127)] * 5 + [(48, 63)] * 5 + [(24, 31)] * 4 + [(12, 15)] * 7 \
        + [(6, 7)] * 5 + [(3, 4)] * 18
    assert [(r["kp_f"], r["ki_f"]) for r in rows[56:100]] == stages, \
        [(k, r["kp_f"], r["ki_f"]) for k, r in enumerate(rows) if 56 <= k < 100]
    assert all(r["lol"] == 0 and r["ovf"] == 0 for r in rows)
    short = _toggled((28, 32, 36, 44, 48, 60, 64, 68, 76, 80, 84), 100)
    rows = _both(short)
    assert not any(r["locked"] for r in rows)
    assert all(r["rdata6"] >> 11 & 1 == 0 for r in rows[:88])
    assert all(r["rdata6"] >> 11 & 1 == 1 for r in rows[88:])
    assert all((r["kp_f"], r["ki_f"]) == (192, 255) for r in rows[:88])
    assert all((r["kp_f"], r["ki_f"]) == (96, 127) for r in rows[88:])
    assert all(r["lol"] == 0 and r["ovf"] == 0 for r in rows)


def test_known_lock_window_threshold():
    """The lock window (LOCKWIN reset W 64, M 4) after a claim: the claim at 40 (toggling every
    cycle to 136, as _preset_start_locked: the gear's first stage at 40, its end at 50, the
    lock flag from 51); lock windows end at 136, 200, 264, 328, 392.  The windows ending at 200
    and 264 hold exactly M/2 = 2 transitions (150, 180; 210, 240): not poor, the claim and the
    flag hold; those ending at 328 and 392 hold one each (280; 340): poor, and the second of
    them loses the claim: the flag falls with it and lol rises at 392, not before."""
    stim = _toggled(tuple(range(3, 137)) + (150, 180, 210, 240, 280, 340), 420)
    rows = _both(stim)
    assert (rows[39]["kp_f"], rows[39]["ki_f"]) == (192, 255)
    assert (rows[40]["kp_f"], rows[40]["ki_f"]) == (96, 127)
    assert _first(rows, "locked") == 51
    assert all(r["locked"] == 1 and r["lol"] == 0 for r in rows[51:392]), \
        [k for k, r in enumerate(rows) if 51 <= k < 392 and (not r["locked"] or r["lol"])][:3]
    assert all(r["locked"] == 0 and r["lol"] == 1 and r["ovf"] == 0 for r in rows[392:])


def test_known_beat_of_runs_of_nine_and_the_claim_threshold():
    """Why LOCKCLAIM.M resets to 3, not 2 (lock_detect.sv's header): a beat whose decisions
    change every 9 cycles (at 9, 18, 27, ...) with a feedback edge missing every 18 cycles (at
    18, 36, ...: the slip count sees them at 20, 38, ...: -1 at 20, a trip at 38, then a trip
    every 36 cycles, 74, 110, 146, 182, 218, ...).  LOCKCLAIM written at cycle 2, CTRL at 3:
    the loop runs from cycle 10, claim windows end at 25, 41, 57, 73, ..., the lock window at
    73.  With M = 2 the claim windows ending at 57 and 73 hold two changes each and no trip,
    and so do those ending at 201 and 217: the beat is claimed at 73 and at 217, one cycle
    each (the trips at 74 and 218 drop it); lol first at 41 (the window ending there holds the
    trip at 38 and two changes).  The claim at 73 is the first: the gear's first stage
    (96 / 127) from 73 and no lock flag (the gear not at its end before 73).  The gear then
    steps at every second change of up whatever the claim does, at 90, 108, 126, 144 and 162
    (3 / 4 from 162: GAIN's reset), so the claim at 217 finds it at its end: the flag is high
    at 217 alone.  With the reset M = 3 no claim window is good: never claimed (the gains
    stay at GAINACQ's, no flag); the lock window ending at 73 holds seven changes (M = 4) and
    the trip at 38: a beat taken for lock, lol at 73."""
    def stim(m):
        st = [(0, 1, (0x4, 47)), (0, 1, (0x5, 0x1000)), (0, 1, (0xC, (m << 8) | 16)),
              (0, 1, (0x0, 0x0005))]
        for k in range(4, 300):
            st.append(((k // 9) & 1, 0 if (k % 18 == 0) else 1, None))
        return st
    rows = _both(stim(2))
    assert [k for k, r in enumerate(rows) if r["locked"]] == [217]
    gains = {72: (192, 255), 73: (96, 127), 89: (96, 127), 90: (48, 63), 107: (48, 63),
             108: (24, 31), 126: (12, 15), 144: (6, 7), 161: (6, 7), 162: (3, 4), 299: (3, 4)}
    got = {k: (rows[k]["kp_f"], rows[k]["ki_f"]) for k in gains}
    assert got == gains, got
    assert _first(rows, "lol") == 41
    rows = _both(stim(3))
    assert not any(r["locked"] for r in rows)
    assert all((r["kp_f"], r["ki_f"]) == (192, 255) for r in rows)
    assert _first(rows, "lol") == 73 and all(r["lol"] for r in rows[73:])


# ---- slips of loss of lock and the gear: known answers (from the RTL's documented equations:
# ---- lock_detect.sv and band_search.sv headers), each run on the RTL and the twin, and each
# ---- shown to fail on copies of both with one deliberate test bug (tests/faults/logic_slips) --
SLIPS = ROOT / "tests" / "faults" / "logic_slips"
RAMP_START = 300           # the slow ramp: the drift starts after the lock (the flag high
                           # before it: check_ramp)
RAMP_S = 0.25e-15          # the DCO's period shortens by this a cycle: 1/4 of a fine unit
                           # (0.12 ps) in 480 cycles, about a quarter of what the integral
                           # tracks at the tracking gains (KI 4 at band 47, B0 39: 2/256 unit,
                           # 0.94 fs, a cycle)
RAMP_MAX = 3400            # the word starts at 28.0 units: 4 units to its end in 1920 cycles


def _rows(stim, sources=None, logic_cls=AsrotaLogic, work=None):
    """The scenario's rows on the RTL (sources, default rtl/) and on the twin (logic_cls), as
    dicts of FIELDS per cycle; the two must be equal (a slip is made the same in both), and
    the checks run on the RTL's rows."""
    want = twin_trace(stim, logic_cls)
    got = rtl_trace(stim, sources, work)
    assert got == want, "RTL and twin differ on a known-answer scenario"
    return [dict(zip(FIELDS, r)) for r in got[RST_SYNC:]]


def slipped_copy(name: str, dest: Path):
    """rtl/ and model/ copied under dest with tests/faults/logic_slips/NAME.patch applied
    (patch -p1): the patched RTL's sources and the patched twin's AsrotaLogic.  A patch that
    does not apply, or a missing `patch`, fails."""
    import importlib
    import importlib.util
    if shutil.which("patch") is None:
        raise ToolError("patch is not on PATH")
    dest = Path(dest)
    shutil.copytree(ROOT / "rtl", dest / "rtl")
    shutil.copytree(ROOT / "model", dest / "model",
                    ignore=shutil.ignore_patterns("__pycache__"))
    proc = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i",
                           str(SLIPS / f"{name}.patch")], cwd=dest, capture_output=True,
                          text=True)
    if proc.returncode != 0:
        raise ToolError(f"{name}.patch does not apply: {proc.stdout}{proc.stderr}")
    pkg = f"slip_model_{name}"
    spec = importlib.util.spec_from_file_location(
        pkg, dest / "model" / "__init__.py", submodule_search_locations=[str(dest / "model")])
    mod = importlib.util.module_from_spec(spec)
    sys.modules[pkg] = mod
    spec.loader.exec_module(mod)
    twin = importlib.import_module(f"{pkg}.logic_twin")
    return [dest / "rtl" / f.name for f in RTL], twin.AsrotaLogic


def _preset_writes(fine=0x1000):
    return [(0, 1, (0x4, 47)), (1, 1, (0x5, fine)), (0, 1, (0x0, 0x0005))]


def ramp_stimulus(logic_cls=AsrotaLogic, seed=11):
    """The slow ramp: a preset start at band 47, fine 28.0 (0x1C00) on the ideal loop locked
    at band 47, fine 28; from RAMP_START the DCO's period shortens by RAMP_S a cycle, so the
    loop tracks it with its fine word rising until the word reaches 32.0.  Closed around the
    logic_cls twin (a patched one for the slip tests); stops 20 cycles after lol rises, or at
    RAMP_MAX."""
    rng = random.Random(seed)
    twin = logic_cls()
    db, df = 2.7e-12, 0.12e-12
    plant = Plant(250e-12 - 47 * db - 28 * df, db, df, rng)
    writes = {k: w for k, (_, _, w) in enumerate(_preset_writes(0x1C00))}
    stim, lol_at = [], None
    for k in range(RAMP_MAX):
        if k > RAMP_START:
            plant.t0 -= RAMP_S
        up = plant.decide()
        w = writes.get(k)
        if w is not None:
            twin.write(*w)
        out = twin.clock(up, plant.fb)
        stim.append((up, plant.fb, w))
        plant.codes(out)
        if out.lol and lol_at is None:
            lol_at = k
        if lol_at is not None and k >= lol_at + 20:
            break
    return stim


def _first(rows, field):
    return next((k for k, r in enumerate(rows) if r[field]), None)


def check_pin_drops_lock(rows, stim, k_from):
    """A lock ended by the integrator's pin (band_search: a pin after the first lock sets ovf;
    lock_detect: ovf inhibits lock and a lock it drops sets lol): ovf's first rise k is the
    16th edge in a row (PIN, pi_filter.sv) with up = 0 and the word at its end, 32.0; the loop
    is locked with lol low from k_from to k; at k + 1 `locked` is 0 and lol 1, and lol stays
    1."""
    k = _first(rows, "ovf")
    assert k is not None, "ovf never rose: the pin of the fine word was not caught"
    assert k - 15 > k_from, (k, k_from)
    assert all(stim[j][0] == 0 and rows[j]["word"] == 8192 for j in range(k - 15, k + 1)), \
        [(j, stim[j][0], rows[j]["word"]) for j in range(k - 15, k + 1)]
    bad = [j for j in range(k_from, k + 1) if rows[j]["locked"] != 1 or rows[j]["lol"] != 0]
    assert not bad, f"lock not held (or lol) before the pin at {k}: cycles {bad[:5]}"
    assert rows[k + 1]["locked"] == 0 and rows[k + 1]["lol"] == 1, \
        f"the edge after ovf ({k + 1}): locked {rows[k + 1]['locked']}, lol {rows[k + 1]['lol']}"
    assert all(r["lol"] == 1 for r in rows[k + 1:])
    return k


def check_ramp(rows, stim):
    """Known answers of the slow ramp (ramp_stimulus): locked before the ramp and lol 0; the
    drift tracked, locked with lol 0 until the word reaches 32.0 (the word moves up by 3.5
    units or more while locked); then lol through the pin, as check_pin_drops_lock."""
    k_lock = _first(rows, "locked")
    assert k_lock is not None and k_lock < RAMP_START, k_lock
    k = check_pin_drops_lock(rows, stim, k_lock)
    assert k > RAMP_START + 800, f"the pin at {k} came before the drift could be tracked"
    assert rows[k]["word"] - rows[RAMP_START]["word"] >= 3.5 * 256, \
        (rows[RAMP_START]["word"], rows[k]["word"])
    return k


def ovf_drop_stimulus(logic_cls=AsrotaLogic):
    """A preset start at fine 31.0 locked by a toggling up (the claim at 40 and the lock flag
    at 51, as _preset_start_locked), then up = 0 from cycle 140.  The toggling brings the
    integral back to the preset, 7936, at every edge with up = 0 (each pair of edges runs one
    stage's gains, the gear stepping at the second of the pair), the gear at its last stage
    from 52 (GAIN's reset, KI 4 at band 47, B0 39: 4 x 86 >> 7 = 2 LSB a cycle); from 141 the
    integral rises 2 LSB a cycle and reaches 32.0 (8192) at 268, clamps from 269 and pins at
    the 16th clamp, 284: ovf there, before a lock window can drop the claim (the window ending
    at 200 holds the changes at 137 to 140; the one ending at 264 is poor, the first of two,
    and the second would end at 328)."""
    stim = _preset_writes(0x1F00)
    for k in range(3, 300):
        stim.append((k & 1 if k < 140 else 0, 1, None))
    return stim


def check_ovf_drop(rows, stim):
    assert _first(rows, "locked") == 51
    k = check_pin_drops_lock(rows, stim, 51)
    assert k == 284, k
    return k


def beat_stimulus(logic_cls=AsrotaLogic):
    """A beat: a preset start with up toggling every cycle (every claim window's count good),
    but a feedback edge missing at cycles 15, 25, 35, ... (fb 0 there): the slip count, which
    sees a cycle's edges two synchroniser edges later, reaches -2 every 20 cycles, a trip at
    cycles 27, 47, 67, 87, 107, ...  Claim windows of LOCKCLAIM.W = 16 end at 24, 40, 56, ...:
    some hold no trip (cycles 9 to 24, 89 to 104, ...), but the claim window before or after
    each of them does (20 cycles between trips against 32 for two windows)."""
    stim = _preset_writes()
    for k in range(3, 470):
        stim.append((k & 1, 0 if (k % 10 == 5 and k >= 15) else 1, None))
    return stim


def check_beat(rows, stim):
    """A claim window with a trip is never good and spoils the good one before it
    (lock_detect.sv): `locked` is never 1; the first claim window with a trip and a good count
    (cycles 25 to 40, the trip at 27) is a beat taken for lock: lol rises at 40 and stays."""
    bad = [k for k, r in enumerate(rows) if r["locked"]]
    assert not bad, f"a beat taken for lock: locked at cycles {bad[:3]}..."
    assert _first(rows, "lol") == 40 and all(r["lol"] for r in rows[40:])


def gear_stimulus(logic_cls=AsrotaLogic):
    """_preset_start_locked (the claim at 40, the gear's first stage), two feedback edges
    missing at cycles 41 and 43: a slip count of -1 at 43 and -2 at 45, so the claim is lost
    and lol set at 45, in the gear's third stage (its steps at 42 and 44) and before the lock
    flag ever rose; the toggling goes on."""
    stim = _preset_start_locked(200)
    for k in (41, 43):
        stim[k] = (stim[k][0], 0, None)
    return stim


def check_gear(rows, stim):
    """The gear steps at every second change of up from the first claim, whatever the claim
    does after (lock_detect.sv, gstage, trk): with the claim lost at 45 the gains still halve
    at 46, 48 and 50 as in test_known_gear_stages_and_lock_cycle, down to GAIN's reset.  The
    claim window ending at 56 held the trip, the ones ending at 72 and 88 are good: claimed
    again at 88, where the gear is at its end already, so the lock flag rises at 88 with the
    claim (not 11 edges later) and holds."""
    assert _first(rows, "lol") == 45 and all(r["lol"] for r in rows[45:])
    want = {40: (96, 127), 42: (48, 63), 44: (24, 31), 45: (24, 31), 46: (12, 15),
            47: (12, 15), 48: (6, 7), 49: (6, 7), 50: (3, 4), 87: (3, 4), 202: (3, 4)}
    got = {k: (rows[k]["kp_f"], rows[k]["ki_f"]) for k in want}
    assert got == want, got
    assert _first(rows, "locked") == 88 and all(r["locked"] for r in rows[88:]), \
        [k for k, r in enumerate(rows) if r["locked"]][:3]


def wake_gear_stimulus(logic_cls=AsrotaLogic):
    """A wake, then a new start: the preset start of _standby_stim (up toggling every cycle,
    the lock flag from 51, the gear at its last stage from 52), CTRL.standby at 100 and the
    wake at 120 as STANDBY_WAKE (the wake's edge 121, RUN from 125, the claim at 157), then
    CTRL.restart (0xD) at 170: LOAD at 171, RUN from 176, the loop from 177, claim windows
    ending at 192 and 208."""
    return _standby_stim(260, {100: (0x0, 0x0015), 120: (0x0, 0x0005), 170: (0x0, 0x000D)})


def check_wake_gear(rows, stim):
    """The gains row by row (asrota_ctrl's kp_f, ki_f; lock_detect's pgear, set at the wake
    and cleared by a new start).  From the wake's edge (121) to the restart's (171) the gear's
    stages step the proportional gain alone, max(GAIN.KP, GAINACQ.KP >> gstage), at every
    second change of up from the first closed-loop edge (126): 96 to 126, 48 at 127, 24 at
    129, 12 at 131, 6 at 133, 3 from 135; the integral gain is GAIN.KI = 4 at every stage.
    The lock flag from the claim at 157 (the gear at its end by then) to the restart (171).
    The restart's LOAD (171) clears trk and pgear: the acquisition gains (192, 255) from 172
    until the claim at 208, which runs both gains at the first stage again, (96, 127) with
    GAINACQ.KI >> 1 = 127, and the gear halves both at 210, 212, 214, 216 and 218 down to
    GAIN's reset (3, 4); the lock flag from 219, the edge after the gear's end."""
    assert _st(rows, 170, 178) == [4, 1, 2, 3, 3, 7, 4, 4]
    want = [(96, 4)] * 6 + [(48, 4)] * 2 + [(24, 4)] * 2 + [(12, 4)] * 2 + [(6, 4)] * 2 \
        + [(3, 4)] * 37                                              # 121 .. 171
    want += [(192, 255)] * 36                                        # 172 .. 207
    want += [(96, 127)] * 2 + [(48, 63)] * 2 + [(24, 31)] * 2 + [(12, 15)] * 2 \
        + [(6, 7)] * 2 + [(3, 4)] * 42                               # 208 .. 259
    got = [(r["kp_f"], r["ki_f"]) for r in rows[121:260]]
    assert got == want, [(121 + k, g, w) for k, (g, w) in enumerate(zip(got, want)) if g != w][:4]
    assert [k for k, r in enumerate(rows) if r["locked"] and k > 120] \
        == list(range(157, 171)) + list(range(219, 260))
    assert all(r["lol"] == 0 and r["ovf"] == 0 for r in rows)


KNOWN_SLIPS = {           # scenario: (stimulus, check)
    "ramp": (ramp_stimulus, check_ramp),
    "ovf_drop": (ovf_drop_stimulus, check_ovf_drop),
    "beat": (beat_stimulus, check_beat),
    "gear": (gear_stimulus, check_gear),
    "wake_gear": (wake_gear_stimulus, check_wake_gear),
}


def test_known_slow_ramp_ovf_drop_beat_and_gear():
    """The five known answers on the RTL and the twin as they are."""
    for name, (stimulus, check) in KNOWN_SLIPS.items():
        stim = stimulus()
        check(_rows(stim, work=WORK / f"known_{name}"), stim)


# each patch and the known answers that must fail on it (RTL and twin patched alike)
SLIP_CASES = [("pin_raises_no_ovf", "ramp"), ("pin_raises_no_ovf", "ovf_drop"),
              ("ovf_drops_lock_without_lol", "ramp"), ("ovf_drops_lock_without_lol", "ovf_drop"),
              ("beat_taken_for_lock", "beat"), ("gear_steps_only_while_claimed", "gear"),
              ("pgear_ignored", "wake_gear"), ("pgear_never_cleared", "wake_gear")]


def test_known_answers_fail_on_each_slip(tmp_path):
    """Each slip of tests/faults/logic_slips, applied to a copy of the RTL and the twin: the
    stimulus made with the patched twin (the ramp closed around it), the patched RTL equal to
    the patched twin on it, and the known answer failing."""
    for patch, scenario in SLIP_CASES:
        dest = tmp_path / f"{patch}_{scenario}"
        sources, logic_cls = slipped_copy(patch, dest)
        stimulus, check = KNOWN_SLIPS[scenario]
        stim = stimulus(logic_cls)
        rows = _rows(stim, sources, logic_cls, work=dest / "sim")
        try:
            check(rows, stim)
        except AssertionError:
            continue
        raise AssertionError(f"known answer {scenario} passed with the slip {patch}")


def test_slip_patches_say_so():
    """Every slip patch starts by saying that it is a deliberate test bug, touches the RTL and
    the twin, and each is used by the slip test."""
    names = sorted(p.stem for p in SLIPS.glob("*.patch"))
    assert names == sorted({p for p, _ in SLIP_CASES}), names
    for name in names:
        text = (SLIPS / f"{name}.patch").read_text()
        assert text.startswith("Deliberate test bug:"), name
        assert "+++ b/rtl/" in text and "+++ b/model/logic_twin.py" in text, name


def test_known_reset_synchroniser_edges():
    """From rst_n's release with no synchroniser rows: the two falling edges of the reset synchroniser
    are still in reset, so RATIO (0x38) and BAND (17) written there are lost; FINE (0x0123),
    written at the third edge, is taken.  The RTL and the twin (reset(synchroniser=True))
    edge for edge; a twin started out of reset (reset()) takes all three."""
    stim = [(0, 0, (0x1, 0x38)), (0, 0, (0x4, 17)), (0, 0, (0x5, 0x0123)), (0, 0, None)]
    want = twin_trace(stim, sync_rows=0)
    got = rtl_trace(stim, sync_rows=0)
    assert got == want
    rows = [dict(zip(FIELDS, r)) for r in got]
    assert rows[-1]["rdata1"] == 0x05 and rows[-1]["rdata4"] == 64
    assert rows[-1]["rdata5"] == 0x0123
    settled = AsrotaLogic()
    for _, _, w in stim:
        if w:
            settled.write(*w)
        settled.clock(0, 0)
    assert (settled.read(0x1), settled.read(0x4), settled.read(0x5)) == (0x38, 17, 0x0123)
    try:
        AsrotaLogic(synchroniser=1)
    except ValueError:
        pass
    else:
        raise AssertionError("reset(synchroniser=1) was taken")


# ---- standby: known answers (from the sequencer's header and the register map's "Standby"),
# ---- each run on the RTL and the twin edge for edge; tests/test_rtl.py's tb_standby runs the
# ---- same timelines on the RTL alone with its internal registers -------------------------
def _standby_stim(n, writes, up=lambda k: k & 1):
    """A preset start at band 47, fine 16.0 (CTRL = 0x5 at cycle 2, as _preset_start_locked:
    the claim at 40, the gear at GAIN's reset from 50 and at its last stage from 52, the lock
    flag from 51, with the default up), up(k) at cycle k, one feedback edge a cycle, and the
    writes {cycle: (addr, data)}."""
    base = {0: (0x4, 47), 1: (0x5, 0x1000), 2: (0x0, 0x0005)}
    base.update(writes)
    return [(up(k), 1, base.get(k)) for k in range(n)]


def _st(rows, a, b):
    return [r["state"] for r in rows[a:b]]


def _bit(r, lsb):
    return r["rdata6"] >> lsb & 1


# the standby of the locked loop and its wake: CTRL.standby at 100 (entry seen at 101),
# RATIO 0x10 at 91 (out at 91, fc_req toggled at 92, its hold to 99) and 0x38 at 95 (waiting in
# that hold, out at 100, its toggle due at the entry edge), RATIO 0x2B at 110 in standby,
# CTRL.standby = 0 at 120 (the wake seen at 121)
STANDBY_WAKE = {91: (0x1, 0x10), 95: (0x1, 0x38), 100: (0x0, 0x0015), 110: (0x1, 0x2B),
                120: (0x0, 0x0005)}


def test_known_standby_entry_and_wake():
    """Entry at 101: HOLD (8) after 101 and 102, STANDBY (9) from 103; div_rstb falls at 101
    with en_dco still 1, en_dco falls at 103 (two edges later); `locked` (high from 51) falls
    at 101, lol stays 0.  Through the standby the band, the fine word, the integrator and the
    gear (KP, KI = 3, 4, GAIN's reset, and STATUS.gear) are those of cycle 100, and the
    thermometer, dsm and the modulator's accumulator those of 101 (dsm holds from the first
    HOLD edge); STATUS.standby 1 from 101 to 120.  The wake: RELEASE (2) at 121 with div_rstb
    high and the ring parked, START (3) at 122 and 123 (en_dco from 122), ALIGN (7) at 124
    (div_rstb low), RUN (4) from 125; no LOAD, no band search; the band, word and integrator
    at 125 as stored; the loop's first update at 126; claim windows end at 141 and 157.  The
    gear: the stored gains (3, 4) to 120; the wake's edge (121) takes it back to its first
    stage for the proportional gain alone (SCHED.wake_trk 0, pgear set: KP = max(GAIN.KP,
    GAINACQ.KP >> 1) = 96, KI = GAIN.KI = 4; STATUS.gear still 1), and with trk kept it steps
    at every second change of up from the first closed-loop edge (126, up changing at every
    edge): KP 48 at 127, 24 at 129, 12 at 131, 6 at 133, 3 at 135, KI 4 at every stage; so the
    claim at 157 finds it at its end and the lock flag rises at 157 with the claim.  The
    integrator, 4096 as stored, moves by GAIN.KI's step, 4 x 86 >> 7 = 2 LSB an edge (band 47,
    B0 39): 4098 after each edge with up = 0 (the even ones) and 4096 after each with up = 1,
    from 126 on.  fc: 0x10 at 91 and
    fc_req 1 from 92; 0x38 out at 100, fc_req cleared at the entry (101) and never toggled for
    it (a change pending at the entry lands as at any reset); 0x2B, written in standby, out at
    125 + FC_HOLD = 133 (after the wake's last release and its hold), fc_req's one toggle at
    134."""
    rows = _both(_standby_stim(200, STANDBY_WAKE))
    assert _first(rows, "locked") == 51 and all(r["locked"] == 1 for r in rows[51:101])
    assert _st(rows, 99, 105) == [4, 4, 8, 8, 9, 9] and all(r["state"] == 9 for r in rows[103:121])
    assert [r["div_rstb"] for r in rows[99:104]] == [1, 1, 0, 0, 0]
    assert [r["en_dco"] for r in rows[99:104]] == [1, 1, 1, 1, 0]
    assert rows[101]["locked"] == 0 and all(r["lol"] == 0 and r["ovf"] == 0 for r in rows)
    for k in range(101, 125):
        for f in ("band", "word", "integ"):
            assert rows[k][f] == rows[100][f], (k, f, rows[k][f], rows[100][f])
        gains = (rows[k]["kp_f"], rows[k]["ki_f"])
        assert gains == ((3, 4) if k < 121 else (96, 4)), (k, gains)
        for f in ("fine", "dsm", "acc"):
            assert rows[k][f] == rows[101][f] if k < 122 else True, (k, f)
        assert _bit(rows[k], 11) == 1                          # STATUS.gear kept
    assert (rows[100]["kp_f"], rows[100]["ki_f"]) == (3, 4)
    assert [_bit(r, 12) for r in rows[99:123]] == [0, 0] + [1] * 20 + [0, 0]   # STATUS.standby
    assert [(r["rdata6"] >> 4) & 15 for r in rows[100:104]] == [4, 8, 8, 9]   # STATUS.state
    assert rows[103]["rdata0"] == 0x15
    # the wake
    assert _st(rows, 120, 127) == [9, 2, 3, 3, 7, 4, 4]
    assert [r["div_rstb"] for r in rows[120:127]] == [0, 1, 1, 1, 0, 1, 1]
    assert [r["en_dco"] for r in rows[120:127]] == [0, 0, 1, 1, 1, 1, 1]
    assert not any(r["state"] in (1, 5, 6) for r in rows[100:])
    assert rows[126]["word"] != rows[100]["word"]                # the loop runs from 126
    assert _first(rows[121:], "locked") == 157 - 121 and all(r["locked"] for r in rows[157:])
    stages = [(96, 4)] * 6 + [(48, 4)] * 2 + [(24, 4)] * 2 + [(12, 4)] * 2 \
        + [(6, 4)] * 2 + [(3, 4)] * 65
    assert [(r["kp_f"], r["ki_f"]) for r in rows[121:200]] == stages, \
        [(k, r["kp_f"], r["ki_f"]) for k, r in enumerate(rows) if 121 <= k < 140]
    assert rows[125]["integ"] == 4096
    assert [r["integ"] for r in rows[126:200]] == [4098, 4096] * 37, \
        [(k, r["integ"]) for k, r in enumerate(rows) if 125 <= k < 140]
    assert all(_bit(r, 13) == 0 for r in rows)                  # no fallback
    # fc
    fc = [r["fc"] for r in rows]
    req = [r["fc_req"] for r in rows]
    assert fc[90:101] == [0x05] + [0x10] * 9 + [0x38] and req[91:93] == [0, 1]
    assert req[100] == 1 and req[101] == 0
    assert _one_load(rows, 110, 0x2B, 0x38) == 133
    assert fc[101:133] == [0x38] * 32 and req[101:134] == [0] * 33 and req[134] == 1


def test_known_standby_waits_for_run_and_a_wake_that_pins_falls_back():
    """CTRL = 0x10 (standby, no enable) at 0: idle; CTRL = 0x15 at 6: the preset start runs
    (LOAD 7, RELEASE 8, START 9 and 10, ALIGN 11, RUN 12) and the standby waits for RUN:
    HOLD at 13 and 14, STANDBY from 15, no filter update (the word 16.0).  The wake (CTRL =
    0x5 at 20: RUN from 25) with up = 1 every cycle at the acquisition gains (no lock before
    the standby): the integrator steps down 255 x 86 >> 7 = 171 a cycle from 4096, clamps at
    0 from the 24th update (edge 49) and pins at the 16th clamp, edge 64: a fallback, not a
    retry (no PARK, STATUS.retries 0) and no ovf: LOAD at 64 with STATUS.fallback 1, band 64
    and the word 16.0 loaded, START 66 and 67, band search from 68 although CTRL.preset is 1.
    A restart (CTRL = 0xD at 100) clears STATUS.fallback (101) and starts from the presets:
    ALIGN at 105, no search."""
    w = {0: (0x0, 0x0010), 1: (0x4, 47), 2: (0x5, 0x1000), 6: (0x0, 0x0015),
         20: (0x0, 0x0005), 100: (0x0, 0x000D)}
    stim = [(1, 1, w.get(k)) for k in range(130)]
    rows = _both(stim)
    assert _st(rows, 0, 7) == [0] * 7 and _bit(rows[5], 12) == 0
    assert _st(rows, 7, 16) == [1, 2, 3, 3, 7, 4, 8, 8, 9]
    assert all(r["word"] == 4096 for r in rows[7:26]) and rows[26]["word"] != 4096
    assert _st(rows, 20, 26) == [9, 2, 3, 3, 7, 4]
    assert all(r["state"] == 4 for r in rows[25:64]) and rows[64]["state"] == 1
    assert rows[48]["integ"] == 4096 - 23 * 171 and rows[49]["integ"] == 0
    assert _st(rows, 64, 69) == [1, 2, 3, 3, 5]
    assert rows[65]["band"] == 64 and rows[65]["word"] == 4096
    assert [_bit(r, 13) for r in rows[62:67]] == [0, 0, 1, 1, 1]
    assert all(r["ovf"] == 0 for r in rows) and not any(r["state"] == 6 for r in rows)
    assert all((r["rdata6"] >> 8) & 3 == 0 for r in rows[:100])
    assert [_bit(r, 13) for r in rows[99:102]] == [1, 1, 0]
    assert _st(rows, 101, 107) == [1, 2, 3, 3, 7, 4]


def _fallback_stimulus():
    """STANDBY_WAKE's start and standby without the RATIO writes; SCHED.wake_trk written at
    160 (0x0227: the next wake keeps the stored gear); a second standby at 200
    (entry at 201, STANDBY from 203), its wake at 220 (RUN from 225) with up = 1 every cycle
    from 221 on; then, after the fallback, up toggling again from 295 and, once the fallback's
    band search has closed the loop (found on the twin), CTRL.standby again: the entry clears
    STATUS.fallback."""
    writes = {100: (0x0, 0x0015), 120: (0x0, 0x0005), 160: (0xA, 0x0227), 200: (0x0, 0x0015),
              220: (0x0, 0x0005)}
    up = lambda k: 1 if 221 <= k < 295 else k & 1      # noqa: E731
    stim = _standby_stim(295, writes, up)
    twin = AsrotaLogic()
    for u, nf, wr in stim:
        if wr:
            twin.write(*wr)
        twin.clock(u, nf)
    k = len(stim)
    while twin.state != 4 or k < 300:
        stim.append((k & 1, 1, None))
        twin.clock(k & 1, 1)
        k += 1
        assert k < 600, "the fallback's search did not close the loop"
    stim.append((k & 1, 1, (0x0, 0x0015)))
    stim += [((k + 1 + j) & 1, 1, None) for j in range(6)]
    return stim, k


def test_known_wake_without_lock_falls_back_after_the_claim_windows():
    """The second wake (RUN from 225, SCHED.wake_trk 1: the stored gear kept, at its end after
    the first wake: 3, 4) with up = 1 every cycle (no change of up, so no step of the gear;
    the integrator 2 LSB a cycle, far from pinning): no claim, no lock flag, no lol, no ovf;
    the WAKE_CLAIMS x LOCKCLAIM.W = 4 x 16 = 64 closed-loop edges from 226 to 289 pass without
    the claim, the fallback at 290: LOAD, en_dco and div_rstb low, STATUS.fallback 1, then a
    band search (state 5 from 294) although CTRL.preset is 1, the gear back to acquisition
    (192, 255).  The next standby entry clears STATUS.fallback at its edge."""
    from model.logic_twin import WAKE_CLAIMS
    assert WAKE_CLAIMS == 4
    stim, k = _fallback_stimulus()
    rows = _both(stim)
    assert _first(rows[121:], "locked") == 157 - 121
    assert _st(rows, 219, 227) == [9, 9, 2, 3, 3, 7, 4, 4]
    assert all(r["state"] == 4 and r["locked"] == 0 for r in rows[225:290])
    assert _st(rows, 289, 295) == [4, 1, 2, 3, 3, 5]
    assert [r["en_dco"] for r in rows[289:291]] == [1, 0]
    assert [r["div_rstb"] for r in rows[289:291]] == [1, 0]
    assert [_bit(r, 13) for r in rows[288:292]] == [0, 0, 1, 1]
    assert all((r["kp_f"], r["ki_f"]) == (3, 4) for r in rows[200:290])   # wake_trk: kept
    assert (rows[291]["kp_f"], rows[291]["ki_f"]) == (192, 255)
    assert rows[291]["band"] == 64 and rows[291]["word"] == 4096
    assert all(r["lol"] == 0 and r["ovf"] == 0 for r in rows[:295])
    # the next standby entry (CTRL at k, seen at k + 1) clears STATUS.fallback there
    assert rows[k]["state"] == 4 and _bit(rows[k], 13) == 1
    assert rows[k + 1]["state"] == 8 and _bit(rows[k + 1], 13) == 0


def test_known_disable_restart_and_open_loop_writes_in_standby():
    """Standby of the locked loop in open-loop mode (CTRL = 0x17 at 100: entry at 101,
    STANDBY from 103); TUNE (33) and FINEWORD (0x0A40) written at 105 and 106 are ignored
    (band 47 and the stored word kept); FINE 0x0E00 written at 107 loads nothing.  A restart
    (CTRL = 0xD at 110) leaves the standby for LOAD at 111 (STATUS.standby 0), the presets
    (band 47, word 0x0E00) and the acquisition gains at 112, ALIGN at 115, RUN from 116.  A
    standby again (CTRL = 0x15 at 150: STANDBY from 153) and enable low (CTRL = 0 at 160):
    idle at 161 with en_dco and div_rstb low, the word the FINE preset again at 162."""
    w = {100: (0x0, 0x0017), 105: (0x7, 33), 106: (0x8, 0x0A40), 107: (0x5, 0x0E00),
         110: (0x0, 0x000D), 150: (0x0, 0x0015), 160: (0x0, 0x0000)}
    rows = _both(_standby_stim(170, w))
    assert _st(rows, 100, 104) == [4, 8, 8, 9]
    assert all(r["band"] == 47 and r["word"] == rows[100]["word"] for r in rows[100:111])
    assert rows[100]["word"] != 0x0A40 and rows[110]["rdata7"] == 47
    assert _st(rows, 110, 117) == [9, 1, 2, 3, 3, 7, 4]
    assert _bit(rows[110], 12) == 1 and _bit(rows[111], 12) == 0
    assert rows[112]["word"] == 0x0E00 and rows[112]["band"] == 47
    assert (rows[112]["kp_f"], rows[112]["ki_f"]) == (192, 255)
    assert _st(rows, 150, 154) == [4, 8, 8, 9]
    assert _st(rows, 160, 163) == [9, 0, 0]
    assert rows[161]["en_dco"] == 0 and rows[161]["div_rstb"] == 0
    assert rows[161]["word"] == rows[160]["word"] and rows[162]["word"] == 0x0E00


def test_known_ring_stopping_after_a_wake_is_retried_from_the_release():
    """LOCKWIN.W = 16 (written at 3: the empty window shorter than the watch's 64 edges);
    STANDBY_WAKE's standby and wake (RUN from 125), then no feedback edge and up = 1 from 121
    (the ring dead after the wake).  The frequency check is armed at 128, its empty window
    ends at 143 (fb_dead): a retry while wk: PARK (6) at 143, then RELEASE (2) at 144, START
    at 145 and 146, ALIGN at 147, RUN from 148: no LOAD, the codes as the retry's edge left
    them (143: the loop still runs at that edge, as at any retry) until 148; en_dco
    low at 143 and 144, div_rstb at 143; STATUS.retries 1.  The gear: back to its first stage
    at the wake for the proportional gain alone (pgear: KP 96, KI = GAIN.KI = 4, an integral
    step of 4 x 86 >> 7 = 2 LSB), and with up never changing it never steps.  So the
    integrator, 4096 as stored, falls 2 a closed-loop edge: 4060 after the 18 updates 126 to
    143, held to 148, 3932 after the 64 updates 149 to 212, far from a pin.  The retry's
    frequency check is armed at 151 and its empty window ends at 166 (fb_dead again, with the
    retry spent, SEARCH.R = 1: no action).  The watch counts the closed-loop edges from the
    retry's RUN (its count restarts while the loop does not run): WAKE_CLAIMS x LOCKCLAIM.W =
    4 x 16 = 64 of them, 149 to 212, pass without the claim, so the fallback comes at 213:
    LOAD (1) with STATUS.fallback 1, then a band search (state 5 from 217), the gear back to
    acquisition (192, 255) at 214."""
    w = {3: (0x3, 0x0410), 100: (0x0, 0x0015), 120: (0x0, 0x0005)}
    stim = _standby_stim(230, w)
    stim = stim[:121] + [(1, 0, wr) for _, _, wr in stim[121:]]
    rows = _both(stim)
    assert _st(rows, 120, 126) == [9, 2, 3, 3, 7, 4]
    assert _st(rows, 142, 150) == [4, 6, 2, 3, 3, 7, 4, 4]
    assert [r["en_dco"] for r in rows[142:146]] == [1, 0, 0, 1]
    assert [r["div_rstb"] for r in rows[142:145]] == [1, 0, 1]
    assert all(rows[k][f] == rows[143][f] for k in range(144, 149)
               for f in ("band", "word", "integ"))
    assert rows[149]["word"] != rows[143]["word"]
    assert (rows[144]["rdata6"] >> 8) & 3 == 1
    from model.logic_twin import WAKE_CLAIMS
    assert WAKE_CLAIMS == 4
    assert all((r["kp_f"], r["ki_f"]) == (96, 4) for r in rows[121:214])
    assert (rows[214]["kp_f"], rows[214]["ki_f"]) == (192, 255)
    integ = [4096 - 2 * (k - 125) for k in range(125, 144)] + [4060] * 5 \
        + [4060 - 2 * (k - 148) for k in range(149, 213)]
    assert [r["integ"] for r in rows[125:213]] == integ, \
        [(k, r["integ"]) for k, r in enumerate(rows) if 125 <= k < 213][::8]
    assert rows[143]["integ"] == 4060 and rows[212]["integ"] == 3932
    assert not any(r["state"] in (1, 5, 6) for r in rows[144:213])
    assert not any(r["state"] in (1, 5) for r in rows[100:213])
    assert all(r["state"] == 4 for r in rows[148:213])
    assert _st(rows, 212, 218) == [4, 1, 2, 3, 3, 5]
    assert _bit(rows[212], 13) == 0 and _bit(rows[213], 13) == 1
    assert all(r["ovf"] == 0 and r["locked"] == 0 and r["lol"] == 0 for r in rows[101:218])
