"""Asrota's register map, the one table that the model, the benches and the tests read.

The logic asrota_ctrl (rtl/regs.sv) has 16 addresses of 16 bits; this module lists every
register and field it has, with its bits and reset value, as docs/register_map.md gives them.
tests/test_rtl.py holds the document and the RTL to this table (addresses, names, reset
values of the whole registers and of every field, writable masks); model/logic_twin.py takes
its reset values from here, and the benches (benches/loop.py, benches/logic/) their addresses
and gains.

Fields: (name, lsb, width, reset, access) with access "rw" (read and write), "r" (read only,
status), "w1c" (write 1 to clear), "w1p" (write 1: a pulse, reads 0) or "olw" (written in
open-loop mode only; reads the value in use).
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Field:
    name: str
    lsb: int
    width: int
    reset: int
    access: str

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


def _r(addr, name, *fields):
    return Register(addr, name, tuple(Field(*f) for f in fields))


# Tracking gains (GAIN, reset): the gains the transistor loop bench signs off (docs/loop.md,
# "Gains"); acquisition gains (GAINACQ, reset) until the first lock.
KP_TRACK, KI_TRACK = 3, 4
KP_ACQ, KI_ACQ = 96, 128
FC_RESET = 0x05          # ratio 3
FC_HOLD = 8              # reference cycles fc and fc_req hold after a toggle (the handshake)

REGISTERS = (
    _r(0x0, "CTRL", ("enable", 0, 1, 0, "rw"), ("open_loop", 1, 1, 0, "rw"),
       ("preset", 2, 1, 0, "rw"), ("restart", 3, 1, 0, "w1p")),
    _r(0x1, "RATIO", ("fc", 0, 6, FC_RESET, "rw")),
    _r(0x2, "GAIN", ("KP", 0, 8, KP_TRACK, "rw"), ("KI", 8, 8, KI_TRACK, "rw")),
    _r(0x3, "LOCKWIN", ("W", 0, 8, 64, "rw"), ("M", 8, 8, 4, "rw")),
    _r(0x4, "BAND", ("band", 0, 7, 64, "rw")),
    _r(0x5, "FINE", ("fine", 0, 14, 0x1000, "rw")),
    _r(0x6, "STATUS", ("locked", 0, 1, 0, "r"), ("lol", 1, 1, 0, "w1c"), ("ovf", 2, 1, 0, "r"),
       ("sat", 3, 1, 0, "r"), ("state", 4, 3, 0, "r"), ("gear", 7, 1, 0, "r"),
       ("retries", 8, 2, 0, "r")),
    _r(0x7, "TUNE", ("band", 0, 7, 64, "olw")),
    _r(0x8, "FINEWORD", ("word", 0, 14, 0x1000, "olw")),
    _r(0x9, "GAINACQ", ("KP", 0, 8, KP_ACQ, "rw"), ("KI", 8, 8, KI_ACQ, "rw")),
    _r(0xA, "SCHED", ("B0", 0, 8, 39, "rw"), ("off", 8, 1, 0, "rw")),
    _r(0xB, "SEARCH", ("W", 0, 8, 16, "rw"), ("S", 8, 4, 0, "rw"), ("R", 12, 2, 1, "rw")),
)
BY_NAME = {r.name: r for r in REGISTERS}
BY_ADDR = {r.addr: r for r in REGISTERS}

# addresses
A_CTRL, A_RATIO, A_GAIN, A_LOCKWIN, A_BAND, A_FINE = 0x0, 0x1, 0x2, 0x3, 0x4, 0x5
A_STATUS, A_TUNE, A_FINEWORD, A_GAINACQ, A_SCHED, A_SEARCH = 0x6, 0x7, 0x8, 0x9, 0xA, 0xB

# CTRL bits, STATUS bits
CTRL_ENABLE, CTRL_OPEN_LOOP, CTRL_PRESET, CTRL_RESTART = 0x1, 0x2, 0x4, 0x8
STATUS_LOCKED, STATUS_LOL, STATUS_OVF = 0x1, 0x2, 0x4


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


_check()
