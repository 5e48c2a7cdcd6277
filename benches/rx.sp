rx forwarded-clock receiver at fin
.param fin=1.4e9
.param tedge=60p
.csparam fin={fin}
.csparam vsup={vdd}

* forwarded clock, 50 ohm per side
* both sides start low, so the coupling caps charge alike and only common mode settles
vckp srcp 0 pulse(0 0.6 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
vckn srcn 0 pulse(0 0.6 {0.5/fin} {tedge} {tedge} {0.5/fin-tedge} {1/fin})
rsp srcp ckin_p 50
rsn srcn ckin_n 50

* pad and esd on each input
.subckt pad io vdd vss
xcpad io vss sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xdn vss io sky130_fd_pr__diode_pw2nd_05v5 area=60 perim=64
xdp io vdd sky130_fd_pr__diode_pd2nw_05v5 area=60 perim=64
.ends pad
xpadp ckin_p vdd 0 pad
xpadn ckin_n vdd 0 pad

* bias on its own supply
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xbias vddb 0 vbn vbp vddb bias

vddr vddr 0 {vdd}
xdut ckin_p ckin_n inj_p inj_n sclk vbn vddr 0 rx

* the ring core itself loads inj_p and inj_n with its injection inputs, running at band 12, DAC 32 with
* injection on, started by a kick on stage 1
vring vring 0 {vdd}
xring inj_p inj_n vring vring vring 0 0 vring 0 0 0 0 0 vbn o1p o1n o2p o2n vring 0 ring_core
.ic v(o1p)={0.55*vdd} v(o1n)={0.45*vdd} v(o2p)={0.5*vdd} v(o2n)={0.5*vdd}

* sampler clock input on sclk: a delay chain's first inverter and two 3 um pfet gates, and the
* reference divider's first stage
xsn sclkb sclk 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xsp sclkb sclk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsg1 vdd sclk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsg2 vdd sclk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdiv sclk r2 r2b vdd 0 tspc_div2

.control
set num_threads=1
let period = 1/fin
let tstop = 70*period
let tmax = period/200
tran $&tmax $&tstop
let t0 = 60*period
let t1 = 68*period
let vh = vsup/2
let vlo = 0.2*vsup
let vhi = 0.8*vsup
let pw = -i(vddr)*vsup

meas tran prx avg pw from=$&t0 to=$&t1

* a failed measure keeps its old value, so clear them for each output
foreach node inj_p inj_n sclk
 unlet tr1 tf1 tr2 tf2 tr3 ta tb tc te
 meas tran tr1 when v($node)=$&vh rise=1 td=$&t0
 meas tran tf1 when v($node)=$&vh fall=1 td=$&tr1
 meas tran tr2 when v($node)=$&vh rise=5 td=$&t0
 meas tran tf2 when v($node)=$&vh fall=1 td=$&tr2
 meas tran tr3 when v($node)=$&vh rise=6 td=$&t0
 meas tran ta when v($node)=$&vlo rise=2 td=$&t0
 meas tran tb when v($node)=$&vhi rise=1 td=$&ta
 meas tran tc when v($node)=$&vhi fall=2 td=$&t0
 meas tran te when v($node)=$&vlo fall=1 td=$&tc
 let duty = 100*((tf1-tr1)+(tf2-tr2))/2/((tr3-tr1)/5)
 let trise_ps = (tb-ta)*1e12
 let tfall_ps = (te-tc)*1e12
 echo "duty_$node = $&duty"
 echo "rise_$node = $&trise_ps"
 echo "fall_$node = $&tfall_ps"
end

meas tran tpr when v(inj_p)=$&vh rise=3 td=$&t0
meas tran tsr when v(sclk)=$&vh rise=3 td=$&t0
meas tran tpf when v(inj_p)=$&vh fall=3 td=$&t0
meas tran tsf when v(sclk)=$&vh fall=3 td=$&t0
let tq = tpf-period/4
meas tran tnr when v(inj_n)=$&vh rise=1 td=$&tq
meas tran tcr when v(ckin_p)=v(ckin_n) rise=3 td=$&t0
meas tran tdr when v(inj_p)=$&vh rise=1 td=$&tcr
let skew_rise = (tsr-tpr)*1e12
let skew_fall = (tsf-tpf)*1e12
let skew_pn = (tnr-tpf)*1e12
echo "skew_sclk_inj_p = $&skew_rise"
echo "skew_sclk_inj_p_fall = $&skew_fall"
echo "skew_inj_n_inj_p = $&skew_pn"
let delay = (tdr-tcr)*1e12
echo "delay_ckin_inj_p = $&delay"
let prx_mw = prx*1e3
echo "power_rx = $&prx_mw"
.endc
.end
