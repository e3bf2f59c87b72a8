# Asrota

Asrota is a per-router clock generator IP for the network on chip of a many-tile switch chip,
on the ASAP7 predictive FinFET kit: a bang-bang all-digital PLL at 4.0 GHz from a 250 MHz
reference (feedback by 16), with an open-loop phase-switching divider that gives each router
its fabric clock at 33 ratios from 3 to 24 (1.33 GHz down to 167 MHz) and changes ratio at
once, without relocking. Supply 0.7 V +-5 %, 0 to 100 C, typical, slow and fast corners.
This is a pre-layout design: every analog block is a hand-written transistor subcircuit,
simulated with estimated wire loads; nothing analog is drawn on this kit.

```
 ref_in -[refbuf]- ref --> [bbpd: StrongARM + SR latch] -- up --> logic (SystemVerilog, clocked at the reference):
                              ^ fb, fbb                          PI filter, delta-sigma on the fine word, lock detect,
                              |                                  sequencer, registers
                         [div16 TSPC]                                 | band[6:0] fine[31:0] dsm en_dco fc[5:0]
                              ^ q0                                    v
   [dco_ring: 4 pseudo-differential stages, cross-coupled keepers, switched-capacitor
    coarse (binary) and fine (thermometer) loads] -- p0..p7 --[phbuf x8]-- q0..q7 (phase bus)
        q0 --[outbuf]--> clk_4g
        q0..q7 --[phdiv: 8:1 tristate phase mux, divide-by-2/3, rotator, even divider and
                  control synchronizer]--[outbuf]--> clk_fab
```

Blocks, ports and conventions: docs/architecture.md. Register map: docs/register_map.md.

## Results

RESULTS_TABLE

Each figure names the run that made it and whether it comes from the transistors (schematic
with estimated wire loads) or the model. Figures not met, and parts not built yet, stand in
`signoff/pending`, which CI prints.

## Commands

Set-up and main job (the closed transistor loop at the typical corner, writing the
lock-transient plot docs/plots/lock_transient.png):

    make build && make loop

Set-up and tests:

    python3 -m pip install numpy scipy matplotlib pytest && make test

`make help` lists the other targets (`make dco`, `make divider`, `make signoff`, `make behav`).
CI is `.ci/run`: it installs what it uses, builds everything from source, runs `make test`,
then `signoff run` on each configuration in signoff/, prints `signoff/pending`, and fails on
SIGNOFF FAIL.

## Tools

The project needs the `signoff` command installed on the machine (read `signoff help`); it is
the project's sign-off and judges every row of the specification. Its last line is the
verdict, and only **SIGNOFF PASS** is signed off: SIGNOFF OPEN means everything that failed
stands on the pending list. Also needed: ngspice 45 with the ASAP7 models under `PDK_ROOT`,
Verilator 5 (through ngspice's `vlnggen` for d_cosim), Icarus Verilog, Python 3.11 with NumPy,
SciPy, Matplotlib and pytest.

## Layout

`circuits/` one subcircuit a file; `rtl/` the logic; `benches/` the ngspice decks and bench
scripts (with the measurement library `benches/asrota_bench/`); `sizing/` kit sweeps and
sizing scripts; `signoff/` the configuration, the locked limits and the pending list;
`tests/` pytest (`tests/cases/` own inputs, `tests/fixtures/` outside files, `tests/faults/`
planted-bug patches); `docs/` design notes, register map, failure notes and plots.
