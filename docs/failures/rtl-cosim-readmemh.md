# d_cosim wrapper: $readmemh crashes ngspice

**What failed.** The first wrapper of the logic for ngspice's d_cosim read its register-write
list with `$fopen` and `$readmemh` in an initial block.  The smoke deck
(benches/cosim/smoke.sp) aborted right after the initial transient solution with
`free(): double free detected in tcache 2`; a gdb backtrace put it inside Verilator's
`VL_FOPEN_NN`, called from the model's first eval.

**Cause.** ngspice's Verilator shim (`verilator_shim.cpp`, `Cosim_setup`) makes the
`VerilatedContext` in a local `std::unique_ptr`, so the context is freed when setup returns;
the model keeps a pointer to it.  Verilator's file functions keep their descriptor table in
the context and so write to freed memory.  Plain evaluation does not read the context (its
reads are under `VL_DEBUG` only), which is why a counter without system tasks runs.

**Fix.** The wrapper uses no system task that touches the context (`$fopen`, `$readmemh`,
`$display`): the list is read by a DPI-C function with plain C stdio
(benches/cosim/cosim_regs.cpp), compiled by vlnggen's Verilator build and added to the
manual link line.  The smoke deck then passes.
