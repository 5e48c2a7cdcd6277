#!/bin/sh
# logic bench in Icarus and Verilator; output under build/tb
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/tb"
mkdir -p "$out"
status=0

iverilog -g2012 -o "$out/beiquad_logic_tb.vvp" -s beiquad_logic_tb \
  "$root/tb/beiquad_logic_tb.sv" "$root"/rtl/beiquad_*.sv
vvp -n "$out/beiquad_logic_tb.vvp" | tee "$out/icarus.log"
grep -q '^failures = 0$' "$out/icarus.log" || status=1

verilator --binary --timing --no-sched-zero-delay -Wno-fatal --top-module beiquad_logic_tb --Mdir "$out/verilator" \
  -o beiquad_logic_tb "$root/tb/beiquad_logic_tb.sv" "$root"/rtl/beiquad_*.sv > "$out/verilator_build.log" 2>&1
"$out/verilator/beiquad_logic_tb" | tee "$out/verilator.log"
grep -q '^failures = 0$' "$out/verilator.log" || status=1

exit $status
