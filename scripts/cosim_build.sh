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

# Compile each wrapper and its sequencer for ivlng
mkdir -p "$out"
for top in culfuse_seq culfuse64_seq; do
  echo "compiling $out/${top}_cosim.vvp"
  iverilog -g2012 -s "${top}_cosim" -o "$out/${top}_cosim.vvp" \
    "$root/rtl/$top.sv" "$root/rtl/${top}_cosim.sv"
  echo "built $out/${top}_cosim.vvp"
done
