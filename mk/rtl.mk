# Asrota's logic: lint, d_cosim model, Icarus reset and directed tests, behavioural loop.
#   make rtl-lint     Verilator lint (-Wall) of the RTL and of the cosim wrapper
#   make cosim        build/cosim/asrota_cosim.so for ngspice's d_cosim (bench-only wrapper)
#   make cosim-smoke  tiny ngspice deck against that model (bench-only, never signed off)
#   make reset-test   Icarus: no X or Z on any output of asrota_ctrl after reset
#   make rtl-test     Icarus: directed test of pi_filter and dsm
#   make behav        behavioural loop: the RTL around an ideal DCO, divider and detector
#   make behav-doc    the same sweep, written into docs/loop_gains.md
RTL_SRC := rtl/pi_filter.sv rtl/dsm.sv rtl/lock_detect.sv rtl/sequencer.sv rtl/regs.sv \
           rtl/asrota_ctrl.sv
COSIM_SRC := benches/cosim/asrota_cosim.sv benches/cosim/cosim_regs.cpp
PYTHON ?= python3

.PHONY: rtl-lint cosim cosim-smoke reset-test rtl-test behav behav-doc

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

behav:
	$(PYTHON) benches/behav/run_behav.py

behav-doc:
	$(PYTHON) benches/behav/run_behav.py --doc docs/loop_gains.md
