sampler bench: gated clock pulses and decisions at sclk 1.4 GHz, gate 700 MHz

.param tsclk=714.3p
.param tout={2*tsclk}
.param vcm={vdd/2}

* supply and offset code 8
vsup vdd 0 {vdd}
vone one 0 {vdd}
vzero zero 0 0

* sclk rises at 200 ps + k tsclk, and the even edges are the sampled ones
vsclk sclksrc 0 pulse(0 {vdd} {200p-30p} 60p 60p {tsclk/2-60p} {tsclk})

* inp - inn is +20 mV for the first 20 ns and -20 mV after
vinp inpsrc 0 pwl(0 {vcm+0.01} 20n {vcm+0.01} 20.1n {vcm-0.01})
vinn innsrc 0 pwl(0 {vcm-0.01} 20n {vcm-0.01} 20.1n {vcm+0.01})

* one sampler per gate phase, each behind its own source resistances
.subckt samp_test sclksrc gatesrc inpsrc innsrc q vdd one zero
rsclk sclksrc sclk 50
rgate gatesrc gate 50
rinp inpsrc inp 1k
rinn innsrc inn 1k
xsamp sclk gate inp inn one zero zero zero q vdd 0 sampler
cq q 0 3f
.ends samp_test

* ungated comparator on every sclk edge, the reference decision
rref sclksrc refclk 50
rrefp inpsrc refp 1k
rrefn innsrc refn 1k
xref refclk refp refn one zero zero zero qref qbref vdd 0 strongarm
cqref qref 0 3f
cqbref qbref 0 3f

* gate rising edges from 600 ps to 20 ps before a sampled edge
vgate1 gate1 0 pulse(0 {vdd} {200p+2*tsclk-600p-30p} 60p 60p {tout/2-60p} {tout})
xs1 sclksrc gate1 inpsrc innsrc q1 vdd one zero samp_test
vgate2 gate2 0 pulse(0 {vdd} {200p+2*tsclk-500p-30p} 60p 60p {tout/2-60p} {tout})
xs2 sclksrc gate2 inpsrc innsrc q2 vdd one zero samp_test
vgate3 gate3 0 pulse(0 {vdd} {200p+2*tsclk-436p-30p} 60p 60p {tout/2-60p} {tout})
xs3 sclksrc gate3 inpsrc innsrc q3 vdd one zero samp_test
vgate4 gate4 0 pulse(0 {vdd} {200p+2*tsclk-300p-30p} 60p 60p {tout/2-60p} {tout})
xs4 sclksrc gate4 inpsrc innsrc q4 vdd one zero samp_test
vgate5 gate5 0 pulse(0 {vdd} {200p+2*tsclk-178p-30p} 60p 60p {tout/2-60p} {tout})
xs5 sclksrc gate5 inpsrc innsrc q5 vdd one zero samp_test
vgate6 gate6 0 pulse(0 {vdd} {200p+2*tsclk-100p-30p} 60p 60p {tout/2-60p} {tout})
xs6 sclksrc gate6 inpsrc innsrc q6 vdd one zero samp_test
vgate7 gate7 0 pulse(0 {vdd} {200p+2*tsclk-50p-30p} 60p 60p {tout/2-60p} {tout})
xs7 sclksrc gate7 inpsrc innsrc q7 vdd one zero samp_test
vgate8 gate8 0 pulse(0 {vdd} {200p+2*tsclk-20p-30p} 60p 60p {tout/2-60p} {tout})
xs8 sclksrc gate8 inpsrc innsrc q8 vdd one zero samp_test

.option method=trap
.tran 5p 40n 0 5p

.control
run
let half = 0.5 * v(vdd)[0]
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]
let start = 4.5n
let cycles = 24
let stop = start + cycles * 1428.6p
let last = length(time) - 1
let prev = length(time) - 2
let later = time[1,$&last]
let window = (later ge start) * (later le stop)
let failures = 0
let index = 0
let offsets = vector(8)
let offsets[0] = -600
let offsets[1] = -500
let offsets[2] = -436
let offsets[3] = -300
let offsets[4] = -178
let offsets[5] = -100
let offsets[6] = -50
let offsets[7] = -20
* gate leads of 600 to 100 ps, from inside the previous sclk pulse to just before the sampled edge
let window_runts = 0
let window_misses = 0
foreach node xs1.xsamp.ckg xs2.xsamp.ckg xs3.xsamp.ckg xs4.xsamp.ckg xs5.xsamp.ckg xs6.xsamp.ckg xs7.xsamp.ckg xs8.xsamp.ckg
  let offset = offsets[index]
  let index = index + 1

* rising crossings of ckg over 24 output cycles after the first three
  let wave = v($node)
  let above_half = wave gt half
  let above_low = wave gt low
  let above_high = wave gt high
  let rises_half = ((above_half[1,$&last] - above_half[0,$&prev]) gt 0.5) * window
  let rises_low = ((above_low[1,$&last] - above_low[0,$&prev]) gt 0.5) * window
  let rises_high = ((above_high[1,$&last] - above_high[0,$&prev]) gt 0.5) * window
  let pulses = mean(rises_half) * length(rises_half)
  let crossings_low = mean(rises_low) * length(rises_low)
  let crossings_high = mean(rises_high) * length(rises_high)

* widths at half supply, and the lag of the first pulse after the intended edge modulo one output cycle
  let width_min = 1
  let lag = -1
  if pulses > 0
    let k = 1
    while k <= pulses
      let tr = -1
      let tf = -1
      meas tran tr when v($node)=half rise=$&k from=$&start
      meas tran tf when v($node)=half fall=1 from=$&tr
      if tf < 0
        let failures = failures + 1
      end
      let width = tf - tr
      if width < width_min
        let width_min = width
      end
      if k = 1
        let lag = tr - 200p
        let lag = lag - 1428.6p * floor(lag / 1428.6p)
      end
      let k = k + 1
    end
  end

* decisions at the end of each input sign, 1 when q is high
  let qpos = -1
  let qneg = -1
  meas tran qpos find v(q$&index) at=19.9n
  meas tran qneg find v(q$&index) at=39.9n
  if qpos < -0.5
    let failures = failures + 1
  end
  if qneg < -0.5
    let failures = failures + 1
  end

  let per_cycle = pulses / cycles
  let runts = crossings_low - crossings_high
  if index <= 6
    let window_runts = window_runts + runts
    if per_cycle <> 1
      let window_misses = window_misses + 1
    end
  end
  let width_ps = 1e12 * width_min
  let decision_pos = qpos gt half
  let decision_neg = qneg gt half
  echo "gate_offset_ps_$&index = $&offset"
  echo "ckg_pulses_per_cycle_$&index = $&per_cycle"
  let lag_ps = 1e12 * lag
  if pulses = 0
    let width_ps = 0
    let lag_ps = -1
  end
  echo "ckg_width_min_ps_$&index = $&width_ps"
  echo "ckg_lag_ps_$&index = $&lag_ps"
  echo "ckg_runts_$&index = $&runts"
  echo "decision_pos_$&index = $&decision_pos"
  echo "decision_neg_$&index = $&decision_neg"
end
let qpos = -1
let qneg = -1
meas tran qpos find v(qref) at=19.9n
meas tran qneg find v(qref) at=39.9n
if qpos < -0.5
  let failures = failures + 1
end
if qneg < -0.5
  let failures = failures + 1
end
let decision_ref_pos = qpos gt half
let decision_ref_neg = qneg gt half
echo "decision_ref_pos = $&decision_ref_pos"
echo "decision_ref_neg = $&decision_ref_neg"
echo "gate_window_runts = $&window_runts"
echo "gate_window_misses = $&window_misses"
echo "measure_failures = $&failures"
if failures > 0
  quit 1
end
.endc
.end
