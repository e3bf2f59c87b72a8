# Asrota register map

The register block of the logic `asrota_ctrl` (rtl/regs.sv): 16 addresses of 16 bits on the
port `reg_addr[3:0] reg_wdata[15:0] reg_we reg_rdata[15:0]`.  A write takes effect on the
falling reference edge (`clk_ref`) at which `reg_we` is high; `reg_rdata` is combinational from
`reg_addr`.  All registers return to their reset values on `rst_n` low (asynchronous).
Unused bits read 0 and ignore writes; addresses 0x9 to 0xF read 0.

| addr | name | access | bits | reset | meaning |
|---|---|---|---|---|---|
| 0x0 | CTRL | rw | [0] enable | 0 | 1 starts the sequencer (load presets, release the divider while the DCO is parked, start the DCO, close the loop); 0 stops the DCO (en_dco = 0, div_rstb = 0) |
| | | | [1] open_loop | 0 | 1 holds the codes: the filter and lock detection stop; a write to BAND or FINE then loads that preset into the codes one cycle later |
| 0x1 | RATIO | rw | [5:0] fc | 0x05 (ratio 3) | drives `fc[5:0]` of the phase divider directly; the divider takes a new code at a safe state of its own. Codes: table below |
| 0x2 | GAIN | rw | [7:0] KP | 16 (one fine unit) | proportional gain, in 1/16 fine unit per reference cycle; until the lock flag rises the filter runs at four times KP and four times KI, each saturated at 255 (gear shift) |
| | | | [15:8] KI | 16 (1/16 fine unit) | integral gain, in 1/256 fine unit per reference cycle |
| 0x3 | LOCKWIN | rw | [7:0] W | 16 | lock window in reference cycles (0 means 256) |
| | | | [15:8] M | 4 | detector transitions a window needs for lock |
| 0x4 | BAND | rw | [6:0] band preset | 64 | coarse band loaded at start (band search is later work: the band is this preset) |
| 0x5 | FINE | rw | [13:8] integer, [7:0] fraction | 0x1000 (16.0 units) | fine word loaded at start, in 1/256 fine unit; values above 32.0 load 32.0 |
| 0x6 | STATUS | r, w1c | [0] locked | 0 | lock flag (lock detection, below) |
| | | | [1] lol | 0 | loss of lock, sticky; writing 1 to this bit clears it |
| | | | [2] ovf | 0 | band search ran off its range; 0 for now (band search is later work) |
| | | | [3] sat | 0 | the last filter update clamped the word or the integrator at 0 or 32.0 |
| | | | [6:4] state | 0 | sequencer state: 0 idle, 1 load, 2 divider released (DCO parked), 3 DCO started, 4 loop running |
| 0x7 | TUNE | r | [6:0] band | 64 | coarse band in use (`band[6:0]`) |
| 0x8 | FINEWORD | r | [13:0] word | 0x1000 | current fine word (integer [13:8], fraction [7:0]) |

## Fine word and its sign

The fine word counts **loaded** fine units, in 1/256 unit: integer part 0..32, 8 fraction
bits, saturating at 0 and 32.0.  The integer part drives the thermometer `fine[31:0]`
(`fine[i] = 1` for i below the integer part); `fine[i] = 1` switches unit i's capacitor on, and
a loaded unit slows the ring, so **a larger word is a lower DCO frequency**.  The fraction
drives a first-order delta-sigma modulator whose carry `dsm` loads one more unit, with a
density of fraction/256.  Units loaded = ones in `fine` + `dsm`.

The detector's `up` = 1 says the feedback edge was late (the DCO must speed up), so the filter
**removes** loaded units on `up` = 1 and adds them on `up` = 0:

    e = -1 when up = 1, +1 when up = 0
    word     <= integral + 16 * KP * e      (1/256 unit)
    integral <= integral + KI * e

With the defaults the word steps by one unit for a change of `up` and drifts by 1/16 unit a
cycle while `up` holds.

## Start-up sequence

Counted in falling reference edges from the one that writes CTRL.enable = 1 (+0; the
sequencer sees enable at +1):

| edge | what happens | STATUS.state after it |
|---|---|---|
| +1 | the sequencer sees enable; presets loaded | 1 load |
| +2 | presets loaded the last time; `div_rstb` rises while the ring is parked (`en_dco` = 0) | 2 divider released |
| +3 | `en_dco` rises: the ring starts | 3 DCO started |
| +5 | the loop closes (pi_filter and lock detection run) | 4 loop running |
| +6 | first filter update (on the detector's decision at the reference rising edge before it) | 4 |

The divider leaves reset while its clock is static, so it counts from the ring's very first
edge and the first feedback edge comes a fixed time after the reference edge, set by the
ring's start and the divider's reset state, not by the ring's phase at the release.  Until
the first update (+6) the codes are the presets.  Clearing enable returns at once to idle:
`en_dco` and `div_rstb` fall together at the edge that sees enable = 0, and the codes follow
the presets.

## Lock detection

While the loop runs, each window of W reference cycles counts the changes of `up`.  Two
windows in a row with at least M changes set `locked`; a window with fewer than M/2 clears it
and, if it was set, sets the sticky `lol`.  Between M/2 and M `locked` holds.  Open-loop mode
and idle clear `locked`.  (The cited dissertation, Section 4.2.1.3, counts transitions in a
window the same way.)

## Fabric-clock ratios

T_fab = T_dco * Nsync * (N23 - nsw * nstep / 8) (the cited dissertation, Section 5.1.2,
Eq. 5.1) with fc[5:4] = Nsync/2 - 1, fc[3] = N23 - 2, fc[2:1] = nsw (at most N23),
fc[0] = nstep - 1.  The table below was generated by `python3 benches/cosim/ratio_table.py`
(do not edit it by hand; tests/test_rtl.py checks it against the script).  Where several codes
give a ratio it lists the one with the fewest phase switchings (nsw), then the smallest Nsync,
then nstep = 1.  Codes with nsw > N23 (0x06, 0x07, 0x16, 0x17, 0x26, 0x27, 0x36, 0x37) are not
valid.

<!-- ratio-table start: generated by benches/cosim/ratio_table.py -->
| ratio (T_fab / T_dco) | f_fab at 4.0 GHz (MHz) | fc | Nsync | N23 | nsw | nstep |
|---|---|---|---|---|---|---|
| 3 | 1333.3 | 0x05 | 2 | 2 | 2 | 2 |
| 3.5 | 1142.9 | 0x03 | 2 | 2 | 1 | 2 |
| 3.75 | 1066.7 | 0x02 | 2 | 2 | 1 | 1 |
| 4 | 1000.0 | 0x00 | 2 | 2 | 0 | 1 |
| 4.5 | 888.9 | 0x0F | 2 | 3 | 3 | 2 |
| 5 | 800.0 | 0x0D | 2 | 3 | 2 | 2 |
| 5.25 | 761.9 | 0x0E | 2 | 3 | 3 | 1 |
| 5.5 | 727.3 | 0x0B | 2 | 3 | 1 | 2 |
| 5.75 | 695.7 | 0x0A | 2 | 3 | 1 | 1 |
| 6 | 666.7 | 0x08 | 2 | 3 | 0 | 1 |
| 7 | 571.4 | 0x13 | 4 | 2 | 1 | 2 |
| 7.5 | 533.3 | 0x12 | 4 | 2 | 1 | 1 |
| 8 | 500.0 | 0x10 | 4 | 2 | 0 | 1 |
| 9 | 444.4 | 0x25 | 6 | 2 | 2 | 2 |
| 10 | 400.0 | 0x1D | 4 | 3 | 2 | 2 |
| 10.5 | 381.0 | 0x23 | 6 | 2 | 1 | 2 |
| 11 | 363.6 | 0x1B | 4 | 3 | 1 | 2 |
| 11.25 | 355.6 | 0x22 | 6 | 2 | 1 | 1 |
| 11.5 | 347.8 | 0x1A | 4 | 3 | 1 | 1 |
| 12 | 333.3 | 0x18 | 4 | 3 | 0 | 1 |
| 13.5 | 296.3 | 0x2F | 6 | 3 | 3 | 2 |
| 14 | 285.7 | 0x33 | 8 | 2 | 1 | 2 |
| 15 | 266.7 | 0x32 | 8 | 2 | 1 | 1 |
| 15.75 | 254.0 | 0x2E | 6 | 3 | 3 | 1 |
| 16 | 250.0 | 0x30 | 8 | 2 | 0 | 1 |
| 16.5 | 242.4 | 0x2B | 6 | 3 | 1 | 2 |
| 17.25 | 231.9 | 0x2A | 6 | 3 | 1 | 1 |
| 18 | 222.2 | 0x28 | 6 | 3 | 0 | 1 |
| 20 | 200.0 | 0x3D | 8 | 3 | 2 | 2 |
| 21 | 190.5 | 0x3E | 8 | 3 | 3 | 1 |
| 22 | 181.8 | 0x3B | 8 | 3 | 1 | 2 |
| 23 | 173.9 | 0x3A | 8 | 3 | 1 | 1 |
| 24 | 166.7 | 0x38 | 8 | 3 | 0 | 1 |
<!-- ratio-table end -->
