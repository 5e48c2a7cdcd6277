#!/bin/sh
# Pre-layout timing of rtl/: Yosys onto sky130_fd_sc_hd, then OpenSTA at the slow corner.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export STA_LIBERTY="${STA_LIBERTY:-$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib}"
export STA_WORK="${STA_WORK:-$root/build/sta}"
export STA_NETLIST="$STA_WORK/beiquad_logic.v"
[ -f "$STA_LIBERTY" ] || { echo "sta: no Liberty file $STA_LIBERTY" >&2; exit 1; }
for tool in yosys sta; do
  command -v "$tool" >/dev/null || { echo "sta: $tool is not installed" >&2; exit 1; }
done
mkdir -p "$STA_WORK"
rm -f "$STA_NETLIST"

# cells the flow never places
dont_use="-dont_use sky130_fd_sc_hd__maj3_* -dont_use sky130_fd_sc_hd__or4* -dont_use sky130_fd_sc_hd__or3* -dont_use sky130_fd_sc_hd__probe_p_8 -dont_use sky130_fd_sc_hd__probec_p_8 -dont_use sky130_fd_sc_hd__lpflow_*"

# ABC's drive and load, so that it buffers and sizes the mapped gates
printf 'set_driving_cell sky130_fd_sc_hd__inv_2\nset_load 0.005\n' > "$STA_WORK/abc.constr"

cd "$root"
yosys -q -l "$STA_WORK/yosys.log" -p "
  read_slang $(ls rtl/*.sv | tr '\n' ' ') --top beiquad_logic
  synth -top beiquad_logic -flatten -run :fine
  techmap -map +/techmap.v -map +/choices/kogge-stone.v
  synth -top beiquad_logic -flatten -run fine:
  dfflibmap -liberty $STA_LIBERTY $dont_use
  abc -liberty $STA_LIBERTY -constr $STA_WORK/abc.constr -D 5714 $dont_use
  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
  setundef -zero
  splitnets
  opt_clean -purge
  rename -wire
  tee -o $STA_WORK/cells.txt stat -liberty $STA_LIBERTY
  write_verilog -noattr -noexpr -nohex -nodec $STA_NETLIST
"

sta -no_init -exit "$root/flow/sta.tcl" | tee "$STA_WORK/sta.log"
