"""Level 5 (model): a minimal stand-in for the logic's twin, for the model's own tests only.

It follows rtl/ (asrota_ctrl: regs, sequencer, pi_filter, dsm, lock_detect, gear shift) with
the interface of model.logic_twin.AsrotaLogic (reset, write, clock(up) -> outputs).  It is
not the twin and is never imported by the model package.  As in the twin, CTRL.preset (bit 2)
starts at the BAND and FINE presets; without it the stand-in's own band search runs, a
successive approximation over band[6:0]: each trial band, at a fine word of SAR_FINE units,
parks the ring, releases the divider and restarts the ring (as at start-up, so the first
feedback edge comes at a fixed phase), and reads the detector SAR_WAIT cycles after the
first comparison; it raises ovf when the result sits at an end of the range and the last
reading still asks to go beyond it.  Then the loop closes at the FINE preset.
"""
from types import SimpleNamespace

SAR_WAIT = (0, 0, 1, 3, 6, 12, 12)      # cycles after the first comparison, bit 6 .. bit 0
SAR_FINE = 4                            # fine units of each trial
WORD_MAX = 8192


class StandinLogic:
    # its modulator dithers the word in whole units onto the dsm unit (fine = word >> 8, dsm
    # the carry), so the DCO's mean period is floor(w) dt_fine + frac(w) dt_dsm
    # (model.dco.fine_mean_s with 1 level a unit)
    DSM_LEVELS = 1

    def __init__(self):
        self.reset()

    def reset(self):
        self.enable = self.open_loop = self.search = False
        self.kp, self.ki, self.win, self.m_thr = 16, 16, 16, 4
        self.band_pre, self.fine_pre = 64, 0x1000
        self.state = "idle"
        self.cnt = 0
        self.en_dco = self.div_rstb = 0
        self.band = 64
        self.word = self.integ = 0x1000
        self.acc = 0
        self.fine = 16
        self.dsm = 0
        self.up_q = 0
        self.win_cnt = self.trans_cnt = 0
        self.good = False
        self.locked = self.lol = self.ovf = 0
        self.pending = None
        self.sar_bit = 6
        self.sar_band = 0
        self.sar_wait = 0
        self.sar_phase = ""

    def write(self, addr, data):
        self.pending = (addr, data)

    def _regs(self):
        if self.pending is None:
            return
        addr, data = self.pending
        self.pending = None
        if addr == 0x0:
            self.enable, self.open_loop = bool(data & 1), bool(data & 2)
            self.search = not (data & 4)
        elif addr == 0x2:
            self.kp, self.ki = data & 0xFF, data >> 8
        elif addr == 0x3:
            self.win, self.m_thr = data & 0xFF, data >> 8
        elif addr == 0x4:
            self.band_pre = data & 0x7F
        elif addr == 0x5:
            self.fine_pre = data & 0x3FFF

    def clock(self, up, fb=1):
        up = int(up)
        state, enable = self.state, self.enable        # values before the edge
        load = state in ("idle", "load")
        run = state == "run" and not self.open_loop
        kp_f = self.kp if self.locked else min(4 * self.kp, 255)
        ki_f = self.ki if self.locked else min(4 * self.ki, 255)
        # pi_filter
        if load:
            word_d = integ_d = min(self.fine_pre, WORD_MAX)
        elif run:
            s = -1 if up else 1
            word_d = min(max(self.integ + s * 16 * kp_f, 0), WORD_MAX)
            integ_d = min(max(self.integ + s * ki_f, 0), WORD_MAX)
        else:
            word_d, integ_d = self.word, self.integ
        # dsm
        total = self.acc + (word_d & 0xFF)
        self.acc, self.dsm, self.fine = total & 0xFF, total >> 8, word_d >> 8
        self.word, self.integ = word_d, integ_d
        # lock_detect
        trans = up ^ self.up_q
        self.up_q = up
        if not run:
            self.win_cnt = self.trans_cnt = 0
            self.good = False
            self.locked = 0
        else:
            cnt_now = min(self.trans_cnt + trans, 255)
            if self.win_cnt == (self.win - 1) % 256:
                self.win_cnt = self.trans_cnt = 0
                if cnt_now >= self.m_thr:
                    if self.good:
                        self.locked = 1
                    self.good = True
                else:
                    self.good = False
                if 2 * cnt_now < self.m_thr:
                    if self.locked:
                        self.lol = 1
                    self.locked = 0
            else:
                self.win_cnt += 1
                self.trans_cnt = cnt_now
        # sequencer (with the stand-in's band search between start and run)
        if load:
            self.band = self.band_pre
        if not enable:
            self.state, self.en_dco, self.div_rstb = "idle", 0, 0
        elif state == "idle":
            self.state = "load"
        elif state == "load":
            self.state, self.div_rstb = "release", 1
        elif state == "release":
            self.state, self.en_dco, self.cnt = "start", 1, 0
        elif state == "start":
            self.cnt ^= 1
            if not self.cnt:
                if self.search:
                    self.state, self.sar_bit, self.sar_band = "search", 6, 0
                    self._sar_trial()
                else:
                    self.state = "run"
        elif state == "search":
            self._sar_step(up)
        self._regs()
        return SimpleNamespace(en_dco=self.en_dco, div_rstb=self.div_rstb, band=self.band,
                               fine=self.fine, dsm=self.dsm, fc=5, locked=self.locked,
                               lol=self.lol, ovf=self.ovf, word=self.word)

    def _sar_trial(self):
        self.band = self.sar_band | (1 << self.sar_bit)
        self.word = SAR_FINE << 8
        self.fine, self.acc, self.dsm = SAR_FINE, 0, 0
        self.en_dco = self.div_rstb = 0
        self.sar_phase = "parked"

    def _sar_step(self, up):
        if self.sar_phase == "parked":
            self.div_rstb, self.sar_phase = 1, "released"
            return
        if self.sar_phase == "released":
            self.en_dco, self.sar_phase = 1, "wait"
            self.sar_wait = SAR_WAIT[6 - self.sar_bit] + 1
            return
        self.sar_wait -= 1
        if self.sar_wait > 0:
            return
        if not up:                      # early: the trial band is fast enough, keep the bit
            self.sar_band |= 1 << self.sar_bit
        if self.sar_bit == 0:
            self.band = self.sar_band
            at_end = (self.sar_band == 0 and up) or (self.sar_band == 127 and not up)
            self.ovf = int(at_end)
            self.word = self.integ = min(self.fine_pre, WORD_MAX)
            self.fine = self.word >> 8
            self.state = "run"
            return
        self.sar_bit -= 1
        self._sar_trial()


def test_standin_sequencer_timing():
    """Edges counted from the one that writes CTRL.enable (register map): div_rstb rises at
    +2, en_dco at +3, the first filter update at +6."""
    lg = StandinLogic()
    outs = []
    for k in range(10):
        if k == 0:
            lg.write(0x0, 5)
        outs.append(lg.clock(1))
    assert [o.div_rstb for o in outs[:4]] == [0, 0, 1, 1]
    assert [o.en_dco for o in outs[:4]] == [0, 0, 0, 1]
    words = [o.word for o in outs]
    assert words[5] == 0x1000 and words[6] == 0x1000 - 4 * 16 * 16   # gear: 4 KP, up = 1


def test_standin_dsm_density():
    lg = StandinLogic()
    lg.write(0x5, 0x1040)          # 16.25 units
    lg.clock(0)
    lg.write(0x0, 7)               # enable, open loop, presets: codes hold
    ones = []
    for _ in range(64):
        o = lg.clock(0)
        ones.append(o.fine + o.dsm)
    assert sum(ones[-32:]) == 32 * 16 + 8
