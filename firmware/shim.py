"""ctypes shim: Asrota's bring-up code (firmware/asrota_bringup.c, built by `make build` into
build/firmware/libasrota_fw.so) run against the model closed around the logic's twin.

The two access functions of the C code's asrota_io are Python callbacks here.  Each access
advances the loop one reference cycle: model.loop.Plant (the DCO, divider and detector, the
cited dissertation's event model, Section 4.1.3) gives the detector's decision up(k) at the
reference's rising edge, model.logic_twin.AsrotaLogic (bit-exact to the RTL at every edge,
tests/test_logic_twin.py) takes it at the falling edge with the access's write if it is one,
and its outputs go back to the plant.  A read returns reg_rdata as it is before that edge
(combinational from the registers after the last one), as the RTL's register port does.

Errors: ctypes prints an exception raised inside a callback and drops it, and the C side then
reads an undefined return value.  So each callback catches every exception itself, keeps the
first, and returns 1 (a defined failure: the C code stops at once with ASROTA_ERR_IO, making
no further access); every later callback of the call returns 1 without touching the model.
After the C function returns, the shim raises CallbackError from the kept exception.

A ring that does not start: LatchingPlant, the plant whose first `dead_starts` starts latch
(the ring's common-mode state, docs/failures/dco-ring-latched-start.md): no DCO edge until
en_dco falls again.  A frequency step: Shim.step_at(access, fraction) changes the plant's
period offset from that access on (the period times 1 / (1 + fraction)); Shim.offset_at(access,
offset_s) sets the offset itself (a table that moved while the ring was parked in standby).

The check_* functions hold a run to its expectation and raise ExpectationError (an
AssertionError) when it is not met; tests/test_firmware.py drives them.
"""
from __future__ import annotations

import ctypes
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import dco, divider, loop, logic_twin  # noqa: E402
from model import register_map as rm  # noqa: E402

LIB_PATH = ROOT / "build" / "firmware" / "libasrota_fw.so"
HEADER = ROOT / "firmware" / "asrota_regs.h"   # the generated register header
T_TARGET = 250e-12            # the locked DCO period (4.0 GHz)
LOCK_ERR_S = 20e-12           # the lock rows' window on the detector's input time error
CLAIM_WINDOWS = 2             # lock windows of STATUS.locked a claim rests on (the C code's)

# result codes (asrota_bringup.h)
(OK, ERR_IO, ERR_ARG, ERR_NO_LOCK, ERR_CAL, ERR_RATIO, ERR_LOST_LOCK, ERR_LOL_RECOVERY,
 ERR_STANDBY) = range(9)


def header_define(name: str, path: Path = HEADER) -> int:
    """The value of `#define NAME N` in the generated header (the C code's own number)."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise ImportError(f"{path} does not read: {exc}") from None
    m = re.search(rf"^#define {re.escape(name)}\s+(0x[0-9A-Fa-f]+|\d+)u?\s*$", text, re.M)
    if not m:
        raise ImportError(f"{path} has no #define {name}")
    return int(m.group(1), 0)


# the ratio table's length: the register table's, which the header's ASROTA_RATIO_COUNT (the
# C arrays' length) must equal
RATIO_COUNT = len(rm.RATIOS)
if header_define("ASROTA_RATIO_COUNT") != RATIO_COUNT:
    raise ImportError(f"{HEADER}: ASROTA_RATIO_COUNT is not the register table's "
                      f"{RATIO_COUNT} ratios (run make registers)")


class FirmwareError(RuntimeError):
    """The library is missing or does not load."""


class CallbackError(RuntimeError):
    """An exception raised inside an access callback; its __cause__ is that exception."""


class ExpectationError(AssertionError):
    """A run that does not meet its expectation."""


# ---- the C types --------------------------------------------------------------------------
READ_FN = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint16,
                           ctypes.POINTER(ctypes.c_uint16))
WRITE_FN = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint16, ctypes.c_uint16)
U32, U16 = ctypes.c_uint32, ctypes.c_uint16


class Io(ctypes.Structure):
    _fields_ = [("read", READ_FN), ("write", WRITE_FN), ("ctx", ctypes.c_void_p)]


class Dev(ctypes.Structure):
    _fields_ = [("io", Io), ("accesses", U32), ("status", U16), ("lock_window", U16),
                ("claim_window", U16)]


class Config(ctypes.Structure):
    _fields_ = [("lock_wait", U32), ("restarts", U16), ("logic_retries", U16)]


class LockReport(ctypes.Structure):
    _fields_ = [(n, U32) for n in ("locked", "lock_at", "lock_accesses", "claim_reads",
                                   "restarts", "retries", "searched", "ovf", "band", "word",
                                   "status")]


class WalkReport(ctypes.Structure):
    _fields_ = [("done", U32), ("eighths", U32 * RATIO_COUNT), ("fc", U32 * RATIO_COUNT),
                ("set_at", U32 * RATIO_COUNT)]


class LolReport(ctypes.Structure):
    _fields_ = [(n, U32) for n in ("lol_seen", "lol_at", "cleared_at", "clears", "relocked",
                                   "band_before")] + [("relock", LockReport)]


def as_dict(s) -> dict:
    """A report structure as a dict (arrays as lists, nested structures as dicts)."""
    out = {}
    for name, _ in s._fields_:
        v = getattr(s, name)
        if isinstance(v, ctypes.Structure):
            v = as_dict(v)
        elif isinstance(v, ctypes.Array):
            v = list(v)
        out[name] = v
    return out


_LIB = None


def library(path: Path = LIB_PATH):
    """The bring-up library with its functions' types; FirmwareError when it is missing."""
    global _LIB
    if _LIB is not None and path == LIB_PATH:
        return _LIB
    if not Path(path).exists():
        raise FirmwareError(f"{path} is missing: run `make build`")
    try:
        lib = ctypes.CDLL(str(path))
    except OSError as exc:
        raise FirmwareError(f"{path} does not load: {exc}") from None
    P = ctypes.POINTER
    sig = {
        "asrota_init": [P(Dev), P(Io)],
        "asrota_config_default": [P(Config)],
        "asrota_power_up": [P(Dev), P(Config), P(LockReport)],
        "asrota_relock": [P(Dev), P(Config), P(LockReport)],
        "asrota_ratio_eighths": [U16, P(U32)],
        "asrota_ratio_entry": [U32, P(U32), P(U16)],
        "asrota_ratio_write": [P(Dev), U16],
        "asrota_ratio_settle": [P(Dev)],
        "asrota_set_ratio": [P(Dev), U16],
        "asrota_walk_ratios": [P(Dev), P(WalkReport)],
        "asrota_watch_lock": [P(Dev), P(Config), U32, P(LolReport)],
        "asrota_stop": [P(Dev)],
        "asrota_standby": [P(Dev)],
        "asrota_wake": [P(Dev), P(Config), P(LockReport), P(U32)],
        "asrota_status_name": [ctypes.c_int],
    }
    for name, args in sig.items():
        fn = getattr(lib, name)
        fn.argtypes = args
        fn.restype = ctypes.c_int
    lib.asrota_config_default.restype = None
    lib.asrota_status_name.restype = ctypes.c_char_p
    if path == LIB_PATH:
        _LIB = lib
    return lib


def ratio_table(lib=None) -> list[tuple[int, int]]:
    """The ratio table compiled into the library: (ratio in eighths, fc) a row."""
    lib = lib or library()
    rows = []
    for i in range(RATIO_COUNT):
        e, fc = U32(), U16()
        if lib.asrota_ratio_entry(i, ctypes.byref(e), ctypes.byref(fc)) != OK:
            raise FirmwareError(f"the library's ratio table has no entry {i}")
        rows.append((int(e.value), int(fc.value)))
    return rows


def default_config(lib=None, **changes) -> Config:
    """asrota_config_default's values, with changes (lock_wait, restarts, logic_retries)."""
    lib = lib or library()
    cfg = Config()
    lib.asrota_config_default(ctypes.byref(cfg))
    for k, v in changes.items():
        if k not in ("lock_wait", "restarts", "logic_retries"):
            raise ValueError(f"no configuration field {k!r}")
        setattr(cfg, k, v)
    return cfg


# ---- the model ------------------------------------------------------------------------------
class LatchingPlant(loop.Plant):
    """model.loop.Plant whose first dead_starts starts of the ring latch: no DCO edge while
    en_dco stays high (the divider then gives no feedback edge)."""

    def __init__(self, *args, dead_starts: int = 0, **kw):
        super().__init__(*args, **kw)
        if isinstance(dead_starts, bool) or int(dead_starts) != dead_starts or dead_starts < 0:
            raise ValueError("dead_starts must be a whole number >= 0")
        self.dead_starts = int(dead_starts)
        self.latched = False
        self.starts = 0

    def detect(self) -> int:
        if not self.latched:
            return super().detect()
        self.running = False             # a latched ring gives no edge
        try:
            return super().detect()
        finally:
            self.running = True

    def apply(self, out) -> None:
        was = self.running
        super().apply(out)
        if self.running and not was:
            self.starts += 1
            self.latched = self.dead_starts > 0
            self.dead_starts = max(0, self.dead_starts - 1)
        elif not self.running:
            self.latched = False


REC = ("kind", "addr", "data", "en_dco", "div_rstb", "band", "word", "fc", "fc_req", "locked",
       "lol", "ovf", "state", "fallback", "claimed", "offset_s", "period_s")


class Shim:
    """One device: the library's asrota_dev bound to a fresh twin and plant.

    params        model.params.BlockParams (a corner's block table)
    seed          the noise generator's seed (every noise source on)
    n_cycles      the plant's length: the most accesses the run may make
    dead_starts   starts of the ring that latch (LatchingPlant)

    rec[name] per access (REC): the access (kind "r"/"w", addr, data read or written) and the
    logic's outputs after its edge (word: the fine word; fallback: STATUS.fallback; claimed:
    the twin's claim, lock_detect's `claimed`, which no register shows: STATUS.locked is the
    claim with the gear at its end), the plant's period offset and DCO period in force after
    it.  Access i (0-based) is the plant's reference cycle i and the C code's access i + 1."""

    def __init__(self, params, *, seed: int = 1, n_cycles: int = 12000, dead_starts: int = 0,
                 noise=True, lib=None):
        self.lib = lib or library()
        self.p = params
        self.plant = LatchingPlant(params, n_cycles, np.random.default_rng(seed), noise=noise,
                                   dead_starts=dead_starts)
        self.logic = logic_twin.AsrotaLogic()
        self.rec = {k: [] for k in REC}
        self.steps: dict[int, float] = {}
        self.error: BaseException | None = None
        self.last_rc: int | None = None
        self.n = 0                                     # accesses made
        self._read_cb = READ_FN(self._read)            # kept: ctypes needs them alive
        self._write_cb = WRITE_FN(self._write)
        self.io = Io(self._read_cb, self._write_cb, None)
        self.dev = Dev()
        rc = self.lib.asrota_init(ctypes.byref(self.dev), ctypes.byref(self.io))
        if rc != OK:
            raise FirmwareError(f"asrota_init returned {rc}")

    # ---- the loop, one access a reference cycle -----------------------------------------
    def step_at(self, access: int, fraction: float) -> None:
        """From access `access` (0-based) on, the DCO is `fraction` faster (period times
        1 / (1 + fraction)): a frequency step beyond the loop's reach when large enough."""
        if not -0.5 < fraction < 1.0:
            raise ValueError(f"frequency step {fraction!r} out of range")
        self.offset_at(access, T_TARGET / (1.0 + fraction) - T_TARGET)

    def offset_at(self, access: int, offset_s: float) -> None:
        """From access `access` (0-based) on, the DCO's period offset is offset_s (every code's
        period moved by it: the table shifted)."""
        if not (math.isfinite(offset_s) and abs(offset_s) < 0.5 * T_TARGET):
            raise ValueError(f"period offset {offset_s!r} out of range")
        self.steps[int(access)] = float(offset_s)

    def _cycle(self, kind, addr, data, write) -> None:
        if self.n in self.steps:
            self.plant.period_offset_s = self.steps[self.n]
        up = self.plant.detect()
        if write:
            self.logic.write(addr, data)
        out = self.logic.clock(up, self.plant.fb_edges)
        self.plant.apply(out)
        r = self.rec
        for name, v in (("kind", kind), ("addr", addr), ("data", data), ("en_dco", out.en_dco),
                        ("div_rstb", out.div_rstb), ("band", out.band), ("word", out.word),
                        ("fc", out.fc), ("fc_req", out.fc_req), ("locked", out.locked),
                        ("lol", out.lol), ("ovf", out.ovf), ("state", out.state),
                        ("fallback", self.logic.fbk), ("claimed", self.logic.claimed),
                        ("offset_s", self.plant.period_offset_s),
                        ("period_s", self.plant.period)):
            r[name].append(v)
        self.n += 1

    def _read(self, _ctx, addr, data_p) -> int:
        if self.error is not None:
            return 1
        try:
            v = self.logic.read(int(addr))
            self._cycle("r", int(addr), v, write=False)
            data_p[0] = v
            return 0
        except BaseException as exc:      # noqa: BLE001 - kept and raised after the C call
            self.error = exc
            return 1

    def _write(self, _ctx, addr, data) -> int:
        if self.error is not None:
            return 1
        try:
            self._cycle("w", int(addr), int(data), write=True)
            return 0
        except BaseException as exc:      # noqa: BLE001 - kept and raised after the C call
            self.error = exc
            return 1

    def _call(self, name, *args) -> int:
        self.error = None
        rc = getattr(self.lib, name)(ctypes.byref(self.dev), *args)
        self.last_rc = rc
        if self.error is not None:
            err, self.error = self.error, None
            raise CallbackError(f"{name}: an access callback raised {type(err).__name__}: "
                                f"{err} (the C code returned {rc})") from err
        if self.dev.accesses != self.n:
            raise FirmwareError(f"{name}: the C code counts {self.dev.accesses} accesses, the "
                                f"shim {self.n}")
        return rc

    # ---- the C API ------------------------------------------------------------------------
    def power_up(self, cfg: Config | None = None) -> tuple[int, dict]:
        rep = LockReport()
        rc = self._call("asrota_power_up", ctypes.byref(cfg) if cfg else None,
                        ctypes.byref(rep))
        return rc, as_dict(rep)

    def relock(self, cfg: Config | None = None) -> tuple[int, dict]:
        rep = LockReport()
        rc = self._call("asrota_relock", ctypes.byref(cfg) if cfg else None, ctypes.byref(rep))
        return rc, as_dict(rep)

    def walk(self) -> tuple[int, dict]:
        rep = WalkReport()
        rc = self._call("asrota_walk_ratios", ctypes.byref(rep))
        return rc, as_dict(rep)

    def set_ratio(self, fc: int) -> int:
        return self._call("asrota_set_ratio", fc)

    def ratio_write(self, fc: int) -> int:
        return self._call("asrota_ratio_write", fc)

    def ratio_settle(self) -> int:
        return self._call("asrota_ratio_settle")

    def watch(self, watch: int, cfg: Config | None = None) -> tuple[int, dict]:
        rep = LolReport()
        rc = self._call("asrota_watch_lock", ctypes.byref(cfg) if cfg else None, watch,
                        ctypes.byref(rep))
        return rc, as_dict(rep)

    def stop(self) -> int:
        return self._call("asrota_stop")

    def standby(self) -> int:
        return self._call("asrota_standby")

    def wake(self, cfg: Config | None = None) -> tuple[int, dict, int]:
        """asrota_wake: (result code, lock report, fell_back)."""
        rep, fb = LockReport(), U32(7)
        rc = self._call("asrota_wake", ctypes.byref(cfg) if cfg else None, ctypes.byref(rep),
                        ctypes.byref(fb))
        return rc, as_dict(rep), int(fb.value)

    def col(self, name) -> np.ndarray:
        return np.asarray(self.rec[name])


# ---- expectations -----------------------------------------------------------------------
def _expect(cond, msg):
    if not cond:
        raise ExpectationError(msg)


def _covers(p, band: int, offset_s: float, t=T_TARGET) -> bool:
    return dco.period_s(p, band, 0) + offset_s <= t <= dco.period_s(p, band, 32) + offset_s


def reaches_target(p, offset_s: float = 0.0, t=T_TARGET) -> bool:
    """Whether some band of table p, with the period offset, reaches period t."""
    return any(_covers(p, b, offset_s, t) for b in range(128))


def check_lock(shim: Shim, rc: int, rep: dict, since: int = 0, search: bool = True) -> None:
    """A lock claimed only where the twin is locked: rc OK and rep locked; the claim resting on
    CLAIM_WINDOWS lock windows of reads from the flag's rise (the twin's `locked` low at the
    read before them, high with ovf low at every read of that span, before rep lock_at, and
    to the end of the record); the detector's input error within +-LOCK_ERR_S over that
    span; the band search seen in the twin's state since access `since`, and reported (search
    False: neither); the band reported the twin's, and one whose fine range reaches 4.0 GHz
    with the plant's period offset."""
    _expect(rc == OK, f"rc {rc}, not OK")
    _expect(rep["locked"] == 1, "no lock claimed")
    at, w = rep["lock_at"], CLAIM_WINDOWS * int(shim.dev.lock_window)
    _expect(rep["claim_reads"] == w, f"the claim rests on {rep['claim_reads']} reads, not {w}")
    _expect(since + w + 2 <= at <= shim.n,
            f"claim at access {at} outside {since + w + 2}..{shim.n}")
    locked, ovf = shim.col("locked"), shim.col("ovf")
    # the read at C access j (1-based) returns the logic after access j - 1's edge
    win = slice(at - w - 1, at - 1)
    _expect(np.all(locked[win] == 1) and np.all(ovf[win] == 0),
            f"claim at access {at}: the twin was not locked over the {w} reads before it")
    _expect(locked[at - w - 2] == 0,
            f"claim at access {at}: the flag read high before the {w} reads the claim rests on")
    _expect(np.all(locked[at - 1:] == 1), "the twin lost lock after the claim")
    err = shim.plant.errs[at - w - 1:at - 1]
    _expect(np.all(np.isfinite(err)) and np.max(np.abs(err)) <= LOCK_ERR_S,
            f"claim at access {at}: detector error up to {np.nanmax(np.abs(err)) * 1e12:.1f} ps "
            "in its window")
    states = shim.col("state")[since:at]
    if search:
        _expect(np.any(states == logic_twin.S_SEARCH) and rep["searched"] == 1,
                "no band search seen")
    else:
        _expect(not np.any(states == logic_twin.S_SEARCH) and rep["searched"] == 0,
                "a band search seen (in the twin or reported)")
    band = int(shim.col("band")[at - 1])
    _expect(rep["band"] == band, f"band reported {rep['band']}, the twin's {band}")
    off = float(shim.col("offset_s")[at - 1])
    _expect(_covers(shim.p, band, off), f"band {band} does not reach 4.0 GHz")


def check_failed_cal(shim: Shim, rc: int, rep: dict) -> None:
    """A failed calibration reported: rc ERR_CAL, no lock claimed, the twin never locked, its
    ovf raised, the DCO stopped at the end."""
    _expect(rc == ERR_CAL, f"rc {rc}, not ERR_CAL ({ERR_CAL})")
    _expect(rep["locked"] == 0 and rep["lock_at"] == 0, "lock claimed")
    _expect(rep["ovf"] == 1, "ovf not reported")
    _expect(int(shim.col("locked").max()) == 0, "the twin locked")
    _expect(int(shim.col("ovf").max()) == 1, "the twin never raised ovf")
    _expect(shim.rec["en_dco"][-1] == 0, "the DCO was left running")


def fc_loads(shim: Shim) -> list[tuple[int, int]]:
    """(access, fc) at every fc_req toggle: the code the divider loads (it synchronises the
    toggle and loads fc within the hold)."""
    req, fc = shim.col("fc_req"), shim.col("fc")
    return [(i, int(fc[i])) for i in range(len(req))
            if req[i] != (req[i - 1] if i else 0)]


def loaded_fc(shim: Shim, access: int) -> int:
    """The fc the divider holds after C access `access` (1-based): the last toggle's."""
    loads = [fc for i, fc in fc_loads(shim) if i <= access - 1]
    return loads[-1] if loads else rm.FC_RESET


def check_handshake(shim: Shim) -> None:
    """fc changes only where no handshake runs (at least FC_HOLD + 1 edges after the last
    change), and fc_req toggles exactly one edge after each change, with fc steady."""
    fc, req = shim.col("fc"), shim.col("fc_req")
    prev_fc, prev_req, last = rm.FC_RESET, 0, None
    for i in range(len(fc)):
        if fc[i] != prev_fc:
            if last is not None and i - last < rm.FC_HOLD + 1:
                raise ExpectationError(f"fc changed at access {i}, {i - last} edges after "
                                       "the last change")
            _expect(i + 1 >= len(fc) or (req[i + 1] != req[i] and fc[i + 1] == fc[i]),
                    f"no fc_req toggle one edge after fc changed at access {i}")
            last = i
        elif req[i] != prev_req:
            _expect(last == i - 1, f"fc_req toggled at access {i} with no fc change before")
        prev_fc, prev_req = fc[i], req[i]


def check_walk(shim: Shim, rc: int, rep: dict, table) -> None:
    """Every ratio of `table` ((eighths, fc) rows, 3 to 24) set in turn: rc OK; each row's
    fc loaded in the twin when its handshake was over; its fabric period from the model's
    divider equation (model.divider.fabric_period_s at the DCO period in force) the ratio
    times that period, and within 0.5 % of the ratio times 250 ps; lock held throughout;
    the handshake kept; back at the reset ratio at the end."""
    _expect(rc == OK, f"rc {rc}, not OK")
    _expect(rep["done"] == len(table) == RATIO_COUNT, f"{rep['done']} ratios set")
    first = rep["set_at"][0]
    for i, (eighths, fc) in enumerate(table):
        at = rep["set_at"][i]
        _expect(rep["fc"][i] == fc and rep["eighths"][i] == eighths,
                f"row {i}: the code set {rep['fc'][i]:#04x} / {rep['eighths'][i]}, expected "
                f"{fc:#04x} / {eighths}")
        got = loaded_fc(shim, at)
        _expect(got == fc, f"ratio {eighths / 8:g}: the divider holds fc {got:#04x}, "
                           f"expected {fc:#04x}")
        t_dco = float(shim.col("period_s")[at - 1])
        t_fab = divider.fabric_period_s(t_dco, got)
        _expect(math.isclose(t_fab, eighths / 8 * t_dco, rel_tol=1e-12),
                f"ratio {eighths / 8:g}: fabric period {t_fab * 1e12:.3f} ps is not "
                f"{eighths / 8:g} DCO periods of {t_dco * 1e12:.3f} ps")
        _expect(abs(t_fab / (eighths / 8 * T_TARGET) - 1) <= 0.005,
                f"ratio {eighths / 8:g}: fabric period {t_fab * 1e12:.3f} ps is more than "
                f"0.5 % off {eighths / 8 * 250:g} ps")
    _expect(np.all(shim.col("locked")[first - 1:] == 1), "lock lost during the walk")
    _expect(loaded_fc(shim, shim.n) == rm.FC_RESET, "not back at the reset ratio")
    check_handshake(shim)


def check_hold(shim: Shim, first_at: int, fc_a: int, fc_b: int) -> None:
    """Two RATIO writes, fc_a at C access first_at and fc_b inside its hold: fc takes fc_a at
    that edge, keeps it through the hold (FC_HOLD edges after fc_req's toggle), takes fc_b at
    the hold's end, and fc_req toggles an edge after each."""
    fc, req = shim.col("fc"), shim.col("fc_req")
    i = first_at - 1
    end = i + rm.FC_HOLD + 1
    _expect(fc_a != fc_b and len(fc) > end + 1, "the hold case needs two codes and the edges")
    _expect(fc[i] == fc_a and req[i + 1] != req[i], f"fc_a not out at access {i}")
    _expect(np.all(fc[i:end] == fc_a), "fc changed inside the hold")
    _expect(fc[end] == fc_b, f"fc is {fc[end]:#04x} at the hold's end, not {fc_b:#04x}")
    _expect(req[end + 1] != req[end], "no fc_req toggle after the hold's end")
    check_handshake(shim)


def check_lol_recovery(shim: Shim, rc: int, rep: dict, step_at: int) -> None:
    """A loss of lock after a frequency step at access step_at: rc OK; no lol in the twin
    before the step; lol seen after it (the twin's lol up at that read); lol cleared by the
    recovery itself: the restart write (CTRL with restart, the relock's first access) made
    with the twin's lol low after it, a STATUS write clearing lol between the loss and it
    (a clear only after the relock fails); relocked (check_lock from the restart on), lol low
    at the end."""
    _expect(rc == OK, f"rc {rc}, not OK")
    lol = shim.col("lol")
    _expect(int(lol[:step_at].max()) == 0, "lol before the step")
    _expect(rep["lol_seen"] == 1 and rep["lol_at"] > step_at, "no loss of lock seen after "
                                                              "the step")
    _expect(int(lol[step_at:rep["lol_at"]].max()) == 1, "lol claimed while the twin had none")
    _expect(rep["clears"] >= 1 and lol[rep["cleared_at"] - 1] == 0, "lol not cleared")
    # the restart write: C access lock_at - lock_accesses (1-based), the record's row before
    restart = rep["relock"]["lock_at"] - rep["relock"]["lock_accesses"] - 1
    kind, addr, data = shim.rec["kind"], shim.rec["addr"], shim.rec["data"]
    _expect(rep["lol_at"] <= restart < len(lol) and kind[restart] == "w"
            and addr[restart] == rm.A_CTRL and data[restart] & rm.CTRL_RESTART,
            f"no restart write at access {restart + 1}")
    clears = [i for i in range(rep["lol_at"], restart) if kind[i] == "w"
              and addr[i] == rm.A_STATUS and data[i] & rm.STATUS_LOL]
    _expect(bool(clears) and lol[restart] == 0,
            f"lol {int(lol[restart])} at the restart write (access {restart + 1}), "
            f"{len(clears)} clears of lol before it: not cleared by the recovery's own write")
    _expect(rep["relocked"] == 1, "not relocked")
    check_lock(shim, OK, rep["relock"], since=rep["lol_at"])
    _expect(rep["relock"]["lock_at"] > rep["lol_at"], "relock before the loss")
    _expect(lol[-1] == 0, "lol high at the end")


def en_starts(shim: Shim) -> int:
    """Rising edges of en_dco: starts of the ring."""
    en = shim.col("en_dco")
    return int(np.sum((en[1:] == 1) & (en[:-1] == 0)) + (en[0] == 1 if en.size else 0))


def check_restart(shim: Shim, rc: int, rep: dict, dead_starts: int, logic_retries: int) -> None:
    """A ring that does not start for its first dead_starts starts: started again (the logic's
    own retries first, then the firmware's restarts) and locked (check_lock), with one start
    more than dead_starts and the retries and restarts reported."""
    check_lock(shim, rc, rep, since=0)
    _expect(en_starts(shim) == dead_starts + 1,
            f"{en_starts(shim)} starts of the ring, expected {dead_starts + 1}")
    _expect(shim.plant.starts == dead_starts + 1, "the plant saw another count of starts")
    want_restarts = 0
    left = dead_starts
    while left > logic_retries:
        left -= logic_retries + 1
        want_restarts += 1
    _expect(rep["restarts"] == want_restarts, f"{rep['restarts']} restarts, expected "
                                              f"{want_restarts}")
    _expect(rep["retries"] == dead_starts - want_restarts,
            f"{rep['retries']} retries of the logic, expected {dead_starts - want_restarts}")


# ---- standby -----------------------------------------------------------------------------
def ctrl_writes(shim: Shim, since: int = 0) -> list[int]:
    """Record rows (0-based accesses) of the CTRL writes from `since` on."""
    kind, addr = shim.rec["kind"], shim.rec["addr"]
    return [i for i in range(since, shim.n) if kind[i] == "w" and addr[i] == rm.A_CTRL]


def check_standby(shim: Shim, rc: int, since: int, ctrl_before: int) -> int:
    """asrota_standby called at access `since` (the record's row) with CTRL reading
    ctrl_before: rc OK; one CTRL write, with standby set and every other bit as before (restart
    0); the entry at the edge
    after it (the sequencer sees the write one edge later): HOLD for 2 edges with the ring
    running (en_dco 1) and the divider in reset (div_rstb 0), then STANDBY with the ring parked
    (en_dco 0, div_rstb 0) to the end of the call; locked low from the entry; the band and
    fine word of the last running edge kept; STATUS.fallback cleared at the entry.  Returns
    the entry's row (HOLD's first)."""
    _expect(rc == OK, f"rc {rc}, not OK")
    w = ctrl_writes(shim, since)
    _expect(len(w) == 1, f"{len(w)} CTRL writes, not 1")
    w = w[0]
    data = shim.rec["data"][w]
    before = ctrl_before & ~rm.CTRL_STANDBY
    _expect(data & rm.CTRL_STANDBY and not data & rm.CTRL_RESTART
            and data & ~rm.CTRL_STANDBY == before,
            f"CTRL written {data:#06x}: not standby with the other bits ({before:#06x}) kept")
    st, en, rb = shim.col("state"), shim.col("en_dco"), shim.col("div_rstb")
    e = w + 1
    _expect(st[w] == logic_twin.S_RUN and e + 2 < shim.n,
            f"the loop not running at the write (state {st[w]}), or the call too short")
    _expect(list(st[e:e + 2]) == [logic_twin.S_HOLD] * 2 and np.all(en[e:e + 2] == 1)
            and np.all(rb[e:e + 2] == 0), "no HOLD of 2 edges with the ring running and the "
                                          "divider in reset after the write")
    _expect(np.all(st[e + 2:] == logic_twin.S_STANDBY) and np.all(en[e + 2:] == 0)
            and np.all(rb[e + 2:] == 0), "not in STANDBY, ring parked, from HOLD's end")
    _expect(np.all(shim.col("locked")[e:] == 0), "locked high in standby")
    _expect(np.all(shim.col("fallback")[e:] == 0), "STATUS.fallback not cleared at the entry")
    for name in ("band", "word"):
        c = shim.col(name)
        _expect(np.all(c[e:] == c[w]), f"the {name} changed in standby")
    return e


def check_wake(shim: Shim, rc: int, rep: dict, fb: int, since: int, ctrl_before: int, *,
               fallback: bool, stored: tuple[int, int]) -> int:
    """asrota_wake called at access `since` in standby with CTRL reading ctrl_before, the
    loop's stored (band, word) at the entry: rc OK; one CTRL write, with standby clear and the
    other bits as before (restart 0); the wake at the
    edge after it (STANDBY -> RELEASE, START 2 edges, ALIGN, RUN, the divider restarted with
    the ring running, no LOAD).  fallback False: the lock claimed by the checks of a lock with
    no band search (check_lock, search False), at the stored band, lol 0 and STATUS.fallback 0
    throughout, fell_back 0, the twin's claim (`claimed`, which ends the logic's watch) up
    within WAKE_CLAIMS claim windows of the loop's closing and the flag not before it.
    fallback True: STATUS.fallback 1 from the fallback edge on and reported, the fallback a
    LOAD from RUN (no claim and no lock flag before it), at most WAKE_CLAIMS claim windows and
    one edge after the loop closed, then a band search and the checks of a lock (check_lock:
    the band reaching 4.0 GHz with the plant's offset).  Returns the wake's edge (row)."""
    _expect(rc == OK, f"rc {rc}, not OK")
    w = ctrl_writes(shim, since)
    _expect(len(w) == 1, f"{len(w)} CTRL writes, not 1")
    w = w[0]
    data = shim.rec["data"][w]
    _expect(not data & rm.CTRL_STANDBY and not data & rm.CTRL_RESTART
            and data == ctrl_before & ~(rm.CTRL_STANDBY | rm.CTRL_RESTART),
            f"CTRL written {data:#06x}: not a wake with the other bits of {ctrl_before:#06x}")
    st = shim.col("state")
    e = w + 1
    path = [logic_twin.S_RELEASE, logic_twin.S_START, logic_twin.S_START, logic_twin.S_ALIGN,
            logic_twin.S_RUN]
    _expect(st[w] == logic_twin.S_STANDBY and list(st[e:e + 5]) == path,
            f"the wake's path {list(st[w:e + 5])}, not STANDBY then {path}")
    _expect(shim.col("band")[e] == stored[0] and shim.col("word")[e] == stored[1],
            "the wake did not start from the stored band and word")
    cw = int(shim.dev.claim_window)
    run0 = e + 4                                   # the first RUN row: the loop closed
    locked, fbk, lol = shim.col("locked"), shim.col("fallback"), shim.col("lol")
    claimed = shim.col("claimed")
    if not fallback:
        _expect(fb == 0, f"fell_back {fb}, not 0")
        check_lock(shim, OK, rep, since=w, search=False)
        _expect(not np.any(st[e:] == logic_twin.S_LOAD), "a LOAD after the wake")
        _expect(np.all(fbk[w:] == 0) and np.all(lol[w:] == 0),
                "STATUS.fallback or lol high after the wake")
        claim = int(np.argmax(claimed[e:] == 1)) + e
        _expect(claimed[claim] == 1 and claim - run0 <= rm.WAKE_CLAIMS * cw,
                f"the twin claimed {claim - run0} edges after the loop closed, over "
                f"{rm.WAKE_CLAIMS} claim windows")
        _expect(not np.any(locked[e:claim] == 1), "the flag up before the twin's claim")
        _expect(rep["band"] == stored[0], f"locked at band {rep['band']}, stored {stored[0]}")
        return e
    _expect(fb == 1, f"fell_back {fb}, not 1")
    loads = np.nonzero(st[e:] == logic_twin.S_LOAD)[0]
    _expect(loads.size > 0, "no fallback (no LOAD after the wake)")
    f = int(loads[0]) + e
    _expect(st[f - 1] == logic_twin.S_RUN and np.all(locked[e:f] == 0)
            and np.all(claimed[e:f] == 0) and f - run0 <= rm.WAKE_CLAIMS * cw + 1,
            f"the fallback at row {f}, {f - run0} edges after the loop closed: not from RUN "
            f"unlocked within {rm.WAKE_CLAIMS} claim windows")
    _expect(np.all(fbk[f:] == 1) and np.all(fbk[w:f] == 0),
            "STATUS.fallback not set at the fallback and kept")
    check_lock(shim, OK, rep, since=f, search=True)
    return e


def divider_fc(shim: Shim, access: int) -> int:
    """The fc the divider holds after C access `access` (1-based): fc at the pins at the last
    edge that held it in reset (div_rstb low: the divider takes its reset with the fc at its
    pins) or the last fc_req toggle, whichever came later."""
    fc, req, rb = shim.col("fc"), shim.col("fc_req"), shim.col("div_rstb")
    held = rm.FC_RESET
    for i in range(min(access, shim.n)):
        toggled = req[i] != (req[i - 1] if i else 0)
        if not rb[i] or (toggled and rb[i]):
            held = int(fc[i])
    return held


def check_fc_whole(shim: Shim) -> None:
    """fc lands whole through divider resets: fc never changes at an edge that holds the
    divider in reset (div_rstb low after it) or within FC_HOLD edges of its release, nor
    within FC_HOLD + 1 edges of the last change; after each change, at the next edge, either
    fc_req toggles with fc steady and the divider released, or the divider goes into reset
    (it takes the code at its pins); fc_req toggles only so, or falls to 0 at a reset."""
    fc, req, rb = shim.col("fc"), shim.col("fc_req"), shim.col("div_rstb")
    prev_fc, prev_req, prev_rb, last, rel = rm.FC_RESET, 0, 0, None, None
    for i in range(len(fc)):
        if rb[i] and not prev_rb:
            rel = i
        if fc[i] != prev_fc:
            _expect(rb[i] == 1, f"fc changed at access {i} with the divider held in reset")
            _expect(rel is not None and i - rel >= rm.FC_HOLD,
                    f"fc changed at access {i}, {None if rel is None else i - rel} edges "
                    "after the divider's release")
            _expect(last is None or i - last >= rm.FC_HOLD + 1,
                    f"fc changed at access {i}, {None if last is None else i - last} edges "
                    "after the last change")
            if i + 1 < len(fc):
                _expect(fc[i + 1] == fc[i] and (rb[i + 1] == 0 or req[i + 1] != req[i]),
                        f"no fc_req toggle or divider reset one edge after the change at {i}")
            last = i
        elif req[i] != prev_req:
            _expect(last == i - 1 or (rb[i] == 0 and req[i] == 0),
                    f"fc_req toggled at access {i} with no fc change before")
        prev_fc, prev_req, prev_rb = fc[i], req[i], rb[i]


def drift_offset_s(p, band: int) -> float:
    """The standby drift of the cases: the table's fine range at `band` plus one band step
    (the LSB's), so that no fine word of the stored band reaches 4.0 GHz whatever the stored
    word (more than a band, beyond the loop's reach)."""
    return (dco.period_s(p, band, 32) - dco.period_s(p, band, 0)) + float(p.dt_band_s[0])
