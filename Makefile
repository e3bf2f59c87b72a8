# Asrota: bang-bang all-digital PLL at 4.0 GHz with an open-loop phase-switching divider (ASAP7).
# `make help` lists the targets.  Benches under signoff run through `signoff sim`/`signoff run`;
# these targets run the same scripts at one corner (CORNER, default typical) and wire-load
# scale (WIRES, default 1: the stated wire loads; 2 doubles every wire load, the
# configuration's variant asrota-w2: `signoff sim ... -D wires=2`).
SHELL := bash
CORNER ?= tt_0p70_25c
WIRES ?= 1
CONFIG := signoff/asrota.toml
SIM := signoff sim $(CONFIG) -D wires=$(WIRES)
PYTHON ?= python3

.PHONY: help build test loop dco divider model power logic flow model-plots signoff signoff-w2 \
	loop-w2 dco-w2 divider-w2 model-w2 power-w2 sweeps plots clean \
	latched-start wake-start
help:
	@echo "make build     build everything from source (the logic's Verilator model for d_cosim,"
	@echo "               the bring-up code's object and its library for the ctypes shim)"
	@echo "make firmware  the bring-up code alone (build/firmware/, docs/firmware.md)"
	@echo "make test      the tests (pytest, RTL lint and reset test)"
	@echo "make loop      main job: the closed transistor loop at CORNER, and the lock-transient plot"
	@echo "make dco       the DCO bench at CORNER (band table, gains, phase spacing)"
	@echo "make divider   the phase-divider bench at CORNER"
	@echo "make model     the model bench at CORNER (block runs, then the model's figures)"
	@echo "make power     the power bench at typical"
	@echo "make logic     the logic bench (cocotb around the model, Icarus reset test)"
	@echo "make flow      the flow bench: the logic through OpenROAD-flow-scripts on asap7, routed,"
	@echo "               timed at the slow and fast libraries, its power at typical (flow/)"
	@echo "make model-plots  the model's phase-noise and lock plots from tests/cases"
	@echo "make signoff   the whole sign-off run (every bench at every corner), report in"
	@echo "               build/signoff/asrota-w1"
	@echo "make signoff-w2  the same with every wire load doubled, report in build/signoff/asrota-w2"
	@echo "make dco-w2 (divider-w2, model-w2, loop-w2, power-w2)  one bench at CORNER with every"
	@echo "               wire load doubled (as make dco WIRES=2)"
	@echo "make behav     the behavioural loop (ideal DCO, detector and divider around the RTL)"
	@echo "make registers the register map's generated files (docs/register_map.md, the C header"
	@echo "               firmware/asrota_regs.h, model/register_decode.py) from model/register_map.py;"
	@echo "               make registers-check: exit non-zero when one is not what the table gives"
	@echo "make latched-start  the transistor loop at CORNER started with the ring latched in its"
	@echo "               common-mode state: the logic's retry parks and restarts it, then lock"
	@echo "               (not in CI; about 50 CPU minutes at tt; log build/latched_start.CORNER.txt)"
	@echo "make wake-start  the transistor loop at CORNER locked, put in standby (divider held, ring"
	@echo "               parked) and woken: codes kept, restart, phases, relock or fallback"
	@echo "               (not in CI; about 35 CPU minutes at tt; log build/wake_start.CORNER.txt)"
	@echo "make plots     the committed PNG plots from the last bench runs"
	@echo "make clean     remove build/"

include $(wildcard mk/*.mk)

# The ring's latched start on transistors (benches/latched_start.py, not a sign-off bench and
# not in CI): the loop bench's deck with the ring started latched in its common-mode state
# (docs/failures/dco-ring-latched-start.md); prints restart_cycles, relock_us, locked and the
# latched state's figures.  Stated wire loads.
latched-start: build
	@mkdir -p build; set -o pipefail; \
	$(PYTHON) benches/latched_start.py --corner $(CORNER) 2>&1 | tee build/latched_start.$(CORNER).txt

# Standby and wake on transistors (benches/wake_start.py, not a sign-off bench and not in CI):
# the loop bench's deck locked, CTRL.standby written 1 then 0; prints the codes either side,
# the restart's first periods, clk_fab's shortest phases, the error from the wake, the cycles
# to the lock flag and the restarts after the wake (docs/loop.md, "Standby and wake on
# transistors").  Stated wire loads.
wake-start: build
	@mkdir -p build; set -o pipefail; \
	$(PYTHON) benches/wake_start.py --corner $(CORNER) 2>&1 | tee build/wake_start.$(CORNER).txt

build: cosim firmware

# the tests include the d_cosim smoke deck, so they build the logic's model first: the
# README's test command passes from a fresh clone
test: build
	$(PYTHON) -m pytest -q tests

# The main job: the loop bench at CORNER (its block runs, then the transistor loop), its progress
# printed every minute while it runs, then the lock-transient plot; it ends as a whole sign-off
# run does with open items (benches/open_rows.py on signoff sim's printed rows): exit 0 with the
# open rows named when every row missed stands in signoff/pending, non-zero when another row is
# missed, signoff sim failed without a missed row, or the plot failed.
LOOP_RUN := build/signoff/asrota-w$(WIRES).sim.loop
loop: build
	@mkdir -p build; $(PYTHON) benches/loop_progress.py $(LOOP_RUN) 140 & watcher=$$!; \
	status=0; set -o pipefail; $(SIM) loop --corner $(CORNER) 2>&1 | tee build/loop.$(CORNER).txt || status=$$?; \
	kill $$watcher 2>/dev/null; \
	plot=0; $(PYTHON) benches/plot_loop.py $(LOOP_RUN)/spec/loop/$(CORNER) || plot=1; \
	end=0; $(PYTHON) benches/open_rows.py build/loop.$(CORNER).txt --config-name asrota-w$(WIRES) --status $$status || end=1; \
	if [ $$plot -ne 0 ]; then echo "make loop: the lock-transient plot failed"; end=1; fi; \
	if [ $$end -eq 0 ]; then echo "make loop: every row of the loop bench met or pending at $(CORNER)"; \
	else echo "make loop: a row of the loop bench is missed and not pending at $(CORNER), or the run failed (its figures above)"; fi; \
	exit $$end

dco:
	$(SIM) dco --corner $(CORNER)

divider:
	$(SIM) divider --corner $(CORNER)

model:
	$(SIM) model --corner $(CORNER)

power:
	$(SIM) power --corner tt_0p70_25c

logic: build
	$(SIM) logic

# the logic's flow (no corners: it times the slow and fast libraries itself), report in
# build/signoff/asrota-w$(WIRES).sim.flow
flow:
	$(SIM) flow

# One bench with every wire load doubled (the configuration's variable wires, -D wires=2):
# folders build/signoff/asrota-w2.sim.BENCH
loop-w2 dco-w2 divider-w2 model-w2 power-w2:
	$(MAKE) $(@:-w2=) WIRES=2

model-plots:
	$(PYTHON) -m model.plots --noise-params tests/cases/blocks_ss_0p665_100c.json --lock-params tests/cases/blocks_tt_0p70_25c.json

# -j 16: every bench run at once, as .ci/run does (docs/failures/ci-over-time.md).  The report:
# build/signoff/asrota-w1 (the configuration's name holds the wire-load scale)
signoff: build
	signoff run -j 16 $(CONFIG) -D wires=1

# The whole sign-off run with every wire load doubled (the specification's rerun of every
# corner): report build/signoff/asrota-w2/report.json, its printed verdict kept in
# build/asrota-w2.signoff.txt.  Not part of .ci/run.
signoff-w2: build
	mkdir -p build
	set -o pipefail; signoff run -j 16 $(CONFIG) -D wires=2 2>&1 | tee build/asrota-w2.signoff.txt

clean:
	rm -rf build _obj_dir

.PHONY: step-check
step-check:
	$(PYTHON) benches/step_check.py
