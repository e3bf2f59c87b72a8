"""Asrota's register map, the one table that the model, the benches, the tests, the document and
the bring-up code's header read.

The logic asrota_ctrl (rtl/regs.sv) has 16 addresses of 16 bits; this module lists every
register and field it has, with its bits, access, reset value and meaning, the sequencer's
state codes (STATUS.state, rtl/sequencer.sv), FC_HOLD of the fc handshake, WAKE_CLAIMS of the
standby's wake and the 33 fabric-clock ratios with their fc codes.  `make registers` (python3 -m model.gen_registers)
writes docs/register_map.md, firmware/asrota_regs.h and model/register_decode.py (the twin's
address decode and field positions) from it; tests/test_register_table.py holds the RTL's
decode (addresses, field positions, reset values, state codes, FC_HOLD, WAKE_CLAIMS) to this
table and
the generated files to the generator's output.

Fields: (name, lsb, width, reset, access, meaning[, reset as the document writes it]) with
access "rw" (read and write), "r" (read only, status), "w1c" (write 1 to clear), "w1p"
(write 1: a pulse, reads 0) or "olw" (written in open-loop mode only; reads the value in use).
This file imports nothing of the project (benches load it by its path).
"""
from __future__ import annotations

from dataclasses import dataclass


ACCESS = ("rw", "r", "w1c", "w1p", "olw")


@dataclass(frozen=True)
class Field:
    name: str
    lsb: int
    width: int
    reset: int
    access: str
    doc: str = ""
    reset_doc: str = ""      # the reset as the document writes it (default: decimal)

    @property
    def mask(self) -> int:
        return ((1 << self.width) - 1) << self.lsb


@dataclass(frozen=True)
class Register:
    addr: int
    name: str
    fields: tuple

    @property
    def reset(self) -> int:
        """reg_rdata after reset (a pulse field reads 0)."""
        return sum(f.reset << f.lsb for f in self.fields if f.access != "w1p")

    @property
    def rw_mask(self) -> int:
        """Bits that read back what a write of ones set (rw fields)."""
        return sum(f.mask for f in self.fields if f.access == "rw")

    def field(self, name: str) -> Field:
        for f in self.fields:
            if f.name == name:
                return f
        raise KeyError(f"{self.name} has no field {name!r}")


@dataclass(frozen=True)
class State:
    """A code of the sequencer's state (STATUS.state; rtl/sequencer.sv's S_<name>)."""
    name: str
    code: int
    doc: str


def _r(addr, name, *fields):
    return Register(addr, name, tuple(Field(*f) for f in fields))


# Tracking gains (GAIN, reset): the gains the transistor loop bench signs off (docs/loop.md,
# "Gains"); acquisition gains (GAINACQ, reset) until the first claim: twice those of the single
# lock window before the claim windows (the transistor loop bench writes those, 96 / 128), the
# model's fastest lock of the pairs tried (docs/logic.md, "Lock, loss of lock and the gear").
KP_TRACK, KI_TRACK = 3, 4
KP_ACQ, KI_ACQ = 192, 255
# Lock detection (LOCKCLAIM claims lock, LOCKWIN loses it), reset
CLAIM_W, CLAIM_M = 16, 3
LOCK_W, LOCK_M = 64, 4
FC_RESET = 0x05          # ratio 3
FC_HOLD = 8              # reference cycles fc and fc_req hold after a toggle (the handshake)
WAKE_CLAIMS = 4          # claim windows (LOCKCLAIM.W) a wake from standby has to claim lock in
                         # before it falls back to a band search (rtl/sequencer.sv)

# The sequencer's states (STATUS.state): rtl/sequencer.sv's state_t, S_<name> = code.
STATES = (
    State("IDLE", 0, "idle"),
    State("LOAD", 1, "load"),
    State("RELEASE", 2, "divider released (DCO parked)"),
    State("START", 3, "DCO started"),
    State("RUN", 4, "loop running"),
    State("SEARCH", 5, "band search"),
    State("PARK", 6, "parked for a retry"),
    State("ALIGN", 7, "divider restarted for a preset start"),
    State("HOLD", 8, "standby: divider held in reset, ring running"),
    State("STANDBY", 9, "standby: ring parked, divider held, codes kept"),
)
STATE = {st.name: st.code for st in STATES}

# The 33 fabric-clock ratios, ascending: (T_fab / T_dco in eighths, fc code).  T_fab = T_dco
# Nsync (N23 - nsw nstep / 8) (the cited dissertation, Section 5.1.2, Eq. 5.1) with
# fc[5:4] = Nsync/2 - 1, fc[3] = N23 - 2, fc[2:1] = nsw (at most N23), fc[0] = nstep - 1.
# Where several codes give a ratio, the one with the fewest phase switchings (nsw), then the
# smallest Nsync, then nstep = 1; _check() below holds the rows to these rules.
RATIOS = (
    (24, 0x05), (28, 0x03), (30, 0x02), (32, 0x00), (36, 0x0F), (40, 0x0D), (42, 0x0E),
    (44, 0x0B), (46, 0x0A), (48, 0x08), (56, 0x13), (60, 0x12), (64, 0x10), (72, 0x25),
    (80, 0x1D), (84, 0x23), (88, 0x1B), (90, 0x22), (92, 0x1A), (96, 0x18), (108, 0x2F),
    (112, 0x33), (120, 0x32), (126, 0x2E), (128, 0x30), (132, 0x2B), (138, 0x2A), (144, 0x28),
    (160, 0x3D), (168, 0x3E), (176, 0x3B), (184, 0x3A), (192, 0x38),
)


def fc_fields(fc: int) -> tuple[int, int, int, int]:
    """(Nsync, N23, nsw, nstep) of an fc code (valid or not)."""
    if not 0 <= fc < 64:
        raise ValueError(f"fc is 6 bits, got {fc!r}")
    return 2 * ((fc >> 4) + 1), ((fc >> 3) & 1) + 2, (fc >> 1) & 3, (fc & 1) + 1


def fc_valid(fc: int) -> bool:
    """A code the divider can make: nsw at most N23."""
    _, n23, nsw, _ = fc_fields(fc)
    return nsw <= n23


def ratio_eighths(fc: int) -> int:
    """T_fab / T_dco of a valid fc code, in eighths (Eq. 5.1 times 8)."""
    if not fc_valid(fc):
        raise ValueError(f"fc 0x{fc:02X} is not valid (nsw > N23)")
    nsync, n23, nsw, nstep = fc_fields(fc)
    return nsync * (8 * n23 - nsw * nstep)

REGISTERS = (
    _r(0x0, "CTRL",
       ("enable", 0, 1, 0, "rw", "1 starts the sequencer (below); 0 stops the DCO at once "
        "(en_dco = 0, div_rstb = 0) and returns to idle"),
       ("open_loop", 1, 1, 0, "rw", "1 holds the codes: the filter, lock detection and the band "
        "search stop; TUNE and FINEWORD writes then set the band and the fine word"),
       ("preset", 2, 1, 0, "rw", "1: start from the BAND and FINE presets, no band search (the "
        "start the transistor loop bench uses); 0: band search from enable"),
       ("restart", 3, 1, 0, "w1p", "write 1: the start runs again one edge later (ring parked, "
        "presets or search, gear back to acquisition, ovf cleared); reads 0"),
       ("standby", 4, 1, 0, "rw", "1 asks for standby, 0 wakes (below, \"Standby\"); seen one "
        "edge after its write; taken in the running state only (closed or open loop), else it "
        "waits: the divider held in reset for 2 edges with the ring running, then the ring "
        "parked, the codes, integrator, gear and delta-sigma state kept; the wake restarts at "
        "the stored codes without a band search and falls back to one (STATUS.fallback) when "
        "the stored point no longer locks")),
    _r(0x1, "RATIO",
       ("fc", 0, 6, FC_RESET, "rw", "the fabric ratio's code: reads back what was written at "
        "once; reaches `fc[5:0]` of the phase divider as one synchronised load with `fc_req` "
        "(below, \"fc to the phase divider\"). Codes: table below", "0x05 (ratio 3)")),
    _r(0x2, "GAIN",
       ("KP", 0, 8, KP_TRACK, "rw", "tracking proportional gain (reached by the gear's stages "
        "after the first claim; the lock flag waits for it): kick = (KP F) >> 3 in 1/256 fine unit, F below; 3 is 34/256 "
        "fine unit at band 54, the tracking gain the transistor loop bench signs off"),
       ("KI", 8, 8, KI_TRACK, "rw", "tracking integral gain: step = (KI F) >> 7 in 1/256 fine "
        "unit; 4 is 2/256 unit at band 54")),
    _r(0x3, "LOCKWIN",
       ("W", 0, 8, LOCK_W, "rw", "lock window in reference cycles (0 means 256): loses lock (two "
        "poor windows in a row after the claim) and is the frequency check's empty window (a "
        "ring that stopped)"),
       ("M", 8, 8, LOCK_M, "rw", "detector transitions of the lock window: fewer than M/2 is a "
        "poor window")),
    _r(0x4, "BAND",
       ("band", 0, 7, 64, "rw", "band preset: coarse band of a preset start, and the band in "
        "idle")),
    _r(0x5, "FINE",
       ("fine", 0, 14, 0x1000, "rw", "fine preset (integer [13:8], fraction [7:0]): fine word of "
        "a preset start and in idle, in 1/256 unit; values above 32.0 load 32.0",
        "0x1000 (16.0 units)")),
    _r(0x6, "STATUS",
       ("locked", 0, 1, 0, "r", "lock flag: lock claimed (two good claim windows, LOCKCLAIM) and "
        "the gear at its end, the filter at the tracking gains (lock detection, below)"),
       ("lol", 1, 1, 0, "w1c", "loss of lock, sticky (lock detection, below: two poor windows in "
        "a row after a lock, a slip of the frequency check while locked, or a beat taken for "
        "lock); writing 1 to this bit clears it"),
       ("ovf", 2, 1, 0, "r", "the target lies beyond the DCO's range: the band search ran off "
        "band 0 or band 127, or the fine word saturated in its band (off band 0's fast end, and "
        "a preset start's word pinned at 0, only once SEARCH.R retries are spent: below); "
        "sticky until a new start; while set, lock is never claimed"),
       ("sat", 3, 1, 0, "r", "the last filter update clamped the word or the integrator at 0 or "
        "32.0"),
       ("state", 4, 4, 0, "r",
        "sequencer state: " + ", ".join(f"{st.code} {st.doc}" for st in STATES)),
       ("retries", 8, 2, 0, "r", "retries of a dead start, or of a ring that stopped while the "
        "loop ran, used by this start (below); cleared by a new start (enable, CTRL.restart)"),
       ("fc_busy", 10, 1, 1, "r", "1 while an fc handshake or hold is pending (below, \"fc to "
        "the phase divider\"): a RATIO value not yet out to fc, fc_req's toggle due or its hold "
        "counting, or the divider held in reset (div_rstb low, in idle too) or inside the hold "
        "after its release; 0: a RATIO write now reaches fc at its own edge and the last value "
        "written is out. 1 after reset (div_rstb low)"),
       ("gear", 11, 1, 0, "r", "1: from the first claim until a new start, the gains step down a "
        "stage at every second change of the detector's decision to the tracking gains "
        "(GAIN); 0: acquisition gains (GAINACQ); kept through a standby"),
       ("standby", 12, 1, 0, "r", "1 in standby (states 8 and 9: HOLD and STANDBY)"),
       ("fallback", 13, 1, 0, "r", "1: the last wake from standby fell back to a band search "
        "(its stored point did not lock within WAKE_CLAIMS claim windows, or lol, ovf or the "
        "integrator's pin came first; below); cleared by a new start (enable, CTRL.restart) "
        "and at the next standby entry")),
    _r(0x7, "TUNE",
       ("band", 0, 7, 64, "olw", "coarse band in use (`band[6:0]`); a write in open-loop mode "
        "sets it")),
    _r(0x8, "FINEWORD",
       ("word", 0, 14, 0x1000, "olw", "current fine word (integer [13:8], fraction [7:0]); a "
        "write in open-loop mode sets it (values above 32.0 give 32.0)", "0x1000")),
    _r(0x9, "GAINACQ",
       ("KP", 0, 8, KP_ACQ, "rw", "acquisition proportional gain (until the first claim; then "
        "the gear's stages, max(GAIN.KP, KP >> stage)), as GAIN.KP; 192 is 8.72 units at band "
        "54. Writing GAINACQ equal to GAIN starts the loop at its tracking gains from the "
        "first cycle (max(tracking, acquisition >> stage) is then the tracking gain)"),
       ("KI", 8, 8, KI_ACQ, "rw", "acquisition integral gain, as GAIN.KI; 255 is 185/256 unit at "
        "band 54")),
    _r(0xA, "SCHED",
       ("B0", 0, 8, 39, "rw", "gain scheduling offset: F = band + B0"),
       ("off", 8, 1, 0, "rw", "1: scheduling off, F = 128 (KP then in 1/16 unit, KI in 1/256 "
        "unit)"),
       ("wake_trk", 9, 1, 0, "rw", "0: a wake from standby re-enters the gear at its first "
        "stage (max(GAIN, GAINACQ >> 1), as after a first claim) and steps down to the "
        "tracking gains at every second change of the decision, so the restart's phase error "
        "(the ring's restart phase against the reference) is pulled in within the claim "
        "windows; 1: a wake keeps the stored gear (the tracking gains at once)")),
    _r(0xB, "SEARCH",
       ("W", 0, 8, 16, "rw", "band search: decisions a comparison looks at, at most (0 means 1)"),
       ("S", 8, 4, 0, "rw", "band search: settle decisions skipped after each restart of the "
        "divider (S > 0 shortens the first run that the comparison weighs: keep 0 unless the "
        "DCO needs time to settle after a band change)"),
       ("R", 12, 2, 1, "rw", "retries of a dead start (0 to 3): a start that finds the DCO dead "
        "or off its range parks the ring and runs again up to R times before ovf (below); 0: "
        "no retry")),
    _r(0xC, "LOCKCLAIM",
       ("W", 0, 8, CLAIM_W, "rw", "claim window in reference cycles (0 means 256): two good claim "
        "windows in a row claim lock (lock detection, below), 32 cycles after the loop settles "
        "with 16; ignored while claimed. The lock flag follows at the gear's end"),
       ("M", 8, 8, CLAIM_M, "rw", "detector transitions a claim window needs to be good (and no "
        "slip of the frequency check in it). 3, not 2: with 2 a beat whose decisions run 8 to 10 "
        "cycles (a period error of 5 to 6 %) can give two good claim windows between its slips "
        "and be claimed for a cycle or more, which starts the gear's stages, before its next "
        "slip drops it with lol; with 3 none of those beats gives a good claim window, and the "
        "model's lock times are within 4 ns of those with 2 (docs/logic.md)")),
)

BY_NAME = {r.name: r for r in REGISTERS}
BY_ADDR = {r.addr: r for r in REGISTERS}

# addresses (from the table above)
A_CTRL, A_RATIO, A_GAIN, A_LOCKWIN, A_BAND, A_FINE, A_STATUS, A_TUNE, A_FINEWORD, A_GAINACQ, \
    A_SCHED, A_SEARCH, A_LOCKCLAIM = (BY_NAME[n].addr for n in (
        "CTRL", "RATIO", "GAIN", "LOCKWIN", "BAND", "FINE", "STATUS", "TUNE", "FINEWORD",
        "GAINACQ", "SCHED", "SEARCH", "LOCKCLAIM"))

# CTRL bits, STATUS bits (masks, from the table above)
CTRL_ENABLE, CTRL_OPEN_LOOP, CTRL_PRESET, CTRL_RESTART, CTRL_STANDBY = (
    BY_NAME["CTRL"].field(n).mask for n in ("enable", "open_loop", "preset", "restart",
                                            "standby"))
STATUS_LOCKED, STATUS_LOL, STATUS_OVF, STATUS_FC_BUSY = (
    BY_NAME["STATUS"].field(n).mask for n in ("locked", "lol", "ovf", "fc_busy"))
STATUS_GEAR, STATUS_STANDBY, STATUS_FALLBACK = (
    BY_NAME["STATUS"].field(n).mask for n in ("gear", "standby", "fallback"))


def reset_value(reg: str, field: str | None = None) -> int:
    """The reset value of a register (reg_rdata) or of one of its fields."""
    r = BY_NAME[reg]
    return r.reset if field is None else r.field(field).reset


def gain_word(kp: int, ki: int) -> int:
    """GAIN or GAINACQ's data for (KP, KI)."""
    if not (0 <= kp < 256 and 0 <= ki < 256):
        raise ValueError(f"gains must be 0..255, got KP {kp}, KI {ki}")
    return (ki << 8) | kp


def _check() -> None:
    addrs = [r.addr for r in REGISTERS]
    if addrs != sorted(set(addrs)) or not all(0 <= a < 16 for a in addrs):
        raise ValueError("register addresses must be distinct, 0..15")
    for r in REGISTERS:
        used = 0
        for f in r.fields:
            if f.mask & used or f.mask >> 16 or not 0 <= f.reset < 1 << f.width:
                raise ValueError(f"{r.name}.{f.name}: overlapping, too wide or a bad reset")
            used |= f.mask
            if f.access not in ACCESS:
                raise ValueError(f"{r.name}.{f.name}: access {f.access!r} not one of {ACCESS}")
        if len({f.name for f in r.fields}) != len(r.fields):
            raise ValueError(f"{r.name}: two fields of one name")
    if len({r.name for r in REGISTERS}) != len(REGISTERS):
        raise ValueError("two registers of one name")
    # the state codes are 0 .. n - 1, one name a code, within STATUS.state's bits (and need
    # all of them: one bit fewer would not hold them)
    width = BY_NAME["STATUS"].field("state").width
    if sorted(st.code for st in STATES) != list(range(len(STATES))) or \
            len(STATE) != len(STATES) or not (1 << (width - 1)) < len(STATES) <= (1 << width):
        raise ValueError(f"state codes must be 0..{len(STATES) - 1}, one name each, in "
                         f"STATUS.state's {width} bits and needing all of them")
    # the ratios: every valid code's ratio once, ascending, each with the preferred code
    best: dict[int, int] = {}
    for fc in range(64):
        if fc_valid(fc):
            r8 = ratio_eighths(fc)
            key = lambda c: (fc_fields(c)[2], fc_fields(c)[0], fc_fields(c)[3])  # noqa: E731
            if r8 not in best or key(fc) < key(best[r8]):
                best[r8] = fc
    if list(RATIOS) != sorted(best.items()):
        raise ValueError("RATIOS must list every ratio of Eq. 5.1 once, ascending, each with "
                         "the code of fewest nsw, then smallest Nsync, then nstep 1")
    if ratio_eighths(FC_RESET) != 24 or BY_NAME["RATIO"].field("fc").reset != FC_RESET:
        raise ValueError("RATIO.fc's reset must be FC_RESET, ratio 3")
    if not 0 < FC_HOLD < 16:
        raise ValueError("FC_HOLD counts in rtl/regs.sv's 4-bit hold counter")
    if not 0 < WAKE_CLAIMS < 8:
        raise ValueError("WAKE_CLAIMS is rtl/sequencer.sv's 3-bit localparam")


_check()
