phase_buf bench: delay, duty and trim steps at 700 MHz

.param tper=1428.6p

* supplies, codes and the load comparators' inputs
vsup vdd 0 {vdd}
vsup8 vdd8 0 {vdd}
vone one 0 {vdd}
vzero zero 0 0
vhi hi 0 {vdd/2+0.05}
vlo lo 0 {vdd/2-0.05}

* ring output, 0.25 to 1.55 V with 100 ps edges
vring ring 0 pulse(0.25 1.55 500p 100p 100p {tper/2-100p} {tper})

* buffer behind the ring's source resistance, loaded by four strongarm clocks and 20 fF of wire
.subckt pb_test ring u3 u2 u1 u0 d3 d2 d1 d0 out vbuf vdd hi lo
rin ring in 1k
ru3 u3 tu3 500
ru2 u2 tu2 500
ru1 u1 tu1 500
ru0 u0 tu0 500
rd3 d3 td3 500
rd2 d2 td2 500
rd1 d1 td1 500
rd0 d0 td0 500
xbuf in out tu3 tu2 tu1 tu0 td3 td2 td1 td0 vbuf 0 phase_buf
xload1 out hi lo vdd 0 0 0 q1 qb1 vdd 0 strongarm
xload2 out hi lo vdd 0 0 0 q2 qb2 vdd 0 strongarm
xload3 out hi lo vdd 0 0 0 q3 qb3 vdd 0 strongarm
xload4 out hi lo vdd 0 0 0 q4 qb4 vdd 0 strongarm
cwire out 0 20f
.ends pb_test

* codes (tu, td): centre on its own supply, then each trim at both ends
xc88 ring one zero zero zero one zero zero zero out88 vdd8 vdd hi lo pb_test
xu0 ring zero zero zero zero one zero zero zero outu0 vdd vdd hi lo pb_test
xu15 ring one one one one one zero zero zero outu15 vdd vdd hi lo pb_test
xd0 ring one zero zero zero zero zero zero zero outd0 vdd vdd hi lo pb_test
xd15 ring one zero zero zero one one one one outd15 vdd vdd hi lo pb_test

.option method=trap
.tran 5p 14.3n 0 5p

.control
run
let half = 0.5 * v(vdd)[0]
let failures = 0

* input edges of the sixth cycle at the ring midpoint
let tir = -1
let tif = -1
meas tran tir when v(ring)=0.9 rise=6
meas tran tif when v(ring)=0.9 fall=6
if tir < 0
  let failures = failures + 1
end
if tif < 0
  let failures = failures + 1
end

* output edges after them
foreach copy 88 u0 u15 d0 d15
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
end

let delay_rise_ps = 1e12 * (rise88 - tir)
let delay_fall_ps = 1e12 * (fall88 - tif)
let duty_pct = 100 * (0.5 + (fall88 - tif - rise88 + tir) / 1428.6p)
let tu_step_ps = 1e12 * (riseu0 - riseu15) / 15
let td_step_ps = 1e12 * (falld0 - falld15) / 15
let tu_fall_pull_ps = 1e12 * (fallu0 - fallu15) / 15
let td_rise_pull_ps = 1e12 * (rised0 - rised15) / 15
let tu_step_deg = tu_step_ps * 360 / 1428.6
let td_step_deg = td_step_ps * 360 / 1428.6

* power of one buffer driving its load, cycles 3 to 10
let pwr = -1
meas tran pwr avg i(vsup8) from=3.357n to=13.357n
let power_mw = -1000 * pwr * v(vdd)[0]

echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "duty_pct = $&duty_pct"
echo "tu_step_ps = $&tu_step_ps"
echo "td_step_ps = $&td_step_ps"
echo "tu_step_deg = $&tu_step_deg"
echo "td_step_deg = $&td_step_deg"
echo "tu_fall_pull_ps = $&tu_fall_pull_ps"
echo "td_rise_pull_ps = $&td_rise_pull_ps"
echo "power_mw = $&power_mw"
echo "measure_failures = $&failures"
if failures > 0
  quit 1
end
.endc
.end
