strongarm bench: offset trim and decision delay at the logic clock, clock load at 700 MHz

.param tslow={1/87.5e6}
.param tramp={125*tslow}
.param tper={1/700e6}
.param tload={tramp+10n}
.param vcm={vdd/2}
.csparam tslow={tslow}
.csparam tramp={tramp}
.csparam tper={tper}
.csparam tload={tload}

* supply and codes
vsup vdd 0 {vdd}
vone one 0 {vdd}
vzero zero 0 0

* twice the logic clock behind 50 ohm; each comparator is clocked by its own tspc_div2, as in quad_det
vfast fastsrc 0 pulse(0 {vdd} 200p 60p 60p {tslow/4-60p} {tslow/2})
rfast fastsrc fast 50

* ramp of inp - inn from -50 mV to +50 mV over 125 decisions, and back down
vrampp rampp 0 pwl(0 {vcm-0.025} 2n {vcm-0.025} {2n+tramp} {vcm+0.025})
vrampn rampn 0 pwl(0 {vcm+0.025} 2n {vcm+0.025} {2n+tramp} {vcm-0.025})

* inputs that change sign every decision, 10 mV and 1 mV, midway between possible clock edges
vstepp10 stepp10 0 pulse({vcm-0.005} {vcm+0.005} {200p+tslow/4} 50p 50p {tslow-50p} {2*tslow})
vstepn10 stepn10 0 pulse({vcm+0.005} {vcm-0.005} {200p+tslow/4} 50p 50p {tslow-50p} {2*tslow})
vstepp1 stepp1 0 pulse({vcm-0.0005} {vcm+0.0005} {200p+tslow/4} 50p 50p {tslow-50p} {2*tslow})
vstepn1 stepn1 0 pulse({vcm+0.0005} {vcm-0.0005} {200p+tslow/4} 50p 50p {tslow-50p} {2*tslow})

* comparator behind source resistances, clk from a divider with the 10 fF of wire of the logic clock,
* q loaded by a logic buffer input
.subckt sa_test fast inp inn b3 b2 b1 b0 q vdd
xdiv fast clk clkb vdd 0 tspc_div2
cclk clk 0 10f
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

xc0 fast rampp rampn zero zero zero zero q0 vdd sa_test
xc7 fast rampp rampn zero one one one q7 vdd sa_test
xc8 fast rampp rampn one zero zero zero q8 vdd sa_test
xc9 fast rampp rampn one zero zero one q9 vdd sa_test
xc15 fast rampp rampn one one one one q15 vdd sa_test
xdown fast rampn rampp one zero zero zero qdown vdd sa_test
xd10 fast stepp10 stepn10 one zero zero zero qd10 vdd sa_test
xd1 fast stepp1 stepn1 one zero zero zero qd1 vdd sa_test

* clock load of one data sampler on a 700 MHz phase, after the ramps
vph phsrc 0 pulse(0 {vdd} {tload} 60p 60p {tper/2-60p} {tper})
rph phsrc ph 50
vlp lp 0 {vcm+0.005}
vln ln 0 {vcm-0.005}
xload ph lp ln vdd 0 0 0 ql qbl vdd 0 strongarm

.option method=trap
.tran 20p 1.45u 0 20p

.control
set num_threads=1
run
let half = 0.5 * v(vdd)[0]
let rate = 0.1 / tramp
let failures = 0

* trip points where q first turns, in mV of inp - inn
foreach code 0 7 8 9 15
  let ttrip = -1
  meas tran ttrip when v(q$code)=half rise=1 from=3n
  if ttrip < 0
    let failures = failures + 1
  end
  let trip$code = 1000 * rate * (ttrip - 2n) - 50
end
let ttrip = -1
meas tran ttrip when v(qdown)=half fall=1 from=3n
if ttrip < 0
  let failures = failures + 1
end
let tripdown = 50 - 1000 * rate * (ttrip - 2n)

* clock to q, both directions, after 14 decisions
let tpick = 14 * tslow
let dly = -1
meas tran dly trig v(xd10.clk) val=half rise=1 td=$&tpick targ v(qd10) val=half cross=1 td=$&tpick
if dly < 0
  let failures = failures + 1
end
let delay10 = dly
let dly = -1
meas tran dly trig v(xd10.clk) val=half rise=2 td=$&tpick targ v(qd10) val=half cross=2 td=$&tpick
if dly < 0
  let failures = failures + 1
end
let delay10 = 0.5 * (delay10 + dly)
let dly = -1
meas tran dly trig v(xd1.clk) val=half rise=1 td=$&tpick targ v(qd1) val=half cross=1 td=$&tpick
if dly < 0
  let failures = failures + 1
end
let delay1 = dly
let dly = -1
meas tran dly trig v(xd1.clk) val=half rise=2 td=$&tpick targ v(qd1) val=half cross=2 td=$&tpick
if dly < 0
  let failures = failures + 1
end
let delay1 = 0.5 * (delay1 + dly)

* charge into the clock pin over the rising half of cycles 4 to 7, over vdd
let charge = -1
let tstart = tload + 4 * tper
let tend = tstart + tper / 2
meas tran charge integ i(vph) from=$&tstart to=$&tend
if charge = -1
  let failures = failures + 1
end
let load_ff = -1e15 * charge / v(vdd)[0]

let offset_mv = 0.5 * (trip8 + tripdown)
let hysteresis_mv = trip8 - tripdown
let step_mv = (trip15 - trip0) / 15
let step_7to8_mv = trip8 - trip7
let step_8to9_mv = trip9 - trip8
let delay10_ps = 1e12 * delay10
let delay1_ps = 1e12 * delay1
let clock_mhz = 1e-6 / tslow
echo "clock_mhz = $&clock_mhz"
echo "offset_code8_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_step_mv = $&step_mv"
echo "offset_step_7to8_mv = $&step_7to8_mv"
echo "offset_step_8to9_mv = $&step_8to9_mv"
echo "offset_code0_mv = $&trip0"
echo "offset_code15_mv = $&trip15"
echo "decision_delay_10mv_ps = $&delay10_ps"
echo "decision_delay_1mv_ps = $&delay1_ps"
echo "clock_load_700_ff = $&load_ff"
echo "measure_failures = $&failures"
if failures > 0
  quit 1
end
.endc
.end
