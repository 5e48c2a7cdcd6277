pulse through a filter for the raw reader tests
.subckt filter a y
r1 a m 1k
r2 m y 1k
c1 y 0 1p
.ends

vin in 0 pulse(0 1.8 1n 100p 100p 2n 4.2n) ac 1
xfilter in out filter

.options method=trap
.tran 10p 10n 0 10p

.control
set num_threads=1
run
set filetype=binary
write pulse_binary.raw v(in) v(out) v(xfilter.m) i(vin)
set filetype=ascii
write pulse_ascii.raw v(in) v(out) v(xfilter.m) i(vin)
ac lin 3 1e6 159.15494309189535e6
set filetype=binary
write filter_binary.raw v(out)
set filetype=ascii
write filter_ascii.raw v(out)
.endc
.end
