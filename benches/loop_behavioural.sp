beiquad behavioural closed loop around the co-simulated logic

* ring, input and presets
.param fin=1.4e9
.param fring={fin/2}
.param dac_gain=0.0041
.param lock_range=0.08
.param dac_centre=32.4
.param preset_band=8
.param preset_dac=24
.param preset_phase=8
.param cap_clocks=170
.csparam fin={fin}
.csparam cap_clocks={cap_clocks}
.param theta0_deg=-30

* divide-by-two adler ring, theta is the ring phase less half the input phase
cth theta 0 1
bth 0 theta i={2*pi*fring*(1 + dac_gain*(v(dac_value) - dac_centre)) - pi*fin - 2*pi*fring*lock_range*sin(2*v(theta))}
.ic v(theta)={theta0_deg*0.0174532925}

bclk clk_sine 0 v=sin((pi*fin*time + v(theta))/8)
vref ref_level 0 pulse(0 1 0 50p 50p {4/fin - 50p} {8/fin})
* the sampler reads 1 while the ring runs ahead of its locked phase
bfast fast_level 0 v=sin(2*v(theta)) > 0 ? 1 : 0

* static inputs, entry 1 for acquisition from the presets
vrst rst_level 0 1
ve1 pe1 0 0
ve0 pe0 0 1
vdet det_level 0 0
vpb3 pb3 0 {floor(preset_band/8) - 2*floor(preset_band/16)}
vpb2 pb2 0 {floor(preset_band/4) - 2*floor(preset_band/8)}
vpb1 pb1 0 {floor(preset_band/2) - 2*floor(preset_band/4)}
vpb0 pb0 0 {preset_band - 2*floor(preset_band/2)}
vpd5 pd5 0 {floor(preset_dac/32) - 2*floor(preset_dac/64)}
vpd4 pd4 0 {floor(preset_dac/16) - 2*floor(preset_dac/32)}
vpd3 pd3 0 {floor(preset_dac/8) - 2*floor(preset_dac/16)}
vpd2 pd2 0 {floor(preset_dac/4) - 2*floor(preset_dac/8)}
vpd1 pd1 0 {floor(preset_dac/2) - 2*floor(preset_dac/4)}
vpd0 pd0 0 {preset_dac - 2*floor(preset_dac/2)}
vpp6 pp6 0 {floor(preset_phase/64) - 2*floor(preset_phase/128)}
vpp5 pp5 0 {floor(preset_phase/32) - 2*floor(preset_phase/64)}
vpp4 pp4 0 {floor(preset_phase/16) - 2*floor(preset_phase/32)}
vpp3 pp3 0 {floor(preset_phase/8) - 2*floor(preset_phase/16)}
vpp2 pp2 0 {floor(preset_phase/4) - 2*floor(preset_phase/8)}
vpp1 pp1 0 {floor(preset_phase/2) - 2*floor(preset_phase/4)}
vpp0 pp0 0 {preset_phase - 2*floor(preset_phase/2)}

aclk [clk_sine] [clk] sine_bridge
aref [ref_level fast_level rst_level det_level pe1 pe0 pb3 pb2 pb1 pb0 pd5 pd4 pd3 pd2 pd1 pd0 pp6 pp5 pp4 pp3 pp2 pp1 pp0]
+ [ck_ref8 fast rst_n det_q de1 de0 db3 db2 db1 db0 dd5 dd4 dd3 dd2 dd1 dd0 dp6 dp5 dp4 dp3 dp2 dp1 dp0] level_bridge
.model sine_bridge adc_bridge in_low=-1e-3 in_high=1e-3 rise_delay=1p fall_delay=1p
.model level_bridge adc_bridge in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p

* sampler read at sclk/8
asamp fast ck_ref8 null null samp_q null sampler
.model sampler d_dff clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p

* logic
alogic [clk ck_ref8 samp_q det_q rst_n de1 de0 db3 db2 db1 db0 dd5 dd4 dd3 dd2 dd1 dd0 dp6 dp5 dp4 dp3 dp2 dp1 dp0]
+ [ack rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0
+  done lock ready cal_fail rail finish inj_en lb3 lb2 lb1 lb0 ld5 ld4 ld3 ld2 ld1 ld0
+  ds2 ds1 ds0 swap sq1 sq0 sc4 sc3 sc2 sc1 sc0
+  tu19 tu18 tu17 tu16 tu15 tu14 tu13 tu12 tu11 tu10 tu9 tu8 tu7 tu6 tu5 tu4 tu3 tu2 tu1 tu0
+  td19 td18 td17 td16 td15 td14 td13 td12 td11 td10 td9 td8 td7 td6 td5 td4 td3 td2 td1 td0] beiquad
.model beiquad d_cosim simulation="build/cosim/beiquad_cosim.so" delay=10p

* hold at the presets until the preload is done
* d_cosim drives zeros at the operating point and until its first step, so the
* codes are taken from the presets while done is low
ahold_inv done not_done gate
.model gate d_inverter rise_delay=1p fall_delay=1p
.subckt hold preset code done not_done out
ap [preset not_done] p_term and_gate
ac [code done] c_term and_gate
ao [p_term c_term] out or_gate
.model and_gate d_and rise_delay=1p fall_delay=1p
.model or_gate d_or rise_delay=1p fall_delay=1p
.ends
xhb3 db3 lb3 done not_done band3 hold
xhb2 db2 lb2 done not_done band2 hold
xhb1 db1 lb1 done not_done band1 hold
xhb0 db0 lb0 done not_done band0 hold
xhd5 dd5 ld5 done not_done dac5 hold
xhd4 dd4 ld4 done not_done dac4 hold
xhd3 dd3 ld3 done not_done dac3 hold
xhd2 dd2 ld2 done not_done dac2 hold
xhd1 dd1 ld1 done not_done dac1 hold
xhd0 dd0 ld0 done not_done dac0 hold

aout [dac5 dac4 dac3 dac2 dac1 dac0 band3 band2 band1 band0 lock ready done cal_fail rail finish]
+ [va5 va4 va3 va2 va1 va0 vb3 vb2 vb1 vb0 lock_level ready_level done_level fail_level rail_level finish_level] out_bridge
.model out_bridge dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p

bdac dac_value 0 v=32*v(va5) + 16*v(va4) + 8*v(va3) + 4*v(va2) + 2*v(va1) + v(va0)
bband band_value 0 v=8*v(vb3) + 4*v(vb2) + 2*v(vb1) + v(vb0)
bdeg theta_deg 0 v=v(theta)*180/pi

.control
* at both ends of the forwarded clock's range, each run capped in logic clocks (fin/16) and stopped once
* the lock flag has held 13 of them
foreach clock 1.0e9 1.4e9
alterparam fin=$clock
reset
let fin = $clock
let cap = cap_clocks*16/fin
stop when v(finish_level) > 0.5
tran 0.1n $&cap 0 0.1n

* a failed measure leaves the sentinel in place
let lock_time = -1
let finish_time = -1
let entry_time = -1
let dac_start = -1
let dac_final = -1
let band_final = -1
let lock_final = -1
let theta_final_deg = 999
let end = length(time) - 1
let stop_time = time[end]
meas tran dac_start find v(dac_value) at=1n
meas tran entry_time when v(done_level)=0.5 rise=1
meas tran lock_time when v(lock_level)=0.5 rise=1
meas tran finish_time when v(finish_level)=0.5 rise=1
let dac_final = v(dac_value)[end]
let band_final = v(band_value)[end]
let lock_final = v(lock_level)[end]
let theta_final_deg = v(theta_deg)[end]
let window_start = stop_time - 200/fin
meas tran theta_max max v(theta_deg) from=$&window_start to=$&stop_time
meas tran theta_min min v(theta_deg) from=$&window_start to=$&stop_time

let fin_ghz = fin/1e9
let cap_ns = cap*1e9
let stop_ns = stop_time*1e9
let lock_time_ns = (lock_time - entry_time)*1e9
let theta_pp_deg = theta_max - theta_min
let finished = finish_time gt 0
print fin_ghz
print cap_ns
print stop_ns
print finished
print dac_start
print lock_time_ns
print dac_final
print band_final
print theta_final_deg
print theta_pp_deg
destroy all
end
.endc

.end
