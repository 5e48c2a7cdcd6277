bias reference current, start-up from dc and from a supply ramp
.csparam vsup={vdd}

* dc operating point
vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp vdd bias

* reference diode copies, drains held at the gate voltage
xrn dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
edn dn 0 vbn 0 1
xrp dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
edp dp 0 vbp 0 1

* gate loads of rx tail, ring tails and dac
xln1 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6
xln2 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6
xlp1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* supply ramp and enable toggle
vdr vdr 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1u {vdd} 2u {vdd} 2.01u 0 2.5u 0 2.51u {vdd})
xbr vdr 0 vbnr vbpr en bias
xrr dr vbnr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
edr dr 0 vbnr 0 1
xlr1 0 vbnr 0 0 sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6
xlr2 0 vbnr 0 0 sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6
xlr3 vdr vbpr vdr vdr sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

.control
op
let iref = -i(edn)*1e6
let iref_p = i(edp)*1e6
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let pw = -i(vdd)*vsup*1e3
let pw_bias = pw - iref_p*1e-6*vsup*1e3
echo "iref = $&iref"
echo "iref_p = $&iref_p"
echo "vbn = $&vbn_v"
echo "vbp = $&vbp_v"
echo "power_bias = $&pw_bias"
let i90 = 0.9*iref
set i90 = $&i90

tran 2n 3.5u
let ir = -i(edr)*1e6
meas tran tramp when ir=$i90 rise=1
meas tran iramp find ir at=1.9u
meas tran ioff find ir at=2.4u
meas tran ten when ir=$i90 rise=2
meas tran iend find ir at=3.4u
let start_ramp = tramp*1e9
let start_en = (ten-2.51u)*1e9
let ioff_na = ioff*1e3
echo "iref_ramp = $&iramp"
echo "iref_off_na = $&ioff_na"
echo "iref_en = $&iend"
echo "start_ramp = $&start_ramp"
echo "start_en = $&start_en"

* the reference current at -40 and 125 C, at the corner's process and supply (design review case 21)
dc temp -40 125 165
let it = -i(edn)*1e6
let iref_cold = it[0]
let iref_hot = it[1]
let iref_drift_pct = (iref_hot/iref_cold - 1)*100
echo "iref_cold = $&iref_cold"
echo "iref_hot = $&iref_hot"
echo "iref_drift_pct = $&iref_drift_pct"
.endc
.end
