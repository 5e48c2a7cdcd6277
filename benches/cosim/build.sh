#!/bin/sh
# builds build/cosim/beiquad_cosim.so; run from anywhere in the repository
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/cosim"

# ngspice's own scripts, beside the installed binary
binary=$(command -v ngspice || true)
if [ -z "$binary" ]; then
  echo "cosim build: ngspice is not on PATH" >&2
  exit 1
fi
binary=$(readlink -f "$binary")
stock="$(cd "$(dirname "$binary")/../share/ngspice/scripts/src" 2>/dev/null && pwd || true)"
if [ -z "$stock" ] || [ ! -f "$stock/verilator_shim.cpp" ] || [ ! -f "$stock/verilator_main.cpp" ] ||
   [ ! -d "$stock/ngspice" ]; then
  echo "cosim build: no verilator shim under $(dirname "$binary")/../share/ngspice/scripts/src" >&2
  exit 1
fi

rm -rf "$out"
mkdir -p "$out/src"
cd "$out"

# The stock shim frees its VerilatedContext at the end of Cosim_setup, and a
# model built with --timing then reads and sets time in freed memory, which ends
# in "Missed a time slot" and a deadlock. A copy that keeps the context alive
# goes in src/, where vlnggen looks first because "." leads the sourcepath.
cp -r "$stock/ngspice" "$stock/verilator_main.cpp" src/
sed -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
    -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
    "$stock/verilator_shim.cpp" > src/verilator_shim.cpp
if ! grep -q 'VerilatedContext \*contextp = new VerilatedContext;' src/verilator_shim.cpp ||
   ! grep -q 'new Vlng{contextp}' src/verilator_shim.cpp; then
  echo "cosim build: the stock verilator_shim.cpp has changed, check the context fix" >&2
  exit 1
fi

# vlnggen names the library after the first .v file, so the wrapper goes first
ngspice vlnggen -- --timing -Wno-fatal --top-module beiquad_cosim \
  "$root/benches/cosim/beiquad_cosim.v" "$root"/rtl/beiquad_*.sv > vlnggen.log 2>&1 || true
if [ ! -f beiquad_cosim.so ] || ! grep -q 'src/verilator_shim.cpp' vlnggen.log; then
  cat vlnggen.log
  echo "cosim build failed" >&2
  exit 1
fi
echo "built $out/beiquad_cosim.so"
