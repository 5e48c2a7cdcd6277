phase_buf bench: delay, duty, trim steps and input capacitance at 700 MHz

.param tper=1428.6p

* supplies, codes and the load comparators' inputs
vsup vdd 0 {vdd}
vsup16 vdd16 0 {vdd}
vone one 0 {vdd}
vzero zero 0 0
vhi hi 0 {vdd/2+0.05}
vlo lo 0 {vdd/2-0.05}

* ring pairs as sines, about the ring's 5 V/ns differential edge in lock: its own levels, its common mode
* moved down and up, and a smaller swing
vrp rp 0 sin(1.14 0.645 700meg 0 0 90)
vrn rn 0 sin(1.14 0.645 700meg 0 0 270)
vlp lp 0 sin(0.94 0.645 700meg 0 0 90)
vln ln 0 sin(0.94 0.645 700meg 0 0 270)
vhp hp 0 sin(1.24 0.56 700meg 0 0 90)
vhn hn 0 sin(1.24 0.56 700meg 0 0 270)
vsp sp 0 sin(1.14 0.35 700meg 0 0 90)
vsn sn 0 sin(1.14 0.35 700meg 0 0 270)

* buffer loaded by four strongarm clocks and 20 fF of wire, its input currents read by vip and vin
.subckt pb_test ringp ringn u4 u3 u2 u1 u0 d4 d3 d2 d1 d0 out vbuf vdd hi lo
vip ringp inp 0
vin ringn inn 0
xbuf inp inn out u4 u3 u2 u1 u0 d4 d3 d2 d1 d0 vbuf 0 phase_buf
xload1 out hi lo vdd 0 0 0 q1 qb1 vdd 0 strongarm
xload2 out hi lo vdd 0 0 0 q2 qb2 vdd 0 strongarm
xload3 out hi lo vdd 0 0 0 q3 qb3 vdd 0 strongarm
xload4 out hi lo vdd 0 0 0 q4 qb4 vdd 0 strongarm
cwire out 0 20f
.ends pb_test

* codes (tu, td): the middle code on its own supply, each trim at both ends, and the middle code on the other pairs
xc16 rp rn one zero zero zero zero one zero zero zero zero out16 vdd16 vdd hi lo pb_test
xu0 rp rn zero zero zero zero zero one zero zero zero zero outu0 vdd vdd hi lo pb_test
xu31 rp rn one one one one one one zero zero zero zero outu31 vdd vdd hi lo pb_test
xd0 rp rn one zero zero zero zero zero zero zero zero zero outd0 vdd vdd hi lo pb_test
xd31 rp rn one zero zero zero zero one one one one one outd31 vdd vdd hi lo pb_test
xlow lp ln one zero zero zero zero one zero zero zero zero outlow vdd vdd hi lo pb_test
xhigh hp hn one zero zero zero zero one zero zero zero zero outhigh vdd vdd hi lo pb_test
xsmall sp sn one zero zero zero zero one zero zero zero zero outsmall vdd vdd hi lo pb_test

.option method=trap
.tran 5p 14.3n 0 5p

.control
set num_threads=1
run
let half = 0.5 * v(vdd)[0]
let failures = 0

* crossings of the ring pair in the sixth cycle
let tir = -1
let tif = -1
meas tran tir when v(rp)=v(rn) rise=6
meas tran tif when v(rp)=v(rn) fall=6
if tir < 0
  let failures = failures + 1
end
if tif < 0
  let failures = failures + 1
end

* output edges after them
foreach copy 16 u0 u31 d0 d31 low high small
  let tr = -1
  let tf = -1
  meas tran tr when v(out$copy)=half rise=1 td=tir
  meas tran tf when v(out$copy)=half fall=1 td=tif
  if tr < 0
    let failures = failures + 1
  end
  if tf < 0
    let failures = failures + 1
  end
  let rise$copy = tr
  let fall$copy = tf
  let duty$copy = 100 * (0.5 + (tf - tif - tr + tir) / 1428.6p)
end

let delay_rise_ps = 1e12 * (rise16 - tir)
let delay_fall_ps = 1e12 * (fall16 - tif)
let duty_pct = duty16
let duty_low_cm_pct = dutylow
let duty_high_cm_pct = dutyhigh
let duty_small_swing_pct = dutysmall
let tu_step_ps = 1e12 * (riseu0 - riseu31) / 31
let td_step_ps = 1e12 * (falld0 - falld31) / 31
let tu_fall_pull_ps = 1e12 * (fallu0 - fallu31) / 31
let td_rise_pull_ps = 1e12 * (rised0 - rised31) / 31
let tu_step_deg = tu_step_ps * 360 / 1428.6
let td_step_deg = td_step_ps * 360 / 1428.6
let tu_range_deg = 31 * tu_step_deg
let td_range_deg = 31 * td_step_deg

* input capacitance: charge into inp over its rising half cycle in the sixth cycle, over the swing
let qin = -1
meas tran qin integ i(v.xc16.vip) from={tir - 357.1p} to={tir + 357.1p}
let input_cap_ff = 1e15 * abs(qin) / 1.29

* power of one buffer driving its load, cycles 3 to 10
let pwr = -1
meas tran pwr avg i(vsup16) from=3.357n to=13.357n
let power_mw = -1000 * pwr * v(vdd)[0]

echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "duty_pct = $&duty_pct"
echo "duty_low_cm_pct = $&duty_low_cm_pct"
echo "duty_high_cm_pct = $&duty_high_cm_pct"
echo "duty_small_swing_pct = $&duty_small_swing_pct"
echo "tu_step_ps = $&tu_step_ps"
echo "td_step_ps = $&td_step_ps"
echo "tu_step_deg = $&tu_step_deg"
echo "td_step_deg = $&td_step_deg"
echo "tu_range_deg = $&tu_range_deg"
echo "td_range_deg = $&td_range_deg"
echo "tu_fall_pull_ps = $&tu_fall_pull_ps"
echo "td_rise_pull_ps = $&td_rise_pull_ps"
echo "input_cap_ff = $&input_cap_ff"
echo "power_mw = $&power_mw"
echo "measure_failures = $&failures"
if failures > 0
  quit 1
end
.endc
.end
