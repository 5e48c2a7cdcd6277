strongarm bench: offset trim and decision delay, clocked at 250 MHz

.param tslow=4n
.param vcm={vdd/2}

* supply and codes
vsup vdd 0 {vdd}
vone one 0 {vdd}
vzero zero 0 0

* clock
vslow slow 0 pulse(0 {vdd} 200p 60p 60p {tslow/2-60p} {tslow})

* ramp of inp - inn from -50 mV to +50 mV over 125 decisions, and back down
vrampp rampp 0 pwl(0 {vcm-0.025} 2n {vcm-0.025} 502n {vcm+0.025})
vrampn rampn 0 pwl(0 {vcm+0.025} 2n {vcm+0.025} 502n {vcm-0.025})

* inputs that change sign every decision, 10 mV and 1 mV
vstepp10 stepp10 0 pulse({vcm-0.005} {vcm+0.005} {200p+tslow/2} 50p 50p {tslow-50p} {2*tslow})
vstepn10 stepn10 0 pulse({vcm+0.005} {vcm-0.005} {200p+tslow/2} 50p 50p {tslow-50p} {2*tslow})
vstepp1 stepp1 0 pulse({vcm-0.0005} {vcm+0.0005} {200p+tslow/2} 50p 50p {tslow-50p} {2*tslow})
vstepn1 stepn1 0 pulse({vcm+0.0005} {vcm-0.0005} {200p+tslow/2} 50p 50p {tslow-50p} {2*tslow})

* comparator behind source resistances, q loaded by a logic buffer input
.subckt sa_test clksrc inp inn b3 b2 b1 b0 q vdd
rclk clksrc clk 50
rinp inp ip 1k
rinn inn in 1k
rb3 b3 o3 500
rb2 b2 o2 500
rb1 b1 o1 500
rb0 b0 o0 500
xsa clk ip in o3 o2 o1 o0 q qb vdd 0 strongarm
cq q 0 3f
cqb qb 0 3f
.ends sa_test

xc0 slow rampp rampn zero zero zero zero q0 vdd sa_test
xc7 slow rampp rampn zero one one one q7 vdd sa_test
xc8 slow rampp rampn one zero zero zero q8 vdd sa_test
xc9 slow rampp rampn one zero zero one q9 vdd sa_test
xc15 slow rampp rampn one one one one q15 vdd sa_test
xdown slow rampn rampp one zero zero zero qdown vdd sa_test
xd10 slow stepp10 stepn10 one zero zero zero qd10 vdd sa_test
xd1 slow stepp1 stepn1 one zero zero zero qd1 vdd sa_test

.option method=trap
.tran 10p 505n 0 20p

.control
run
let half = 0.5 * v(vdd)[0]
let rate = 100 / 500n
let failures = 0

* trip points where q first turns, in mV of inp - inn
foreach code 0 7 8 9 15
  let ttrip = -1
  meas tran ttrip when v(q$code)=half rise=1 from=3n
  if ttrip < 0
    let failures = failures + 1
  end
  let trip$code = rate * (ttrip - 2n) - 50
end
let ttrip = -1
meas tran ttrip when v(qdown)=half fall=1 from=3n
if ttrip < 0
  let failures = failures + 1
end
let tripdown = 50 - rate * (ttrip - 2n)

* clock to q, both directions, after 14 cycles
let tpick = 200p + 14 * 4n - 50p
let dly = -1
meas tran dly trig v(xd10.clk) val=half rise=1 td=tpick targ v(qd10) val=half cross=1 td=tpick
if dly < 0
  let failures = failures + 1
end
let delay10 = dly
let dly = -1
meas tran dly trig v(xd10.clk) val=half rise=2 td=tpick targ v(qd10) val=half cross=2 td=tpick
if dly < 0
  let failures = failures + 1
end
let delay10 = 0.5 * (delay10 + dly)
let dly = -1
meas tran dly trig v(xd1.clk) val=half rise=1 td=tpick targ v(qd1) val=half cross=1 td=tpick
if dly < 0
  let failures = failures + 1
end
let delay1 = dly
let dly = -1
meas tran dly trig v(xd1.clk) val=half rise=2 td=tpick targ v(qd1) val=half cross=2 td=tpick
if dly < 0
  let failures = failures + 1
end
let delay1 = 0.5 * (delay1 + dly)

let offset_mv = 0.5 * (trip8 + tripdown)
let hysteresis_mv = trip8 - tripdown
let step_mv = (trip15 - trip0) / 15
let step_7to8_mv = trip8 - trip7
let step_8to9_mv = trip9 - trip8
let delay10_ps = 1e12 * delay10
let delay1_ps = 1e12 * delay1
echo "offset_code8_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_step_mv = $&step_mv"
echo "offset_step_7to8_mv = $&step_7to8_mv"
echo "offset_step_8to9_mv = $&step_8to9_mv"
echo "offset_code0_mv = $&trip0"
echo "offset_code15_mv = $&trip15"
echo "decision_delay_10mv_ps = $&delay10_ps"
echo "decision_delay_1mv_ps = $&delay1_ps"
echo "measure_failures = $&failures"
if failures > 0
  quit 1
end
.endc
.end
