"""Python twin of Asrota's logic asrota_ctrl (rtl/), bit for bit at its outputs.

AsrotaLogic steps the logic one falling reference edge at a time: every register of the RTL is
an attribute here, and clock(up) computes what each flop takes at that edge from the values
before it, exactly as the RTL's always_ff blocks do (nonblocking assignments: every right-hand
side reads the registers as they were before the edge).  tests/test_logic_twin.py runs the RTL
and this twin on the same stimulus and compares every output at every edge.

Register port: write(addr, data) presents one write for the next clock(), as reg_we high at
that falling edge; read(addr) is reg_rdata, combinational from the registers (after the last
clock).

Reset: asrota_ctrl's reset synchroniser (rst_meta, rst_sync_n: two flops on the falling edge,
cleared by rst_n) holds the logic in reset for the first RST_SYNC = 2 falling edges after
rst_n rises.  reset() starts the twin at the logic's first edge out of reset, the
synchroniser already released: the first clock() is the first edge that takes a write (the
cycle 0 of the model's loop, of the register map's counts and of the co-simulation wrapper's
write schedule).  reset(synchroniser=True) starts it where rst_n has just risen (between two
edges), as the RTL's testbenches release it: the next RST_SYNC clock()s only move the
synchroniser, a write presented at them is lost and the outputs stay at their reset values,
edge for edge as the RTL.  The map is docs/register_map.md; the addresses, field positions, reset values, state
codes and FC_HOLD come from model/register_decode.py, which `make registers` generates from
model/register_map.py, the one table of the project; FIELD_REG below says which of the twin's
registers each field reads and writes.

The feedback clock: clock(up, fb) takes the number of fb rising edges since the last falling
edge (1 a cycle in lock; 0 or 2 in a cycle where the loop slips a period; 0 while the divider
is held or the ring is dead), which fb_count's Gray counter holds at the sampling edge.

Modules and the sections of the cited dissertation (Hoeppner, Clock Generator Circuits for
Low-Power Heterogeneous Multiprocessor Systems-on-Chip) they follow:
  regs         the register block
  sequencer    start-up: presets, divider released while the ring is parked, ring started one
               edge later, then band search or (preset start) one aligned divider restart
               with the ring running (Section 4.1.5.4, restart at a known phase) and the
               closed loop; a start that finds the ring dead parks it and runs again, up to
               SEARCH.R times; standby (CTRL.standby: from RUN the divider held 2 edges with
               the ring running, then the ring parked, codes, gear and the modulator kept)
               and its wake by the preset start's path without its load, watched until its
               lock and falling back to a band search (STATUS.fallback) when it does not hold
  band_search  binary search of the coarse band with the detector as frequency comparator
               after an aligned restart of the feedback divider (Sections 4.2.2 and 4.3.2)
  pi_filter    proportional-integral filter on the decision (Section 4.1.3.1, Eqs. 4.4 and
               4.5; Section 4.2.1.2), gains scheduled by band, one-way gear (Section 4.1.5.1)
  dsm          first-order delta-sigma of the word in half units, split into the fine
               thermometer and the half-unit dsm bit (Section 4.1.3.2, Eqs. 4.8 to 4.10)
  lock_detect  lock claimed from detector transitions in claim windows (LOCKCLAIM) and lost
               on poor lock windows (LOCKWIN) (Section 4.2.1.3), sticky loss of lock, the
               gear flag and its stages (one at every second change of the decision), the
               lock flag (the claim with the gear at its end), and the frequency check
               on fb (fb_count: a slip of a feedback period drops lock; no feedback edge over
               a lock window restarts the ring)
"""
from __future__ import annotations

from dataclasses import dataclass

from . import register_decode as rd

# ---- constants shared with the RTL (each is named in the RTL module that uses it) ----------
WORD_MAX = 8192          # 32.0 fine units, in 1/256 unit
WORD_MID = 4096          # 16.0: the middle of the fine range
WORD_Q1 = 2048           # 8.0: a quarter of the range
WORD_Q3 = 6144           # 24.0: three quarters
BAND_FIRST = 64          # first trial band of the search (bit 6)
SCHED_SHIFT = 7          # S of the gain scheduling: kp_eff = KP (band + B0) / 2^S
N_STEP = 9               # band search: 7 binary steps, the half-band check, the loop's restart
PIN = 16                 # consecutive clamped integrator updates that raise ovf

# sequencer states (STATUS.state; model/register_decode.py)
S_IDLE, S_LOAD, S_RELEASE, S_START, S_RUN, S_SEARCH, S_PARK, S_ALIGN = (
    rd.S_IDLE, rd.S_LOAD, rd.S_RELEASE, rd.S_START, rd.S_RUN, rd.S_SEARCH, rd.S_PARK, rd.S_ALIGN)
S_HOLD, S_STANDBY = rd.S_HOLD, rd.S_STANDBY
WAKE_CLAIMS = rd.WAKE_CLAIMS   # claim windows a wake from standby has to claim lock in

# register addresses (model/register_decode.py)
A_CTRL, A_RATIO, A_GAIN, A_LOCKWIN, A_BAND, A_FINE = (rd.A_CTRL, rd.A_RATIO, rd.A_GAIN,
                                                      rd.A_LOCKWIN, rd.A_BAND, rd.A_FINE)
A_STATUS, A_TUNE, A_FINEWORD, A_GAINACQ, A_SCHED, A_SEARCH = (rd.A_STATUS, rd.A_TUNE,
                                                              rd.A_FINEWORD, rd.A_GAINACQ,
                                                              rd.A_SCHED, rd.A_SEARCH)
FC_HOLD = rd.FC_HOLD     # reference cycles fc and fc_req hold after a toggle
RST_SYNC = 2             # falling edges from rst_n's release to the logic's first (asrota_ctrl's
                         # reset synchroniser, rst_meta and rst_sync_n)

# The twin's register behind each field of the map (regs.sv's port of the same meaning);
# None: a pulse that reads 0 (CTRL.restart).  Every field of the table must be here.
FIELD_REG = {
    ("CTRL", "enable"): "enable", ("CTRL", "open_loop"): "open_loop",
    ("CTRL", "preset"): "preset", ("CTRL", "restart"): None, ("CTRL", "standby"): "standby",
    ("RATIO", "fc"): "ratio",
    ("GAIN", "KP"): "kp", ("GAIN", "KI"): "ki",
    ("LOCKWIN", "W"): "win", ("LOCKWIN", "M"): "m_thr",
    ("LOCKCLAIM", "W"): "cwin", ("LOCKCLAIM", "M"): "cm_thr",
    ("BAND", "band"): "band_pre",
    ("FINE", "fine"): "fine_pre",
    ("STATUS", "locked"): "locked", ("STATUS", "lol"): "lol", ("STATUS", "ovf"): "ovf",
    ("STATUS", "sat"): "sat", ("STATUS", "state"): "state", ("STATUS", "gear"): "trk",
    ("STATUS", "retries"): "tries", ("STATUS", "fc_busy"): "fc_busy",
    ("STATUS", "standby"): "stby", ("STATUS", "fallback"): "fbk",
    ("TUNE", "band"): "band",
    ("FINEWORD", "word"): "word",
    ("GAINACQ", "KP"): "kpa", ("GAINACQ", "KI"): "kia",
    ("SCHED", "B0"): "b0", ("SCHED", "off"): "sched_off", ("SCHED", "wake_trk"): "wake_trk",
    ("SEARCH", "W"): "sw", ("SEARCH", "S"): "ss", ("SEARCH", "R"): "rmax",
}
_TABLE_FIELDS = {(r, f[0]) for r, fs in rd.FIELDS.items() for f in fs}
if set(FIELD_REG) != _TABLE_FIELDS:
    raise ImportError("logic_twin.FIELD_REG does not match the register table's fields: "
                      f"{sorted(set(FIELD_REG) ^ _TABLE_FIELDS)}")
# per address: (twin register, lsb, width) of every field that reads back (not a pulse), and
# of every field that a write sets (rw)
_READ = {rd.ADDR[r]: tuple((FIELD_REG[(r, n)], lsb, w) for n, lsb, w, acc, _ in fs
                           if acc != "w1p") for r, fs in rd.FIELDS.items()}
_WRITE = {rd.ADDR[r]: tuple((FIELD_REG[(r, n)], lsb, w) for n, lsb, w, acc, _ in fs
                            if acc == "rw") for r, fs in rd.FIELDS.items()}

# reset values of the written fields (the twin's names for them)
RESET = {FIELD_REG[(r, n)]: reset for r, fs in rd.FIELDS.items()
         for n, lsb, w, acc, reset in fs if acc == "rw"}


def _bits(data: int, lsb: int, width: int) -> int:
    return (data >> lsb) & ((1 << width) - 1)


def compare(v1: int, l1: int, l2: int, runs: int) -> int:
    """The band search's frequency comparison from the decisions after an aligned restart:
    1 = slow (the DCO must speed up), 0 = fast.

    After the restart the detector's phase starts near zero, offset by up to a DCO period
    (the ring's phase when the divider is released), and moves by the period error every
    reference cycle (Eq. 4.28 of Section 4.3.2); it wraps at half a reference period.  The
    decisions thus come as runs: a short offset run (the offset's sign), a long run of the
    true sign, then equal runs of alternating sign once the phase wraps.  The comparison takes
    the first run (value v1, length l1) and the second (l2): the second run's value when it is
    more than twice as long as the first (the first was the offset), else the first run's.
    One run only: its value."""
    if runs == 0:
        return v1
    return (1 - v1) if l2 > 2 * l1 else v1


def sched_factor(band: int, b0: int, off: int) -> int:
    """F of the gain scheduling: band + B0, or 2^S (128) when scheduling is off."""
    return (1 << SCHED_SHIFT) if off else band + b0


def kick(kp: int, f: int) -> int:
    """Proportional kick in 1/256 fine unit: kp_eff = KP F / 2^S fine-unit sixteenths, i.e.
    (KP F) >> 3 in word LSBs (floor).  With F = 2^S it is 16 KP: KP in 1/16 unit."""
    return (kp * f) >> 3


def istep(ki: int, f: int) -> int:
    """Integral step in 1/256 fine unit: ki_eff = (KI F) >> S (floor); KI in 1/256 unit at
    F = 2^S."""
    return (ki * f) >> SCHED_SHIFT


@dataclass
class Outputs:
    """The logic's outputs after one falling edge (and the twin's view of its state)."""
    en_dco: int
    div_rstb: int
    band: int
    fine: int          # ones of the thermometer fine[31:0]
    dsm: int
    fc: int
    fc_req: int
    locked: int
    lol: int
    ovf: int
    state: int
    word: int          # the fine word, 1/256 unit

    def __getitem__(self, name):
        return getattr(self, name)

    @property
    def fine_bits(self) -> int:
        """fine[31:0] as the register map defines it: fine[i] = 1 for i below the ones."""
        return (1 << self.fine) - 1


class AsrotaLogic:
    """Bit-exact twin of asrota_ctrl.  reset(), write(addr, data), clock(up), read(addr)."""

    # the modulator's levels a fine unit: it dithers the word in half units (rtl/dsm.sv), which
    # shapes the DCO's mean period against the word (model.dco.fine_mean_s)
    DSM_LEVELS = 2

    def __init__(self, synchroniser: bool = False):
        # reset() with no argument unless asked: a subclass's reset() of the one-argument form
        # (the model's tests) still works
        if synchroniser:
            self.reset(synchroniser=synchroniser)
        else:
            self.reset()

    # ------------------------------------------------------------------------------------
    def reset(self, synchroniser: bool = False) -> None:
        """rst_n low, then high: every flop at its reset value (the RTL's asynchronous reset).
        synchroniser False: the reset synchroniser already released (the next clock() is the
        logic's first edge); True: rst_n has just risen, the next RST_SYNC edges are still in
        reset (module docstring)."""
        if not isinstance(synchroniser, bool):
            raise ValueError(f"synchroniser must be True or False, got {synchroniser!r}")
        self.rst_meta = self.rst_sync_n = 0 if synchroniser else 1
        for k, v in RESET.items():
            setattr(self, k, v)
        self.restart_q = 0
        # sequencer
        self.state, self.scnt, self.en_dco, self.div_rstb, self.band = S_IDLE, 0, 0, 0, 64
        self.srch = self.tries = 0
        self.wk = self.fsrch = self.fbk = self.wcnt = 0    # standby's wake, its watch
        # band search
        self.bs_act = self.bs_rph = 0
        self.bs_step = self.bs_cnt = self.bs_res = self.bs_low = 0
        self.bs_v1 = self.bs_l1 = self.bs_l2 = self.bs_runs = self.bs_prev = 0
        self.bs_cok = self.bs_cused = self.bs_cdir = 0
        self.ovf = 0
        # pi filter
        self.word = self.integ = WORD_MID
        self.sat = 0
        self.pin_cnt = 0
        self.gstage = 1
        # dsm
        self.acc = 0
        self.dsm = 0
        self.fine = 16
        # lock detect
        self.up_q = self.win_cnt = self.trans_cnt = self.poor_q = 0
        self.cwin_cnt = self.ctrans_cnt = self.good_q = 0
        self.claimed = self.locked = self.lol = self.trk = 0
        self.gpair = self.pgear = 0
        # frequency check: fb_count (the fb edge count, two synchroniser flops, the last
        # count) and lock_detect's slip count
        self.fb_n = self.s1 = self.s2 = self.fb_last = 0
        self.age = self.slip = self.slipw = self.slipl = self.zcnt = 0
        # fc handshake
        self.fc, self.fc_req, self.fc_pend, self.fc_hold = rd.FC_RESET, 0, 0, 0
        self._wr = None

    def write(self, addr: int, data: int) -> None:
        """Present a register write for the next clock() (reg_we high at that edge)."""
        if not (0 <= addr < 16 and 0 <= data < 1 << 16):
            raise ValueError(f"write({addr!r}, {data!r}): address 0..15, data 0..65535")
        self._wr = (addr, data)

    # ------------------------------------------------------------------------------------
    def read(self, addr: int) -> int:
        """reg_rdata for reg_addr = addr (docs/register_map.md)."""
        return sum((getattr(self, reg) & ((1 << w) - 1)) << lsb
                   for reg, lsb, w in _READ.get(addr & 0xF, ()))

    @property
    def fc_busy(self) -> int:
        """STATUS.fc_busy (regs.sv): a RATIO value not yet out, the toggle due, the hold
        counting, or the divider in reset."""
        return int(bool(self.fc_pend or self.fc_hold or self.ratio != self.fc
                        or not self.div_rstb))

    @property
    def stby(self) -> int:
        """STATUS.standby (the sequencer's stby): HOLD or STANDBY; dsm's hold."""
        return int(self.state in (S_HOLD, S_STANDBY))

    @property
    def pre(self) -> int:
        """The start's kind (the sequencer's pre): CTRL.preset unless a wake's fallback asked
        for a band search."""
        return int(bool(self.preset) and not self.fsrch)

    def gains(self) -> tuple[int, int]:
        """(KP, KI) the filter runs at from the registers now (asrota_ctrl's kp_f, ki_f): the
        acquisition gains until the first claim, then max(GAIN, GAINACQ >> gstage), the
        integral gain GAIN.KI after a wake (pgear)."""
        if self.trk:
            ki = self.ki if self.pgear else max(self.ki, self.kia >> self.gstage)
            return (max(self.kp, self.kpa >> self.gstage), ki)
        return self.kpa, self.kia

    def at_track(self) -> bool:
        """asrota_ctrl's at_track: the gear at its end, the filter at the tracking gains (GAIN)
        or at the gear's last stage (7)."""
        kp, ki = self.gains()
        return bool(self.trk) and ((kp == self.kp and ki == self.ki) or self.gstage == 7)

    def outputs(self) -> Outputs:
        return Outputs(self.en_dco, self.div_rstb, self.band, self.fine, self.dsm, self.fc,
                       self.fc_req, self.locked, self.lol, self.ovf, self.state, self.word)

    # ------------------------------------------------------------------------------------
    def clock(self, up: int, fb: int) -> Outputs:
        """One falling edge of clk_ref with the detector's decision `up` (1: feedback late,
        the DCO must speed up), `fb` the feedback clock's rising edges since the last falling
        edge (0 to 7), and the write presented by write(), if any.

        In the order of the code below (each block the RTL module of the same name):
          sequencer    IDLE -> LOAD -> RELEASE (div_rstb 1, ring parked) -> START (en_dco 1,
                       2 edges) -> SEARCH or, with CTRL.preset, ALIGN (div_rstb 0 one edge,
                       the ring running) -> RUN (Section 4.1.5.4: restart at a known phase); !enable -> IDLE, a restart -> LOAD, at once; a dead
                       start (every trial slow and band 0's fast end still slow, or a preset
                       start pinned at word 0 before any lock) -> PARK (en_dco 0, div_rstb 0)
                       -> LOAD while fewer than SEARCH.R retries were used, else ovf.
                       Standby: a RUN edge that sees CTRL.standby (run low there) -> HOLD
                       (div_rstb 0, 2 edges) -> STANDBY (en_dco 0) until an edge sees it 0 ->
                       RELEASE (wk) -> START -> ALIGN -> RUN; while wk, at a closed-loop edge
                       without the claim, lol set, ovf, the pin or WAKE_CLAIMS claim windows
                       passed -> LOAD with a band search (fsrch, fbk); a retry while wk
                       (fb_dead only) -> PARK -> RELEASE.
          band_search  SAR over 7 bits, trial t = res | 2^(6-i) at word 16.0; an aligned
                       divider restart before each comparison (Section 4.3.2, Eq. 4.28:
                       dt(n) = t_offset + n (N T_DCO - T_ref)); compare() on the first two runs
                       of decisions; the half-band check; closed-loop band corrections (a
                       second only back the other way).
          pi_filter    F = band + B0 (or 128), kick = (KP F) >> 3, step = (KI F) >> 7 with the
                       gear's (KP, KI);  word = integral + e kick, integral += e step,
                       e = -1 for up = 1 (Section 4.1.3.1, Eqs. 4.4, 4.5), both clamped to
                       0 .. 32.0; pin after 16 clamped integral updates in a row.
          dsm          (held in HOLD and STANDBY) on the word in half units (the dsm unit is
                       half a fine unit):
                       acc = (acc + word_d[6:0]) mod 128, L = word_d[13:7] + carry, fine = L >> 1
                       (thermometer), dsm = L & 1 (Section 4.1.3.2, Eqs. 4.8 to 4.10).
          lock_detect  two windows counting changes of up, each restarting at its own end:
                       claim windows (LOCKCLAIM W, M): two in a row with >= M changes and no
                       trip set the claim (and the tracking gear, one way: Section 4.1.5.1),
                       ignored while claimed; lock windows (LOCKWIN W, M): two in a row with
                       2 count < M, the first ending while claimed, clear it and set the
                       sticky lol (Section 4.2.1.3); every second change of up after the first
                       claim steps the gear; the lock flag (`locked`, a register) is the claim
                       after the edge with the gear at its end (at_track before the edge);
                       ovf inhibits lock.  The frequency check: from run's third edge
                       the slip count D += edges - 1 (edges: fb_count's synchronised count of
                       one cycle); |D| = 2 is a trip: lock lost at once (lol), before lock the
                       claim window spoilt and, where a claim or lock window's count alone
                       was good, lol (a beat taken for lock); LOCKWIN.W edges in a row without
                       an fb edge: fb_dead, a retry.
          regs         fields written at this edge; fc takes a RATIO value at an edge with no
                       handshake under way and div_rstb high, fc_req toggles at the next, then
                       both hold FC_HOLD cycles; at the edge div_rstb falls fc_req is cleared,
                       and fc holds while it is low and FC_HOLD cycles after it rises.
        While the reset synchroniser still holds the logic (reset(synchroniser=True), the
        first RST_SYNC edges), an edge moves the synchroniser only and the write is lost."""
        up = 1 if up else 0
        if isinstance(fb, bool) or not isinstance(fb, int) or not 0 <= fb <= 7:
            raise ValueError(f"fb must be the feedback edges of one cycle, 0..7, got {fb!r}")
        if not self.rst_sync_n:
            # asrota_ctrl's reset synchroniser: rst_sync_n takes rst_meta, rst_meta takes 1;
            # every other flop takes its reset again at this edge (the write is lost)
            self._wr = None
            self.rst_meta, self.rst_sync_n = 1, self.rst_meta
            return self.outputs()
        if self._wr is None:
            we, addr, data = 0, 0, 0
        else:
            we, (addr, data) = 1, self._wr
        self._wr = None
        n = {}                                     # next values of the registers

        # ---- regs: pulses from the write at this edge --------------------------------------
        clr_lol = we and addr == A_STATUS and _bits(data, rd.STATUS_LOL_LSB, 1)
        stby = self.stby
        wr_tune = we and addr == A_TUNE and self.open_loop and not stby
        wr_fword = we and addr == A_FINEWORD and self.open_loop and not stby

        # ---- fb_count: the synchronised count, its edges of one cycle (values before the edge)
        fb_edges = (self.s2 - self.fb_last) & 7
        n["fb_n"] = (self.fb_n + fb) & 7
        n["s1"], n["s2"], n["fb_last"] = n["fb_n"], self.s1, self.s2

        # ---- sequencer: who drives the codes at this edge ----------------------------------
        st = self.state
        pre = self.pre
        abort = ((not self.enable) or self.restart_q or st in (S_IDLE, S_LOAD, S_PARK)
                 or stby)
        bs_start = ((st == S_START) and self.scnt == 1 and not pre and not self.wk
                    and not abort)
        hold = self.open_loop

        # ---- pi_filter combinational (gains: gear and scheduling) --------------------------
        # (a RUN edge that sees CTRL.standby is the standby's entry: the loop does not run)
        run = (st == S_RUN and not self.open_loop and self.enable and not self.restart_q
               and not self.standby)
        # ---- lock_detect combinational: the frequency check ------------------------------
        armed = run and not self.ovf and self.age == 2
        slip_d = self.slip + fb_edges - 1
        trip = armed and abs(slip_d) >= 2
        zero = armed and fb_edges == 0
        fb_dead = zero and self.zcnt == ((self.win - 1) & 0xFF)
        f = sched_factor(self.band, self.b0, self.sched_off)
        # the gear: acquisition gains until the first claim, then halved at every second
        # change of up (gstage 1 .. 7) down to the tracking gains
        kp_sel, ki_sel = self.gains()
        kk, ii = kick(kp_sel, f), istep(ki_sel, f)
        e = -1 if up else 1
        p_sum = self.integ + e * kk
        i_sum = self.integ + e * ii
        p_clamp = p_sum < 0 or p_sum > WORD_MAX
        i_clamp = i_sum < 0 or i_sum > WORD_MAX
        p_word = min(max(p_sum, 0), WORD_MAX)
        i_word = min(max(i_sum, 0), WORD_MAX)
        # the integrator's PIN-th clamp in a row (independent of a load at this edge)
        pin_hit = 1 if (run and i_clamp and self.pin_cnt == PIN - 1) else 0
        pin_top = 1 if (pin_hit and i_sum > WORD_MAX) else 0

        # ---- band_search combinational --------------------------------------------------
        step, res = self.bs_step, self.bs_res
        s_i, w_i = self.ss, max(1, self.sw)
        counting = self.bs_act and not self.bs_rph
        k = self.bs_cnt
        first = k == s_i
        if k < s_i:
            v1_n, l1_n, l2_n, runs_n, prev_n = self.bs_v1, 0, 0, 0, self.bs_prev
        elif first:
            v1_n, l1_n, l2_n, runs_n, prev_n = up, 1, 0, 0, up
        else:
            v1_n, l1_n, l2_n, runs_n, prev_n = self.bs_v1, self.bs_l1, self.bs_l2, \
                self.bs_runs, up
            if up != self.bs_prev:
                runs_n = min(self.bs_runs + 1, 2)
                if self.bs_runs == 0:
                    l2_n = 1
            elif self.bs_runs == 0:
                l1_n = min(self.bs_l1 + 1, 255)
            else:
                l2_n = min(self.bs_l2 + 1, 255)
        last = counting and k >= s_i and (runs_n == 2 or k == s_i + w_i - 1)
        slow = compare(v1_n, l1_n, l2_n, runs_n)
        fast = not slow
        ovf_set = 0
        low_n = self.bs_low
        if step <= 6:
            t = res | (1 << (6 - step))
            res_n = t if fast else res
            if step < 6:
                nband, nword = res_n | (1 << (5 - step)), WORD_MID
            else:
                low_n = 1 if res_n == 0 else 0
                nband, nword = res_n, (0 if res_n == 0 else WORD_MAX)
        else:
            res_n = res
            if self.bs_low:                    # checked at the fast end of band 0
                if slow:
                    ovf_set, nband, nword = 1, 0, WORD_MID
                else:
                    nband, nword = 0, WORD_Q1
            elif fast:                         # checked at the slow end of band res
                if res == 127:
                    ovf_set, nband, nword = 1, 127, WORD_MID
                else:
                    nband, nword = res + 1, WORD_Q1
            else:
                nband, nword = res, WORD_Q3
        adv = self.bs_act and not hold and not abort
        bs_rel = adv and self.bs_rph
        bs_rst = adv and not self.bs_rph and last
        bs_done = bs_rel and step == N_STEP - 1
        # a dead start: the search's check at band 0's fast end still slow after every trial
        # was slow, or a preset start's integrator pinned at 0 before any lock and any ovf; a
        # retry while fewer than SEARCH.R were used (no ovf at that edge)
        bs_dead = bs_rst and step == N_STEP - 2 and self.bs_low and slow
        retry = ((bs_dead or fb_dead or (pin_hit and not pin_top and not self.trk
                                         and not self.srch and not self.ovf
                                         and not self.wk))
                 and self.tries < self.rmax)
        # band correction after a search, before the first lock: the integrator pinned at the
        # slow end (top) -> the next band, word 8.0; at the fast end -> the band before, word
        # 24.0; at band 127 or 0, a third time, or a second time the same way: ovf
        # (a second correction only back the other way: a transient clamp while the loop
        # slews from a far start can send the first one the wrong way)
        corr = (pin_hit and self.bs_cok and not self.trk
                and (not self.bs_cused or pin_top != self.bs_cdir))
        corr_go = corr and (self.band != 127 if pin_top else self.band != 0)
        bs_set = bs_start or bs_rst or corr_go
        if bs_start:
            bs_band, bs_word = BAND_FIRST, WORD_MID
        elif corr_go:
            bs_band, bs_word = ((self.band + 1, WORD_Q1) if pin_top
                                else (self.band - 1, WORD_Q3))
        else:
            bs_band, bs_word = nband, nword

        fload = wr_fword or st in (S_IDLE, S_LOAD) or bs_set
        if wr_fword:
            fval = _bits(data, rd.FINEWORD_WORD_LSB, rd.FINEWORD_WORD_WIDTH)
        elif st == S_IDLE or (st == S_LOAD and pre):
            fval = self.fine_pre
        elif st == S_LOAD:
            fval = WORD_MID
        else:
            fval = bs_word
        fval = min(fval, WORD_MAX)
        if fload:
            word_d, integ_d, sat_d, pin_d = fval, fval, 0, 0
        elif run:
            word_d, integ_d = p_word, i_word
            sat_d = 1 if (p_clamp or i_clamp) else 0
            if i_clamp:
                pin_d = min(self.pin_cnt + 1, PIN - 1)
            else:
                pin_d = 0
        else:
            word_d, integ_d, sat_d, pin_d = self.word, self.integ, self.sat, self.pin_cnt
        n["word"], n["integ"], n["sat"], n["pin_cnt"] = word_d, integ_d, sat_d, pin_d

        # ---- dsm -------------------------------------------------------------------------
        # first-order modulator of the word in half units (the dsm unit is half a fine unit):
        # L = word_d[13:7] + carry of (acc + word_d[6:0]) mod 128, thermometer L >> 1, dsm L & 1
        # (held in standby: HOLD and STANDBY)
        if not stby:
            s = self.acc + (word_d & 0x7F)
            lvl = (word_d >> 7) + (s >> 7)
            n["acc"], n["dsm"], n["fine"] = s & 0x7F, lvl & 1, min(lvl >> 1, 32)

        # ---- lock_detect combinational: lol set at this edge (lol_set) ---------------------
        trans = up != self.up_q
        cnt_now = self.trans_cnt + 1 if (trans and self.trans_cnt != 255) else self.trans_cnt
        ccnt_now = (self.ctrans_cnt + 1 if (trans and self.ctrans_cnt != 255)
                    else self.ctrans_cnt)
        wlast = self.win_cnt == ((self.win - 1) & 0xFF)            # the lock window's end
        clast = self.cwin_cnt == ((self.cwin - 1) & 0xFF)          # the claim window's end
        slipw_now = self.slipw or trip
        poor = 2 * cnt_now < self.m_thr
        lbeat = cnt_now >= self.m_thr and (self.slipl or trip)     # the lock window's beat
        cbeat = ccnt_now >= self.cm_thr and slipw_now              # the claim window's beat
        if not run:
            lol_set = False
        elif self.ovf:
            lol_set = bool(self.claimed)        # ovf drops a lock: loss of lock
        else:
            lol_set = ((wlast and ((poor and self.poor_q and self.claimed)
                                   or (lbeat and not self.claimed)))
                       or (clast and not self.claimed and cbeat) or (trip and self.claimed))

        # ---- sequencer combinational: the wake's watch (fall: back to a band search) -------
        wlimit = (self.cwin or 256) * WAKE_CLAIMS
        fall = (self.wk and run and not self.claimed
                and (lol_set or self.ovf or pin_hit or self.wcnt >= wlimit))

        # ---- band_search registers ------------------------------------------------------
        n["ovf"] = self.ovf
        clr = dict(bs_cnt=0, bs_v1=0, bs_l1=0, bs_l2=0, bs_runs=0, bs_prev=0)
        if abort:
            n.update(bs_act=0, bs_rph=0, bs_step=0, bs_res=0, bs_low=0, bs_cok=0, bs_cused=0,
                     bs_cdir=0, **clr)
            if st == S_LOAD:
                n["ovf"] = 0
        elif bs_start:
            n.update(bs_act=1, bs_rph=1, bs_step=0, bs_res=0, bs_low=0, bs_cok=0, bs_cused=0,
                     bs_cdir=0, **clr)
        elif corr_go:
            n.update(bs_act=1, bs_rph=1, bs_step=N_STEP - 1, **clr)
            if self.bs_cused:
                n["bs_cok"] = 0
            else:
                n.update(bs_cused=1, bs_cdir=pin_top)
        elif adv:
            if self.bs_rph:
                n.update(bs_rph=0, **clr)
                if step == N_STEP - 1:
                    n["bs_act"] = 0
            elif last:
                n.update(bs_rph=1, bs_step=step + 1, bs_res=res_n, bs_low=low_n)
                if ovf_set and not retry:
                    n["ovf"] = 1
                if step == N_STEP - 2:         # the check decided: corrections are allowed
                    n.update(bs_cok=0 if ovf_set else 1, bs_cused=0)
            else:
                n.update(bs_cnt=(k + 1) & 0x1FF, bs_v1=v1_n, bs_l1=l1_n, bs_l2=l2_n,
                         bs_runs=runs_n, bs_prev=prev_n)
        if pin_hit and not corr_go:
            if not retry:
                n["ovf"] = 1
            n["bs_cok"] = 0
        if fall:
            # band_search sees a fallback as a retry (asrota_ctrl: retry || fall): no ovf at
            # that edge.  While wk the search is idle (no trial, no correction: its allowance
            # was cleared in standby), so its ovf keeps its value
            n["ovf"] = self.ovf

        # ---- sequencer registers --------------------------------------------------------
        if wr_tune:
            n["band"] = _bits(data, rd.TUNE_BAND_LSB, rd.TUNE_BAND_WIDTH)
        elif st == S_IDLE or (st == S_LOAD and pre):
            n["band"] = self.band_pre
        elif st == S_LOAD:
            n["band"] = BAND_FIRST
        elif bs_set:
            n["band"] = bs_band
        # the wake's watch: closed-loop edges since the loop closed (saturating at 11 bits)
        n["wcnt"] = min(self.wcnt + 1, 0x7FF) if (run and self.wk) else 0
        if self.claimed:
            n["wk"] = 0
        if not self.enable:
            n.update(state=S_IDLE, scnt=0, en_dco=0, div_rstb=0, wk=0, fsrch=0)
        elif self.restart_q:
            n.update(state=S_LOAD, scnt=0, en_dco=0, div_rstb=0, tries=0, wk=0, fsrch=0,
                     fbk=0)
        elif retry:
            n.update(state=S_PARK, scnt=0, en_dco=0, div_rstb=0, tries=self.tries + 1)
        elif fall:
            n.update(state=S_LOAD, scnt=0, en_dco=0, div_rstb=0, tries=0, wk=0, fsrch=1,
                     fbk=1)
        elif st == S_IDLE:
            n.update(state=S_LOAD, tries=0, fbk=0)
        elif st == S_PARK:
            if self.wk:                        # a retry while wk: the wake again, no load
                n.update(state=S_RELEASE, div_rstb=1)
            else:
                n["state"] = S_LOAD
        elif st == S_LOAD:
            n.update(state=S_RELEASE, div_rstb=1, srch=0)
        elif st == S_RELEASE:
            n.update(state=S_START, en_dco=1, scnt=0)
        elif st == S_START:
            n["scnt"] = self.scnt ^ 1
            if self.scnt:
                if pre or self.wk:
                    n.update(state=S_ALIGN, div_rstb=0)
                else:
                    n.update(state=S_SEARCH, div_rstb=0, srch=1)
        elif st == S_ALIGN:
            n.update(state=S_RUN, div_rstb=1)
        elif st == S_SEARCH:
            if bs_rel:
                n["div_rstb"] = 1
            if bs_rst:
                n["div_rstb"] = 0
            if bs_done:
                n["state"] = S_RUN
        elif st == S_RUN:
            if corr_go:
                n.update(state=S_SEARCH, div_rstb=0)
            elif self.standby:                 # the standby's entry: the divider into reset
                n.update(state=S_HOLD, div_rstb=0, scnt=0, fbk=0)
        elif st == S_HOLD:
            n["scnt"] = self.scnt ^ 1
            if self.scnt:                      # the ring parks two edges after the entry
                n.update(state=S_STANDBY, en_dco=0)
        elif st == S_STANDBY:
            if not self.standby:               # the wake: released with the ring parked
                n.update(state=S_RELEASE, div_rstb=1, wk=1, tries=0)
        else:
            n.update(state=S_IDLE, en_dco=0, div_rstb=0)

        # ---- lock_detect ----------------------------------------------------------------
        n["up_q"] = up
        lol = self.lol
        if clr_lol:
            lol = 0
        if lol_set:                            # every set of lol (lock_detect's lol_set)
            lol = 1
        # the wake's edge (the sequencer's `wake`) takes the gear back to its first stage
        # (lock_detect's regear, trk kept) unless SCHED.wake_trk keeps the stored gear
        wake = st == S_STANDBY and not self.standby and self.enable and not self.restart_q
        # the gear steps at every second change of up after the first claim (gpair: one seen
        # since the last step), up to stage 7
        # a wake's gear steps the proportional gain alone (pgear, until a new start)
        if st in (S_IDLE, S_LOAD):
            n["trk"] = 0
            n["gstage"], n["gpair"], n["pgear"] = 1, 0, 0
        elif wake and not self.wake_trk:
            n["gstage"], n["gpair"], n["pgear"] = 1, 0, 1
        elif run and not self.ovf and self.trk and trans:
            n["gpair"] = 1 - self.gpair
            if self.gpair:
                n["gstage"] = min(self.gstage + 1, 7)
        # (trans, cnt_now, ccnt_now, wlast, clast: lock_detect's combinationals, above)
        if not run or self.ovf:
            n.update(age=0, slip=0, zcnt=0)
        else:
            n["age"] = min(self.age + 1, 2)
            n["slip"] = 0 if (not armed or trip) else slip_d
            n["zcnt"] = 0 if not zero else min(self.zcnt + 1, 255)
        if not run or self.ovf:
            n.update(win_cnt=0, trans_cnt=0, poor_q=0, cwin_cnt=0, ctrans_cnt=0, good_q=0,
                     slipw=0, slipl=0, claimed=0)    # ovf drops a claim: lol (lol_set)
        else:
            # the lock window: two poor windows in a row, the first ending while locked
            if wlast:
                poor = 2 * cnt_now < self.m_thr
                n.update(win_cnt=0, trans_cnt=0, slipl=0, poor_q=int(poor and self.claimed))
                if poor and self.poor_q and self.claimed:
                    n["claimed"] = 0                # and lol (lol_set)
            else:
                n.update(win_cnt=(self.win_cnt + 1) & 0xFF, trans_cnt=cnt_now,
                         slipl=int(self.slipl or trip))
            # the claim window: two good ones in a row claim lock; ignored while locked
            if clast:
                count_good = ccnt_now >= self.cm_thr
                good = count_good and not slipw_now
                n.update(cwin_cnt=0, ctrans_cnt=0, slipw=0,
                         good_q=int(good and not self.claimed))
                if not self.claimed:
                    if good and self.good_q:   # two good claim windows in a row: lock
                        n.update(claimed=1, trk=1)
            else:
                n.update(cwin_cnt=(self.cwin_cnt + 1) & 0xFF, ctrans_cnt=ccnt_now,
                         slipw=int(slipw_now))
                if trip:
                    n["good_q"] = 0
            if trip:                           # a slip: lock lost at once (lol: lol_set)
                n["claimed"] = 0
        n["lol"] = lol
        # the lock flag: the claim after this edge, with the gear at its end (at_track, from
        # the registers before the edge)
        n["locked"] = int(bool(n.get("claimed", self.claimed)) and self.at_track())

        # ---- regs: fields written at this edge ------------------------------------------
        n["restart_q"] = 1 if (we and addr == A_CTRL
                               and _bits(data, rd.CTRL_RESTART_LSB, 1)) else 0
        # fc handshake: the value RATIO holds after this edge goes out when no handshake runs
        # and the divider is not held; div_rstb low after this edge (rstb_d) clears fc_req
        # and holds fc, the hold counting from the release
        ratio_d = (_bits(data, rd.RATIO_FC_LSB, rd.RATIO_FC_WIDTH) if (we and addr == A_RATIO)
                   else self.ratio)
        rstb_d = n.get("div_rstb", self.div_rstb)
        if not rstb_d:
            n.update(fc_req=0, fc_pend=0, fc_hold=FC_HOLD)
        elif self.fc_pend:
            n.update(fc_req=self.fc_req ^ 1, fc_pend=0, fc_hold=FC_HOLD - 1)
        elif self.fc_hold:
            n["fc_hold"] = self.fc_hold - 1
        elif ratio_d != self.fc:
            n.update(fc=ratio_d, fc_pend=1)
        if we:
            for reg, lsb, w in _WRITE.get(addr, ()):
                n[reg] = _bits(data, lsb, w)

        for k, v in n.items():
            setattr(self, k, int(v))
        return self.outputs()
