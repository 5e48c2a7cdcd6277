# clk is ph0 over eight, 175 MHz at the fastest code and corner; ck_ref8 is the input over eight,
# 200 MHz at the reference divider's top
create_clock -name clk -period 5.714 [get_ports clk]
create_clock -name ck_ref8 -period 5.000 [get_ports ck_ref8]

# The Gray count crosses into clk through two flops; its bits must arrive within one ck_ref8 period
# so that the synchronised word never skips a code.
set_max_delay 5.000 -from [get_clocks ck_ref8] -to [get_clocks clk]
set_false_path -from [get_clocks clk] -to [get_clocks ck_ref8]

# asynchronous inputs, each into its own synchroniser
set_false_path -from [get_ports {rst_n samp_q det_q reg_req}]

# the host holds these from before reg_req until it sees reg_ack
set_false_path -from [get_ports {reg_we reg_addr[*] reg_wdata[*]}]

# code and status lines go to analog blocks and the host, not to flops on clk
set_false_path -to [get_ports {band[*] dac[*] tu[*] td[*] off[*] det_sel[*] det_swap samp_quad[*] samp_code[*]}]
set_false_path -to [get_ports {inj_en lock ready cal_fail rail reg_ack reg_rdata[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]
