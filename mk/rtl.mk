# Asrota's logic: lint, d_cosim model, Icarus reset and directed tests, behavioural loop.
#   make rtl-lint     Verilator lint (-Wall) of the RTL and of the cosim wrapper
#   make cosim        build/cosim/asrota_cosim.so for ngspice's d_cosim (bench-only wrapper)
#   make cosim-smoke  tiny ngspice deck against that model (bench-only, never signed off)
#   make reset-test   Icarus: unknown or floating output bits of asrota_ctrl after reset
#                     (prints reset_unknown = N; sign-off judges N)
#   make rtl-test     Icarus: directed tests of every module
#   make twin-test    the Python twin (model/logic_twin.py) against the RTL, every cycle
#   make logic-bench  the logic bench: the RTL (cocotb, Icarus) around the model, and the
#                     Icarus reset test (benches/logic.py; needs tests/cases/blocks_*.json)
#   make behav        behavioural loop: the RTL around an ideal DCO, divider and detector
#   make behav-doc    the same sweep, written into docs/loop_gains.md
RTL_SRC := rtl/pi_filter.sv rtl/dsm.sv rtl/fb_count.sv rtl/lock_detect.sv rtl/band_search.sv rtl/sequencer.sv rtl/regs.sv \
           rtl/asrota_ctrl.sv
COSIM_SRC := benches/cosim/asrota_cosim.sv benches/cosim/cosim_regs.cpp
PYTHON ?= python3

.PHONY: rtl-lint cosim cosim-smoke reset-test rtl-test twin-test logic-bench behav behav-doc

rtl-lint:
	verilator --lint-only -Wall --top-module asrota_ctrl $(RTL_SRC)
	verilator --lint-only -Wall --top-module asrota_cosim benches/cosim/asrota_cosim.sv $(RTL_SRC)

cosim: build/cosim/asrota_cosim.so

build/cosim/asrota_cosim.so: $(RTL_SRC) $(COSIM_SRC) benches/cosim/build.sh
	benches/cosim/build.sh

cosim-smoke: cosim
	$(PYTHON) benches/cosim/smoke.py

reset-test:
	$(PYTHON) tests/test_rtl.py reset

rtl-test:
	$(PYTHON) tests/test_rtl.py directed

twin-test:
	$(PYTHON) -m pytest -q tests/test_logic_twin.py

logic-bench:
	$(PYTHON) benches/logic.py

behav:
	$(PYTHON) benches/behav/run_behav.py

behav-doc:
	$(PYTHON) benches/behav/run_behav.py --doc docs/loop_gains.md
