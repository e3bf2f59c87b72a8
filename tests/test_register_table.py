"""The register map's one table (model/register_map.py) against the RTL's decode, and the files
generated from the table (model/gen_registers.py) against the generator.

The RTL's decode is measured, not read from the table: an Icarus testbench around rtl/regs.sv
(the block that decodes reg_addr and assembles reg_rdata) writes a single one to every bit of
every address, each from reset, and records which output port bit it sets, what reads back,
and which pulse it raises; it drives a single one on every bit of every status input and
records where it reads.  A second testbench around asrota_ctrl, written from that measured
decode, reads every address after reset, writes TUNE and FINEWORD bit by bit in open-loop mode
(their data reach the sequencer and the filter in asrota_ctrl) and counts the fc handshake's
hold.  The sequencer's state codes and the localparams FC_HOLD (regs) and WAKE_CLAIMS (the
sequencer) are parsed from the RTL.  compare()
then holds every field of the table to that decode: address, bit positions, width, access and
reset, and every bit the RTL decodes to a field of the table.

A deliberate test bug (tests/faults/register_table/status_lol_ovf_swapped.patch, applied to a
copy of the table) swaps STATUS.lol and STATUS.ovf: compare() must find it.
"""
from __future__ import annotations

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import test_rtl  # noqa: E402  (its Icarus runner)

ROOT = Path(__file__).resolve().parents[1]
WORK = Path(os.environ.get("ASROTA_RTL_WORK") or ROOT / "build" / "rtl") / "register_table"
FAULTS = ROOT / "tests" / "faults" / "register_table"
RTL = [ROOT / "rtl" / f for f in ("pi_filter.sv", "dsm.sv", "fb_count.sv", "lock_detect.sv",
                                  "band_search.sv", "sequencer.sv", "regs.sv", "asrota_ctrl.sv")]


def _load(name: str, path: Path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    spec.loader.exec_module(mod)
    return mod


GEN = _load("asrota_gen_registers_test", ROOT / "model" / "gen_registers.py")


class DecodeError(Exception):
    """The RTL's decode could not be measured or read (a tool, a file, an unparsed line)."""


# ---- regs' ports: the test's own knowledge of rtl/regs.sv, not the table's ----------------
# outputs that hold a written field (RATIO's register is regs' own `ratio`, fc follows it
# through the handshake), with their widths
FIELD_OUT = {"enable": 1, "open_loop": 1, "preset": 1, "ratio": 6, "kp": 8, "ki": 8,
             "kpa": 8, "kia": 8, "win": 8, "m_thr": 8, "cwin": 8, "cm_thr": 8, "band_pre": 7,
             "fine_pre": 14, "b0": 8, "sched_off": 1, "wake_trk": 1, "sw": 8, "ss": 4, "rmax": 2,
             "standby": 1}
PULSE_OUT = ("restart", "clr_lol")          # restart after the write's edge, clr_lol during it
STATUS_IN = {"locked": 1, "lol": 1, "ovf": 1, "sat": 1, "trk": 1, "state": 4, "tries": 2,
             "band": 7, "word": 14, "div_rstb_n": 1, "stby": 1, "fbk": 1}
# div_rstb_n: the testbench's divider reset, driven into regs' div_rstb and rstb_d inverted
# (0: the divider released, the fc handshake free to run; 1: held, STATUS.fc_busy set)
# which port of regs each field of the map is (the RTL's names for the table's fields)
FIELD_PORT = {
    ("CTRL", "enable"): "enable", ("CTRL", "open_loop"): "open_loop",
    ("CTRL", "preset"): "preset", ("CTRL", "restart"): "restart",
    ("CTRL", "standby"): "standby",
    ("RATIO", "fc"): "ratio",
    ("GAIN", "KP"): "kp", ("GAIN", "KI"): "ki",
    ("LOCKWIN", "W"): "win", ("LOCKWIN", "M"): "m_thr",
    ("LOCKCLAIM", "W"): "cwin", ("LOCKCLAIM", "M"): "cm_thr",
    ("BAND", "band"): "band_pre", ("FINE", "fine"): "fine_pre",
    ("STATUS", "locked"): "locked", ("STATUS", "lol"): "lol", ("STATUS", "ovf"): "ovf",
    ("STATUS", "sat"): "sat", ("STATUS", "state"): "state", ("STATUS", "gear"): "trk",
    ("STATUS", "retries"): "tries", ("STATUS", "fc_busy"): "div_rstb_n",
    ("STATUS", "standby"): "stby", ("STATUS", "fallback"): "fbk",
    ("TUNE", "band"): "band", ("FINEWORD", "word"): "word",
    ("GAINACQ", "KP"): "kpa", ("GAINACQ", "KI"): "kia",
    ("SCHED", "B0"): "b0", ("SCHED", "off"): "sched_off", ("SCHED", "wake_trk"): "wake_trk",
    ("SEARCH", "W"): "sw", ("SEARCH", "S"): "ss", ("SEARCH", "R"): "rmax",
}


def _run_icarus(name: str, tb: str, top: str, sources: list[Path]) -> str:
    """tests/test_rtl.py's Icarus runner, in this test's folder; a missing source, a missing
    tool or a failed compile or run is a DecodeError."""
    for src in sources:
        if not src.is_file():
            raise DecodeError(f"{src} is missing")
    try:
        return test_rtl._icarus(name, tb, top, sources, work_root=WORK)
    except test_rtl.ToolError as e:
        raise DecodeError(str(e)) from e


# ---- stage 1: regs alone --------------------------------------------------------------------
def regs_tb() -> str:
    ins = "\n".join(f"    logic [{w - 1}:0] {p} = '0;" for p, w in STATUS_IN.items())
    outs = "\n".join(f"    wire [{w - 1}:0] {p};" for p, w in FIELD_OUT.items() if p != "ratio")
    conns = ", ".join(f".{p}" for p in (*STATUS_IN, *(p for p in FIELD_OUT if p != "ratio"),
                                         *PULSE_OUT, "fc", "fc_req", "wr_band", "wr_word"))
    conns = conns.replace(".div_rstb_n", ".div_rstb(!div_rstb_n), .rstb_d(!div_rstb_n)")
    ports = [p if p != "ratio" else "dut.ratio" for p in FIELD_OUT]
    fmt = " ".join(f"{p}=%0h" for p in FIELD_OUT)
    show = f'$sformatf("{fmt}", {", ".join(ports)})'
    drive = []
    for p, w in STATUS_IN.items():
        for k in range(w):
            drive.append(f"        {p} = {w}'d{1 << k}; rdall(v); "
                         f"$display(\"S {p} {k} %s\", v); {p} = '0;")
    return r"""
`timescale 1ps/1ps
module tb_regs_decode;
    logic clk = 1'b0, rst_n = 1'b1, reg_we = 1'b0;   // do_reset gives rst_n its falling edge
    logic [3:0] reg_addr = 4'h0;
    logic [15:0] reg_wdata = 16'h0;
    wire [15:0] reg_rdata;
""" + ins + "\n" + outs + r"""
    wire restart, clr_lol, fc_req, wr_band, wr_word;
    wire [5:0] fc;
    regs dut (.clk, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, """ + conns + r""");
    always #2000 clk = ~clk;                  // the registers act on the falling edge

    task automatic rdall(output string s);    // reg_rdata at every address
        s = "";
        for (int a = 0; a < 16; a++) begin
            reg_addr = a[3:0];
            #1 s = {s, $sformatf(" %04h", reg_rdata)};
        end
    endtask
    // reset, then a write of 0 to every address: each field at 0, so that a single one
    // written shows in its port whatever the field's reset
    task automatic do_reset;
        rst_n = 1'b0;
        #10 rst_n = 1'b1;
    endtask
    task automatic zero_all;
        for (int a = 0; a < 16; a++) begin
            @(posedge clk); reg_addr = a[3:0]; reg_wdata = 16'h0; reg_we = 1'b1;
            @(negedge clk); #10 reg_we = 1'b0;
        end
    endtask
    string v;
    logic pulse_clr, pulse_restart;
    logic [15:0] rd;
    int writes = 0;
    initial begin
        #100 do_reset();
        $display("RST %s", """ + show + r""");
        zero_all();
        $display("Z %s", """ + show + r""");
        rdall(v);
        $display("B%s", v);
        // a single one at every bit of every address, each from reset
        for (int a = 0; a < 16; a++) begin
            for (int i = 0; i < 16; i++) begin
                do_reset();
                zero_all();
                @(posedge clk);
                reg_addr = a[3:0]; reg_wdata = 16'd1 << i; reg_we = 1'b1;
                #10 pulse_clr = clr_lol;
                @(negedge clk);
                #10 pulse_restart = restart;
                reg_we = 1'b0; reg_wdata = 16'h0;
                #1 rd = reg_rdata;
                $display("W %0d %0d rd=%04h restart=%0d clr_lol=%0d %s", a, i, rd,
                         pulse_restart, pulse_clr, """ + show + r""");
                writes++;
            end
        end
        // a single one at every bit of every status input
        do_reset();
        zero_all();
""" + "\n".join(drive) + r"""
        $display("END writes=%0d", writes);
        $finish;
    end
endmodule
"""


FINISH = re.compile(r"\S+\.sv:\d+: \$finish called at \d+ \(1ps\)")   # Icarus' own line


def _hex(x: str) -> int:
    try:
        return int(x, 16)
    except ValueError:                    # an unknown (x, z) bit
        raise DecodeError(f"not a hexadecimal value: {x!r}") from None


def _hexes(text: str, n: int) -> list[int]:
    vals = [_hex(x) for x in text.split()]
    if len(vals) != n:
        raise DecodeError(f"expected {n} values, got {text!r}")
    return vals


def _kv(text: str) -> dict[str, int]:
    out = {}
    for item in text.split():
        k, _, v = item.partition("=")
        if not _:
            raise DecodeError(f"unparsed item {item!r}")
        out[k] = _hex(v)
    return out


def parse_regs(out: str) -> dict:
    """The decode of regs from its testbench's output:
    reset      {port: value after reset}
    zero       {port: value after a write of 0 to every address}
    base       [reg_rdata at each address then, status inputs 0]
    write      {port: {port bit: [(addr, data bit) whose single-one write sets it]}}
    echo       {(addr, data bit): reg_rdata bits that change on reading it back}
    pulse      {pulse port: [(addr, data bit) that raise it]}
    read       {status port: {port bit: [(addr, reg_rdata bit) it shows at]}}
    Any line missing, doubled or unparsed fails."""
    dec = {"reset": None, "zero": None, "base": None, "write": {p: {} for p in FIELD_OUT},
           "echo": {}, "pulse": {p: [] for p in PULSE_OUT}, "read": {p: {} for p in STATUS_IN}}
    seen_w, seen_s, end = set(), set(), None
    for line in out.splitlines():
        if not line.strip() or FINISH.fullmatch(line):
            continue
        tag, _, rest = line.partition(" ")
        if line.startswith("B "):
            dec["base"] = _hexes(rest, 16)
        elif tag == "RST":
            dec["reset"] = _kv(rest)
        elif tag == "Z":
            dec["zero"] = _kv(rest)
        elif tag == "W":
            m = re.fullmatch(r"(\d+) (\d+) rd=([0-9a-f]{4}) restart=(\d) clr_lol=(\d) (.*)", rest)
            if not m or dec["zero"] is None or dec["base"] is None:
                raise DecodeError(f"unparsed line {line!r}")
            a, i = int(m.group(1)), int(m.group(2))
            if (a, i) in seen_w:
                raise DecodeError(f"write {a} {i} twice")
            seen_w.add((a, i))
            dec["echo"][(a, i)] = {j for j in range(16)
                                   if ((int(m.group(3), 16) ^ dec["base"][a]) >> j) & 1}
            for p, bit in (("restart", m.group(4)), ("clr_lol", m.group(5))):
                if bit == "1":
                    dec["pulse"][p].append((a, i))
            ports = _kv(m.group(6))
            if set(ports) != set(FIELD_OUT):
                raise DecodeError(f"ports {sorted(ports)} in {line!r}")
            for p, val in ports.items():
                diff = val ^ dec["zero"][p]
                for j in range(FIELD_OUT[p]):
                    if (diff >> j) & 1:
                        dec["write"][p].setdefault(j, []).append((a, i))
        elif tag == "S":
            m = re.fullmatch(r"(\w+) (\d+) (.*)", rest)
            if not m or m.group(1) not in STATUS_IN or dec["base"] is None:
                raise DecodeError(f"unparsed line {line!r}")
            p, k = m.group(1), int(m.group(2))
            if (p, k) in seen_s:
                raise DecodeError(f"status {p} {k} twice")
            seen_s.add((p, k))
            vals = _hexes(m.group(3), 16)
            dec["read"][p][k] = [(a, j) for a in range(16) for j in range(16)
                                 if ((vals[a] ^ dec["base"][a]) >> j) & 1]
        elif tag == "END":
            end = rest
        else:
            raise DecodeError(f"unparsed line {line!r}")
    want_s = {(p, k) for p, w in STATUS_IN.items() for k in range(w)}
    for tag in ("reset", "zero"):
        if dec[tag] is None or set(dec[tag]) != set(FIELD_OUT):
            raise DecodeError(f"the {tag} line is missing or incomplete")
    if any(dec["zero"].values()):
        raise DecodeError(f"fields not 0 after a write of 0 everywhere: {dec['zero']}")
    if seen_w != {(a, i) for a in range(16) for i in range(16)} or seen_s != want_s:
        raise DecodeError(f"{256 - len(seen_w)} writes and {len(want_s - seen_s)} status bits "
                          "missing from the output")
    if end != "writes=256":
        raise DecodeError(f"the testbench's END line is missing or wrong: {end!r}")
    return dec


# ---- stage 2: asrota_ctrl, from the measured decode ---------------------------------------
def _only(cells: list, what: str):
    if len(cells) != 1:
        raise DecodeError(f"{what}: expected one place in the RTL's decode, got {cells}")
    return cells[0]


def ctrl_tb(dec: dict) -> str:
    """asrota_ctrl's testbench: its reset reads, TUNE and FINEWORD written in open-loop mode,
    the fc hold; the addresses and bits from the measured decode of regs (not the table)."""
    a_ol, b_ol = _only(dec["write"]["open_loop"].get(0, []), "open_loop")
    a_tune = _only(sorted({a for a, _ in dec["read"]["band"].get(0, [])}), "band's address")
    a_word = _only(sorted({a for a, _ in dec["read"]["word"].get(0, [])}), "word's address")
    a_rat, b_r0 = _only(dec["write"]["ratio"].get(0, []), "ratio bit 0")
    a_en, b_en = _only(dec["write"]["enable"].get(0, []), "enable")
    a_pre, b_pre = _only(dec["write"]["preset"].get(0, []), "preset")
    if not a_en == a_pre == a_ol:
        raise DecodeError("enable, open_loop and preset are not at one address")
    _, b_r1 = _only(dec["write"]["ratio"].get(1, []), "ratio bit 1")
    olw = []
    for a in (a_tune, a_word):
        for i in range(16):
            olw.append(f"        wr(4'h{a:X}, 16'd1 << {i}); rd(4'h{a:X}, v); "
                       f"$display(\"O {a} {i} %04h\", v);")
    return r"""
`timescale 1ps/1ps
module tb_ctrl_decode;
    logic rst_n = 1'b1, clk_ref = 1'b0, up = 1'b0, reg_we = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [15:0] reg_wdata = 16'h0;
    wire en_dco, div_rstb, dsm, fc_req, locked, lol, ovf;
    wire [6:0] band;
    wire [31:0] fine;
    wire [5:0] fc;
    wire [15:0] reg_rdata;
    wire fb = clk_ref;
    asrota_ctrl dut (.clk_ref, .rst_n, .up, .fb, .en_dco, .div_rstb, .band, .fine, .dsm, .fc,
                     .fc_req, .locked, .lol, .ovf, .reg_addr, .reg_wdata, .reg_we, .reg_rdata);
    always #2000 clk_ref = ~clk_ref;
    // a write at the next falling edge; the read right after it (the idle sequencer loads the
    // presets again at the edge after)
    task automatic wr(input logic [3:0] a, input logic [15:0] d);
        @(posedge clk_ref); reg_addr = a; reg_wdata = d; reg_we = 1'b1;
        @(negedge clk_ref); #10 reg_we = 1'b0; reg_wdata = 16'h0;
    endtask
    task automatic rd(input logic [3:0] a, output logic [15:0] v);
        reg_addr = a;
        #1 v = reg_rdata;
    endtask
    logic [15:0] v;
    logic req0;
    int n, toggle_at;
    initial begin
        #1 rst_n = 1'b0;                      // the asynchronous reset's falling edge
        #500 rst_n = 1'b1;
        for (int a = 0; a < 16; a++) begin
            rd(a[3:0], v);
            $display("R %0d %04h", a, v);
        end
        // the reset synchroniser's two edges (no write there), then an open-loop preset start:
        // the divider released (div_rstb high from its sixth edge), its release hold over
        // after 20 edges, so the fc handshake runs
        repeat (2) @(negedge clk_ref);
        wr(4'h""" + f"{a_ol:X}" + r""", 16'd""" + f"{(1 << b_en) | (1 << b_ol) | (1 << b_pre)}" + r""");
        repeat (20) @(negedge clk_ref);
        // the fc hold: RATIO's bit 0 then, at the next edge, bit 1; falling edges from
        // fc_req's toggle to fc's taking the second value
        req0 = fc_req;
        @(posedge clk_ref); reg_addr = 4'h""" + f"{a_rat:X}" + r""";
        reg_wdata = 16'd1 << """ + f"{b_r0}" + r"""; reg_we = 1'b1;
        @(negedge clk_ref); #10 reg_wdata = 16'd1 << """ + f"{b_r1}" + r""";
        @(negedge clk_ref); #10 reg_we = 1'b0; reg_wdata = 16'h0;
        toggle_at = -1;
        for (n = 1; n < 40 && fc != 6'd2; n++) begin
            if (toggle_at < 0 && fc_req !== req0) toggle_at = n;
            @(negedge clk_ref); #10;
        end
        $display("H toggle=%0d fc=%0d first=%0d", toggle_at, n, fc == 6'd2);
        // open-loop mode (enable 0): TUNE and FINEWORD written bit by bit
        wr(4'h""" + f"{a_ol:X}" + r""", 16'd1 << """ + f"{b_ol}" + r""");
""" + "\n".join(olw) + r"""
        $display("END ctrl");
        $finish;
    end
endmodule
"""


def parse_ctrl(out: str) -> dict:
    """asrota_ctrl's output: reset reads {addr: value}, open-loop writes {(addr, bit): value
    read back}, the fc hold in reference cycles.  Any line missing or unparsed fails."""
    reset, olw, hold, end = {}, {}, None, False
    for line in out.splitlines():
        if not line.strip() or FINISH.fullmatch(line):
            continue
        if m := re.fullmatch(r"R (\d+) ([0-9a-f]{4})", line):
            reset[int(m.group(1))] = int(m.group(2), 16)
        elif m := re.fullmatch(r"O (\d+) (\d+) ([0-9a-f]{4})", line):
            olw[(int(m.group(1)), int(m.group(2)))] = int(m.group(3), 16)
        elif m := re.fullmatch(r"H toggle=(-?\d+) fc=(\d+) first=(\d)", line):
            t, f, ok = map(int, m.groups())
            if t < 0 or ok != 1:
                raise DecodeError(f"the fc hold was not seen: {line!r}")
            hold = f - t
        elif line == "END ctrl":
            end = True
        else:
            raise DecodeError(f"unparsed line {line!r}")
    if sorted(reset) != list(range(16)) or len(olw) != 32 or hold is None or not end:
        raise DecodeError("asrota_ctrl's output is incomplete")
    return {"reset": reset, "olw": olw, "fc_hold": hold}


# ---- the RTL's parsed constants -----------------------------------------------------------
def parse_states(text: str) -> dict[str, int]:
    """The sequencer's state_t: {NAME: code} from `S_NAME = 3'dN` in its typedef enum."""
    m = re.search(r"typedef\s+enum\s+logic\s*\[(\d+):0\]\s*\{(.*?)\}\s*state_t\s*;", text, re.S)
    if not m:
        raise DecodeError("rtl/sequencer.sv: typedef enum ... state_t not found")
    width = int(m.group(1)) + 1
    out = {}
    for item in m.group(2).split(","):
        e = re.fullmatch(r"\s*S_(\w+)\s*=\s*(\d+)'d(\d+)\s*", item)
        if not e or int(e.group(2)) != width:
            raise DecodeError(f"rtl/sequencer.sv: unparsed state {item.strip()!r}")
        if e.group(1) in out:
            raise DecodeError(f"rtl/sequencer.sv: state S_{e.group(1)} twice")
        out[e.group(1)] = int(e.group(3))
    return out


def parse_localparam(text: str, name: str, where: str) -> int:
    """The value of `localparam logic [N:0] NAME = W'dV;`, found once in `text`."""
    m = re.findall(rf"localparam\s+logic\s*\[\d+:0\]\s*{name}\s*=\s*\d+'d(\d+)\s*;", text)
    if len(m) != 1:
        raise DecodeError(f"{where}: one localparam {name} expected")
    return int(m[0])


def parse_fc_hold(text: str) -> int:
    return parse_localparam(text, "FC_HOLD", "rtl/regs.sv")


def parse_wake_claims(text: str) -> int:
    return parse_localparam(text, "WAKE_CLAIMS", "rtl/sequencer.sv")


def rtl_decode() -> dict:
    """The RTL's decode: regs' measured decode, asrota_ctrl's reads and hold, the parsed
    state codes, FC_HOLD and WAKE_CLAIMS."""
    regs = parse_regs(_run_icarus("regs_decode", regs_tb(), "tb_regs_decode",
                                  [ROOT / "rtl" / "regs.sv"]))
    ctrl = parse_ctrl(_run_icarus("ctrl_decode", ctrl_tb(regs), "tb_ctrl_decode", RTL))
    seq = (ROOT / "rtl" / "sequencer.sv").read_text()
    return {"regs": regs, "ctrl": ctrl, "states": parse_states(seq),
            "fc_hold_param": parse_fc_hold((ROOT / "rtl" / "regs.sv").read_text()),
            "wake_claims": parse_wake_claims(seq)}


# ---- the table against the decode ---------------------------------------------------------
def compare(dec: dict, rm) -> list[str]:
    """Every difference between the RTL's decode and the table `rm`, as sentences."""
    bad = []
    regs, ctrl = dec["regs"], dec["ctrl"]
    table_bits = set()
    fields = {(r.name, f.name): (r, f) for r in rm.REGISTERS for f in r.fields}
    if set(fields) != set(FIELD_PORT):
        bad.append(f"fields without an RTL port or ports without a field: "
                   f"{sorted(set(fields) ^ set(FIELD_PORT))}")
    for key, (r, f) in fields.items():
        name, port = f"{r.name}.{f.name}", FIELD_PORT.get(key)
        if port is None:
            continue
        want = {k: [(r.addr, f.lsb + k)] for k in range(f.width)}
        table_bits |= {(r.addr, f.lsb + k) for k in range(f.width)}
        if f.access == "rw":
            got = regs["write"].get(port, {})
            if got != want:
                bad.append(f"{name}: the RTL writes {port} from {got}, the table {want}")
            for k in range(f.width):
                echo = regs["echo"].get((r.addr, f.lsb + k))
                if echo != {f.lsb + k}:
                    bad.append(f"{name}: bit {f.lsb + k} of 0x{r.addr:X} reads back at {echo}")
            if regs["reset"].get(port) != f.reset:
                bad.append(f"{name}: {port} resets to {regs['reset'].get(port)}, the table "
                           f"{f.reset}")
        elif f.access in ("r", "w1c", "olw"):
            got = regs["read"].get(port, {})
            if got != want:
                bad.append(f"{name}: the RTL reads {port} at {got}, the table {want}")
        elif f.access == "w1p":
            if regs["pulse"].get(port) != [(r.addr, f.lsb)]:
                bad.append(f"{name}: the RTL raises {port} on {regs['pulse'].get(port)}, the "
                           f"table at {[(r.addr, f.lsb)]}")
            if regs["echo"].get((r.addr, f.lsb)) != set():
                bad.append(f"{name}: a pulse bit reads back")
        if f.access == "w1c" and regs["pulse"].get("clr_lol") != [(r.addr, f.lsb)]:
            bad.append(f"{name}: the RTL clears on {regs['pulse'].get('clr_lol')}, the table "
                       f"at {[(r.addr, f.lsb)]}")
        if f.access == "olw":
            for i in range(16):
                v = ctrl["olw"].get((r.addr, i))
                inside = f.lsb <= i < f.lsb + f.width
                if v is None:
                    bad.append(f"{name}: no open-loop write of bit {i} at 0x{r.addr:X}")
                elif v != ((1 << i) if inside else 0) & f.mask:
                    bad.append(f"{name}: open-loop write of bit {i} reads {v:04X}")
        elif r.addr in (a for a, _ in ctrl["olw"]):
            bad.append(f"{name}: its address is written in open-loop mode in the RTL")
    # every bit the RTL decodes belongs to a field of the table
    rtl_bits = {c for p in regs["write"].values() for cells in p.values() for c in cells}
    rtl_bits |= {(a, j) for (a, _), js in regs["echo"].items() for j in js}
    rtl_bits |= {c for cells in regs["pulse"].values() for c in cells}
    rtl_bits |= {c for p in regs["read"].values() for cells in p.values() for c in cells}
    if rtl_bits - table_bits:
        bad.append(f"bits the RTL decodes that no field of the table holds: "
                   f"{sorted(rtl_bits - table_bits)}")
    for a in range(16):
        want = rm.BY_ADDR[a].reset if a in rm.BY_ADDR else 0
        if ctrl["reset"][a] != want:
            bad.append(f"address 0x{a:X} reads {ctrl['reset'][a]:04X} after reset, the table "
                       f"{want:04X}")
    states = {st.name: st.code for st in rm.STATES}
    if dec["states"] != states:
        bad.append(f"state codes: the RTL {dec['states']}, the table {states}")
    if not dec["fc_hold_param"] == ctrl["fc_hold"] == rm.FC_HOLD:
        bad.append(f"FC_HOLD: the RTL's localparam {dec['fc_hold_param']}, its hold "
                   f"{ctrl['fc_hold']} cycles, the table {rm.FC_HOLD}")
    if dec["wake_claims"] != rm.WAKE_CLAIMS:
        bad.append(f"WAKE_CLAIMS: the RTL's localparam {dec['wake_claims']}, the table "
                   f"{rm.WAKE_CLAIMS}")
    if regs["reset"].get("ratio") != rm.FC_RESET:
        bad.append(f"FC_RESET: the RTL {regs['reset'].get('ratio')}, the table {rm.FC_RESET}")
    return bad


@pytest.fixture(scope="module")
def decode():
    return rtl_decode()


def test_rtl_decode_is_the_table(decode):
    assert compare(decode, GEN.load_table()) == []


def test_a_swap_of_two_status_fields_in_the_table_fails(decode, tmp_path):
    """The deliberate test bug: STATUS.lol and STATUS.ovf swapped in a copy of the table."""
    patch = FAULTS / "status_lol_ovf_swapped.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    (tmp_path / "model").mkdir()
    shutil.copy(ROOT / "model" / "register_map.py", tmp_path / "model" / "register_map.py")
    proc = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    bug = GEN.load_table(tmp_path / "model" / "register_map.py")
    assert bug.BY_NAME["STATUS"].field("lol").lsb == 2      # the patch did what it says
    bad = compare(decode, bug)
    assert any(b.startswith("STATUS.lol") for b in bad), bad
    assert any(b.startswith("STATUS.ovf") for b in bad), bad


def test_decode_reading_fails_on_a_garbled_or_missing_output():
    out = _run_icarus("regs_decode", regs_tb(), "tb_regs_decode", [ROOT / "rtl" / "regs.sv"])
    parse_regs(out)                                          # whole: it reads
    lines = out.splitlines()
    w = next(i for i, l in enumerate(lines) if l.startswith("W 6 1 "))
    for broken in ("\n".join(l for l in lines if not l.startswith("END")),
                   "\n".join(l for l in lines if not l.startswith("S state 2 ")),
                   "\n".join(lines[:w] + lines[w + 1:]),     # one write missing
                   "\n".join(lines[:w] + [lines[w].replace("rd=", "rd:")] + lines[w + 1:]),
                   ""):
        with pytest.raises(DecodeError):
            parse_regs(broken)
    with pytest.raises(DecodeError):
        parse_ctrl("R 0 0000\nEND ctrl\n")
    with pytest.raises(DecodeError):
        _run_icarus("regs_missing", regs_tb(), "tb_regs_decode", [ROOT / "rtl" / "nokit.sv"])


def test_rtl_constants_parse_and_fail_on_garbled_text():
    seq = (ROOT / "rtl" / "sequencer.sv").read_text()
    assert parse_states(seq)["IDLE"] == 0 and len(parse_states(seq)) == 10
    assert parse_states(seq)["HOLD"] == 8 and parse_states(seq)["STANDBY"] == 9
    assert parse_wake_claims(seq) == 4
    with pytest.raises(DecodeError):
        parse_states(seq.replace("S_RUN = 4'd4", "S_RUN = 4"))
    with pytest.raises(DecodeError):
        parse_states(seq.replace("S_HOLD = 4'd8", "S_HOLD = 3'd8"))
    with pytest.raises(DecodeError):
        parse_wake_claims(seq.replace("WAKE_CLAIMS =", "WAKE_CLAIM ="))
    with pytest.raises(DecodeError):
        parse_states(seq.replace("state_t;", "stat_t;"))
    with pytest.raises(DecodeError):
        parse_fc_hold("localparam logic [3:0] FC_HOLDX = 4'd8;")


# ---- the generated files ------------------------------------------------------------------
def test_generated_files_are_the_tables(tmp_path):
    """Regenerated into a tmp folder, every output equals the committed file; each says that
    it is generated and by what."""
    proc = subprocess.run([sys.executable, "-m", "model.gen_registers", "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    for rel in GEN.OUTPUTS:
        new = (tmp_path / rel).read_text()
        assert new == (ROOT / rel).read_text(), f"{rel} is stale: run make registers"
        head = "\n".join(new.splitlines()[:4])
        assert "Generated by make registers (python3 -m model.gen_registers)" in head, rel
        assert "do not edit by hand" in head, rel
    proc = subprocess.run([sys.executable, "-m", "model.gen_registers", "--check"], cwd=ROOT,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    # a committed file that differs is found
    (tmp_path / "firmware" / "asrota_regs.h").write_text("/* edited */\n")
    proc = subprocess.run([sys.executable, "-m", "model.gen_registers", "--check", "--out",
                           str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 1 and "firmware/asrota_regs.h" in proc.stdout, proc.stdout


def test_generator_fails_on_a_missing_or_garbled_input(tmp_path):
    def gen(*args):
        return subprocess.run([sys.executable, "-m", "model.gen_registers", "--out",
                               str(tmp_path / "out"), *args], cwd=ROOT, capture_output=True,
                              text=True)

    table = (ROOT / "model" / "register_map.py").read_text()
    notes = (ROOT / "model" / "register_map_notes.md").read_text()
    cases = {
        "missing table": ("--table", str(tmp_path / "nokit.py")),
        "missing notes": ("--notes", str(tmp_path / "nokit.md")),
    }
    garbled = {
        "syntax.py": table.replace("REGISTERS = (", "REGISTERS = ((", 1),
        "overlap.py": table.replace('("ovf", 2, 1, 0, "r"', '("ovf", 1, 1, 0, "r"'),
        "state.py": table.replace('State("ALIGN", 7,', 'State("ALIGN", 6,'),
        "ratio.py": table.replace("(24, 0x05)", "(24, 0x07)"),
        "access.py": table.replace('("sat", 3, 1, 0, "r"', '("sat", 3, 1, 0, "ro"'),
    }
    for name, text in garbled.items():
        assert text != table, name
        (tmp_path / name).write_text(text)
        cases[name] = ("--table", str(tmp_path / name))
    for name, text in {"unknown.md": notes.replace("@@FC_HOLD@@", "@@FC_HOLDS@@", 1),
                       "no_table.md": notes.replace("@@REGISTER_TABLE@@", "")}.items():
        assert text != notes, name
        (tmp_path / name).write_text(text)
        cases[name] = ("--notes", str(tmp_path / name))
    for name, args in cases.items():
        proc = gen(*args)
        assert proc.returncode == 2, (name, proc.stdout, proc.stderr)
        assert "gen_registers:" in proc.stderr, (name, proc.stderr)
        assert not (tmp_path / "out").exists(), name         # nothing written


def test_header_compiles_as_c99(tmp_path):
    """The header under gcc -std=c99 -Wall -Wextra -Werror, used: its macros' values are the
    table's (a file that includes it and checks them at compile time)."""
    if shutil.which("gcc") is None:
        pytest.fail("gcc is not on PATH")
    rm = GEN.load_table()
    asserts = []
    for r in rm.REGISTERS:
        asserts.append(f"ASROTA_{r.name.upper()}_ADDR == {r.addr}u")
        asserts.append(f"ASROTA_{r.name.upper()}_RESET == {r.reset}u")
        for f in r.fields:
            n = f"ASROTA_{r.name.upper()}_{f.name.upper()}"
            asserts += [f"{n}_LSB == {f.lsb}", f"{n}_WIDTH == {f.width}",
                        f"{n}_MASK == {f.mask}u"]
    asserts += [f"ASROTA_STATE_{st.name} == {st.code}" for st in rm.STATES]
    asserts += [f"ASROTA_FC_HOLD == {rm.FC_HOLD}", f"ASROTA_FC_RESET == {rm.FC_RESET}u",
                f"ASROTA_WAKE_CLAIMS == {rm.WAKE_CLAIMS}",
                f"ASROTA_RATIO_COUNT == {len(rm.RATIOS)}"]
    body = "\n".join(f"typedef char check_{i}[({a}) ? 1 : -1];" for i, a in enumerate(asserts))
    rows = "\n".join(f"    ok &= t[{i}].r8 == {r8}u && t[{i}].fc == {fc}u;"
                     for i, (r8, fc) in enumerate(rm.RATIOS))
    src = tmp_path / "use.c"
    src.write_text(f"""#include <stdint.h>
#include "asrota_regs.h"
{body}
static const struct {{ uint16_t r8; uint16_t fc; }} t[ASROTA_RATIO_COUNT] = ASROTA_RATIO_TABLE;
int main(void)
{{
    int ok = 1;
{rows}
    return ok ? 0 : 1;
}}
""")
    flags = ["-std=c99", "-Wall", "-Wextra", "-Werror"]
    proc = subprocess.run(["gcc", *flags, "-fsyntax-only", str(ROOT / "firmware" /
                                                                "asrota_regs.h")],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    exe = tmp_path / "use"
    proc = subprocess.run(["gcc", *flags, "-pedantic", "-Wno-unused-local-typedefs",
                           f"-I{ROOT / 'firmware'}", str(src), "-o", str(exe)],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    assert subprocess.run([str(exe)]).returncode == 0
