ideal divide-by-two waveforms for the loop measurement tests
.param tin=714.2857142857143p
.param tr=50p

* forwarded clock, crossing at 125 ps
vinp ckin_p 0 pulse(0 1.8 100p {tr} {tr} {tin/2-tr} {tin})
vinn ckin_n 0 pulse(1.8 0 100p {tr} {tr} {tin/2-tr} {tin})

* output a quarter input cycle late, so 45 output degrees
.subckt divider out
vph0 ph0 0 pulse(0 1.8 {100p+tin/4} {tr} {tr} {tin-tr} {2*tin})
r1 ph0 out 1k
.ends
xdivider out divider

* entry at 10.05 ns, lock at 100.05 ns, dac 24 to 33 at 150.05 ns and to 32 at 200.05 ns, band 8
vdone done 0 pwl(0 0 10n 0 10.1n 1.8)
vlock lock 0 pwl(0 0 100n 0 100.1n 1.8)
vdac5 dac5 0 pwl(0 0 150n 0 150.1n 1.8)
vdac4 dac4 0 pwl(0 1.8 150n 1.8 150.1n 0)
vdac3 dac3 0 pwl(0 1.8 150n 1.8 150.1n 0)
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 pwl(0 0 150n 0 150.1n 1.8 200n 1.8 200.1n 0)
vband3 band3 0 1.8
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0

.options method=trap
.tran 14p 400n 0 14p

.control
set num_threads=1
run
set filetype=binary
write loop.raw v(ckin_p) v(ckin_n) v(xdivider.ph0) v(lock) v(done) v(dac5) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0) v(band3) v(band2) v(band1) v(band0)
.endc
.end
