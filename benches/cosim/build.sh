#!/usr/bin/env bash
# Build the bench-only d_cosim model of Asrota's logic: build/cosim/asrota_cosim.so.
# ngspice's `vlnggen` script runs Verilator on the wrapper and the RTL in a scratch folder
# (build/cosim/work); on this ngspice it skips its own last link step without a word (its
# test of $shellstatus fails), so the shared object is linked here by hand.  Verilator's
# default optimisation (-Os) is kept; nothing is built with -march=native.
# Usage: benches/cosim/build.sh    (from anywhere; logs in build/cosim/work/*.log)
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
OUT=$ROOT/build/cosim
WORK=$OUT/work
rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK"
SRC=("$ROOT/benches/cosim/asrota_cosim.sv" "$ROOT/benches/cosim/cosim_regs.cpp" "$ROOT/rtl/pi_filter.sv" "$ROOT/rtl/dsm.sv" "$ROOT/rtl/fb_count.sv"
     "$ROOT/rtl/lock_detect.sv" "$ROOT/rtl/band_search.sv" "$ROOT/rtl/sequencer.sv" "$ROOT/rtl/regs.sv"
     "$ROOT/rtl/asrota_ctrl.sv")
# The top is found by Verilator itself (asrota_cosim is the only module not instantiated):
# ngspice would take an option such as --top-module as its own.
ngspice vlnggen "${SRC[@]}" > vlnggen.log 2>&1 || { echo "cosim build: vlnggen failed, see $WORK/vlnggen.log"; exit 1; }
for f in verilator_shim.o cosim_regs.o verilated.o verilated_threads.o Vlng__ALL.a outputs.h inputs.h; do
  [ -f "_obj_dir/$f" ] || { echo "cosim build: _obj_dir/$f missing, see $WORK/vlnggen.log"; exit 1; }
done
# The node order on the ngspice side is the order of these lines: check it.
# (the size field is the Verilator macro's suffix: 8 for din, empty for a 32-bit port)
expect_in='din,3,0'
expect_out=$'dout_a,25,0\ndout_b,25,0'
got_in=$(sed -n 's/^VL_DATA([0-9]*,\(.*\))$/\1/p' _obj_dir/inputs.h)
got_out=$(sed -n 's/^VL_DATA([0-9]*,\(.*\))$/\1/p' _obj_dir/outputs.h)
[ "$got_in" = "$expect_in" ] || { echo "cosim build: unexpected inputs.h: $got_in"; exit 1; }
[ "$got_out" = "$expect_out" ] || { echo "cosim build: unexpected outputs.h: $got_out"; exit 1; }
# KNOWN's link line, plus the wrapper's DPI-C object (cosim_regs.o).
g++ --shared _obj_dir/verilator_shim.o _obj_dir/cosim_regs.o _obj_dir/verilated.o _obj_dir/verilated_threads.o \
    _obj_dir/Vlng__ALL.a -pthread -lpthread -o asrota_cosim.so > link.log 2>&1 \
  || { echo "cosim build: link failed, see $WORK/link.log"; exit 1; }
# replaced by a rename, never rewritten in place: an ngspice run that has the old one loaded
# keeps its copy
cp asrota_cosim.so "$OUT/asrota_cosim.so.new"
mv -f "$OUT/asrota_cosim.so.new" "$OUT/asrota_cosim.so"
echo "cosim build: $OUT/asrota_cosim.so"
