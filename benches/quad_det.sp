quad_det testbench: spacing of ph0 and ph90 around 90 degrees at 700 MHz
.param fph=700e6
.param tph={1/fph}
.param err=0
.param t0=0.2n
.param s2=1 s1=0 s0=0

* supplies, detector on its own for power
vsup vdd 0 {vdd}
vdet vddet 0 {vdd}
vhalf half 0 {vdd/2}

* four phases, each a pulse behind 50 ohm and two inverters, ph90 moved by err degrees
.subckt phase_driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends phase_driver
vp0 s0 0 pulse(0 {vdd} {t0} 40p 40p {tph/2-40p} {tph})
vp90 s90 0 pulse(0 {vdd} {t0+tph*(0.25+err/360)} 40p 40p {tph/2-40p} {tph})
vp180 s180 0 pulse(0 {vdd} {t0+tph*0.5} 40p 40p {tph/2-40p} {tph})
vp270 s270 0 pulse(0 {vdd} {t0+tph*0.75} 40p 40p {tph/2-40p} {tph})
r0 s0 d0 50
r90 s90 d90 50
r180 s180 d180 50
r270 s270 d270 50
xdrv0 d0 ph0 vdd 0 phase_driver
xdrv90 d90 ph90 vdd 0 phase_driver
xdrv180 d180 ph180 vdd 0 phase_driver
xdrv270 d270 ph270 vdd 0 phase_driver
cw0 ph0 0 20f
cw90 ph90 0 20f
cw180 ph180 0 20f
cw270 ph270 0 20f

* logic clock, ph0 over eight, with a dummy divider on every other phase
xdiv1 ph0 k1 kb1 vdd 0 tspc_div2
xdiv2 k1 k2 kb2 vdd 0 tspc_div2
xdiv3 k2 clk kb3 vdd 0 tspc_div2
xdum90 ph90 u90 ub90 vdd 0 tspc_div2
xdum180 ph180 u180 ub180 vdd 0 tspc_div2
xdum270 ph270 u270 ub270 vdd 0 tspc_div2
xclkbuf clk 0 0 vdd vdd clk_logic sky130_fd_sc_hd__buf_2

* codes through kit buffers, swap raised at 250 ns
vs2 c2 0 {s2*vdd}
vs1 c1 0 {s1*vdd}
vs0 c0 0 {s0*vdd}
vsw csw 0 pwl(0 0 250n 0 250.1n {vdd})
xb2 c2 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_2
xb1 c1 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
xb0 c0 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
xbsw csw 0 0 vdd vdd swap sky130_fd_sc_hd__buf_2

* detector and its load
xdet ph0 ph90 ph180 ph270 sel2 sel1 sel0 swap clk q vddet 0 quad_det
xqbuf q 0 0 vdd vdd q_logic sky130_fd_sc_hd__buf_2

* filters start at mid-rail to shorten the run
.ic v(xdet.fx)={vdd/2} v(xdet.fy)={vdd/2}
.option method=trap

.control
compose errs start=-2 stop=2 step=1
let i = 0
foreach tag m2 m1 z0 p1 p2
  let e = errs[i]
  alterparam err=$&e
  reset
  tran 5p 300n 0 20p
  let vh = v(half)[0]
  let skew = 0
  let n = 100
  while n < 132
    unlet tr0 tr90 tf0 tf90
    meas tran tr0 when v(ph0)=$&vh rise=$&n > /dev/null
    meas tran tr90 when v(ph90)=$&vh rise=$&n > /dev/null
    meas tran tf0 when v(ph0)=$&vh fall=$&n > /dev/null
    meas tran tf90 when v(ph90)=$&vh fall=$&n > /dev/null
    let skew = skew + (tr90 - tr0) + (tf90 - tf0)
    let n = n + 1
  end
  meas tran tfirst when v(ph0)=$&vh rise=100 > /dev/null
  meas tran tlast when v(ph0)=$&vh rise=132 > /dev/null
  meas tran vxor avg v(xdet.fx) from=200n to=250n > /dev/null
  meas tran vxnor avg v(xdet.fy) from=200n to=250n > /dev/null
  meas tran qs0 find v(q) at=249n > /dev/null
  meas tran qs1 find v(q) at=299n > /dev/null
  let pdet = -i(vdet)*v(vddet)
  meas tran pavg avg pdet from=200n to=250n > /dev/null
  let period = (tlast - tfirst)/32
  let spacing = 180*skew/(32*period)
  let seen = 90 + 90*(vxor - vxnor)/(2*vh)
  let deterr = seen - spacing
  let qswap0 = qs0 gt vh
  let qswap1 = qs1 gt vh
  echo "spacing_deg_$tag = $&spacing"
  echo "vxor_$tag = $&vxor"
  echo "vxnor_$tag = $&vxnor"
  echo "avg_err_deg_$tag = $&deterr"
  echo "q_swap0_$tag = $&qswap0"
  echo "q_swap1_$tag = $&qswap1"
  let i = i + 1
end
let power_mw = 1e3*pavg
echo "power_mw = $&power_mw"
.endc
.end
