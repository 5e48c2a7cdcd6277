end bands: ring f0 at bands 0 and 15, DAC 32, no forwarded clock

vsup vdd 0 {vdd}
xbias vdd 0 vbn vbp vdd bias

* receiver with its pads at rest behind 50 ohm
rsp ckin_p 0 50
rsn ckin_n 0 50
xrx ckin_p ckin_n inj_p inj_n sclk vbn vdd 0 rx

* codes, band 15 and DAC 32 first
vb3 band3 0 {vdd}
vb2 band2 0 {vdd}
vb1 band1 0 {vdd}
vb0 band0 0 {vdd}
vd5 dac5 0 {vdd}
vd4 dac4 0 0
vd3 dac3 0 0
vd2 dac2 0 0
vd1 dac1 0 0
vd0 dac0 0 0
xring inj_p inj_n band3 band2 band1 band0 dac5 dac4 dac3 dac2 dac1 dac0 vbn o1p o1n o2p o2n vdd 0 ring_core

* the ring's loads at the top level: four phase buffers, a track-and-hold input and 6 fF of wire on
* every node. The sampler's track-and-hold is stood in for by a cmos switch held on into 4.5 fF,
* its heavier state.
.subckt hold in vdd vss
xn in vdd h vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xp in vss h vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xc h vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends hold
xb0 o1p ph0 vdd 0 0 0 vdd 0 0 0 vdd 0 phase_buf
xb1 o2p ph90 vdd 0 0 0 vdd 0 0 0 vdd 0 phase_buf
xb2 o1n ph180 vdd 0 0 0 vdd 0 0 0 vdd 0 phase_buf
xb3 o2n ph270 vdd 0 0 0 vdd 0 0 0 vdd 0 phase_buf
xh1p o1p vdd 0 hold
xh1n o1n vdd 0 hold
xh2p o2p vdd 0 hold
xh2n o2n vdd 0 hold
cw1p o1p 0 6f
cw1n o1n 0 6f
cw2p o2p 0 6f
cw2n o2n 0 6f

* each phase drives a strongarm clock and 20 fF of wire
xs0 ph0 vdd 0 vdd 0 0 0 q0 qb0 vdd 0 strongarm
xs1 ph90 vdd 0 vdd 0 0 0 q1 qb1 vdd 0 strongarm
xs2 ph180 vdd 0 vdd 0 0 0 q2 qb2 vdd 0 strongarm
xs3 ph270 vdd 0 vdd 0 0 0 q3 qb3 vdd 0 strongarm
cwph0 ph0 0 20f
cwph90 ph90 0 20f
cwph180 ph180 0 20f
cwph270 ph270 0 20f

* the netlist is symmetric, so a small differential kick on stage 1 starts the ring
.ic v(o1p)={0.55*vdd} v(o1n)={0.45*vdd} v(o2p)={0.5*vdd} v(o2n)={0.5*vdd}

.option method=trap
.tran 14p 60n 0 14p

.control
  set num_threads=1
  run
  let ring1 = v(o1p) - v(o1n)
  meas tran high_start when ring1=0 rise=10
  meas tran high_end when ring1=0 rise=30
  let f0_b15_d32_mhz = 20 / (high_end - high_start) / 1e6
  echo "f0_b15_d32_mhz = $&f0_b15_d32_mhz"

  alter vb3 dc=0
  alter vb2 dc=0
  alter vb1 dc=0
  alter vb0 dc=0
  run
  let ring0 = v(o1p) - v(o1n)
  meas tran low_start when ring0=0 rise=6
  meas tran low_end when ring0=0 rise=16
  let f0_b0_d32_mhz = 10 / (low_end - low_start) / 1e6
  echo "f0_b0_d32_mhz = $&f0_b0_d32_mhz"
.endc
.end
