div8 testbench: three tspc_div2 in a chain after a cmos clock driver
.param fin=1.6e9
.param tin={1/fin}

* supplies, divider on its own for power
vsup vdd 0 {vdd}
vdiv vddiv 0 {vdd}
vhalf half 0 {vdd/2}

* clock source behind 50 ohm and two inverters
vclk src 0 pulse(0 {vdd} {0.25*tin} 40p 40p {0.5*tin-40p} {tin})
rsrc src drv0 50
xdp1 drv1 drv0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn1 drv1 drv0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2 ck drv1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn2 ck drv1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwck ck 0 4f

* divider chain
xdiv1 ck q1 qb1 vddiv 0 tspc_div2
xdiv2 q1 q2 qb2 vddiv 0 tspc_div2
xdiv3 q2 q3 qb3 vddiv 0 tspc_div2

* load, wire and a kit buffer into the logic
cwq3 q3 0 4f
xload q3 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
cwout out 0 5f

.option method=trap
.tran 5p 100n 0 10p

.control
run
let vh = v(half)[0]
meas tran tin32 trig v(ck) val=$&vh rise=20 targ v(ck) val=$&vh rise=52 > /dev/null
meas tran t3 when v(q3)=$&vh rise=3 > /dev/null
meas tran t7 when v(q3)=$&vh rise=7 > /dev/null
let pdiv = -i(vdiv)*v(vddiv)
meas tran pavg avg pdiv from=$&t3 to=$&t7 > /dev/null
let ratio = 8*(t7-t3)/tin32
let fout_mhz = 4e-6/(t7-t3)
let power_mw = 1e3*pavg
echo "ratio = $&ratio"
echo "fout_mhz = $&fout_mhz"
echo "power_mw = $&power_mw"
.endc
.end
