read_liberty $env(STA_LIBERTY)
read_verilog $env(STA_NETLIST)
link_design beiquad_logic
read_sdc [file join [file dirname [info script]] beiquad_logic.sdc]

# 5 % derate on every cell and net, wire loads from the Liberty's small model before placement
set_timing_derate -late 1.05
set_timing_derate -early 0.95
set_wire_load_model -name Small

# The synchronised resets reach every flop unbuffered until the flow builds their trees, so their
# recovery and removal are left out of the setup and hold figures and reported on their own.
set sta_recovery_removal_checks_enabled 0

report_checks -path_delay max -group_path_count 1 -endpoint_path_count 1 -fields {fanout cap slew net} -digits 3
report_checks -path_delay min -digits 3
report_tns -digits 3

puts "cells = [llength [get_cells *]]"
puts "flops = [llength [all_registers]]"
puts "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -min]]"

# the resets as they stand, unbuffered
set sta_recovery_removal_checks_enabled 1
set reset_paths [find_timing_paths -path_delay max -to [get_pins {*/RESET_B */SET_B}]]
puts "reset_recovery_slack_ns = [format %.3f [get_property [lindex $reset_paths 0] slack]] (unbuffered)"
