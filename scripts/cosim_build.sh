#!/bin/sh
# Sequencer co-simulation build

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/cosim"

# Refuse a path that ngspice would lowercase
# d_cosim lowercases its sim_args path, so the readout bench could not open the sequencer.
case "$root" in
  *[A-Z]*)
    echo "error: the project path $root has capital letters, which d_cosim lowercases" >&2
    exit 1 ;;
esac

# Compile the wrapper and the sequencer for ivlng
mkdir -p "$out"
echo "compiling $out/culfuse_seq_cosim.vvp"
iverilog -g2012 -s culfuse_seq_cosim -o "$out/culfuse_seq_cosim.vvp" \
  "$root/rtl/culfuse_seq.sv" "$root/rtl/culfuse_seq_cosim.sv"
echo "built $out/culfuse_seq_cosim.vvp"
