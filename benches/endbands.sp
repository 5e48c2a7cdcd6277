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

* the ring's own loads: four phase buffers and the sampler's input pair on o1p and o2n
xb0 o1p ph0 vdd 0 0 0 vdd 0 0 0 vdd 0 phase_buf
xb1 o2p ph90 vdd 0 0 0 vdd 0 0 0 vdd 0 phase_buf
xb2 o1n ph180 vdd 0 0 0 vdd 0 0 0 vdd 0 phase_buf
xb3 o2n ph270 vdd 0 0 0 vdd 0 0 0 vdd 0 phase_buf
xsa sclk o1p o2n vdd 0 0 0 q qb vdd 0 strongarm

.option method=trap
.tran 14p 60n 0 14p

.control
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
