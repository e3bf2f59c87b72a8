# d_cosim wrapper: an output port wider than 32 bits

**What failed.** The wrapper's 51 output bits were first one port `dout[50:0]`, which
Verilator makes a 64-bit member.  Not run: found by reading ngspice's Verilator shim
(`verilator_shim.cpp`), whose output scan tests each bit with `topp->name & (1 << i)`; `1` is
an `int`, so for bit 32 and up the shift is undefined (on x86 it wraps to bit i-32) and those
outputs would be wrong.

**Fix.** On the Verilog side the 51 bits are two ports, `dout_a` (bits 50..25, 26 bits) and
`dout_b` (bits 24..0, 25 bits), both under 32 bits.  d_cosim numbers output nodes across the
ports in the order of the shim's `outputs.h`; benches/cosim/build.sh checks that this is
`dout_a` then `dout_b`, so on the ngspice side the output is still one list of 51 nodes in the
order dout[50] .. dout[0].  The smoke deck checks thermometer bits on both sides of the split
(fine11/fine12 in dout_b, fine16/fine17 in dout_a).
