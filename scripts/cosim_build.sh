#!/bin/sh
# Sequencer co-simulation build

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/cosim"
mkdir -p "$out"

# Compile the wrapper and the sequencer for ivlng
echo "compiling $out/culfuse_seq_cosim.vvp"
iverilog -g2012 -s culfuse_seq_cosim -o "$out/culfuse_seq_cosim.vvp" \
  "$root/rtl/culfuse_seq.sv" "$root/rtl/culfuse_seq_cosim.sv"
echo "built $out/culfuse_seq_cosim.vvp"
