phase_buf
=========

Design
------

The buffer is four inverters, so its output has the polarity of the ring output it reads. The first inverter
is small (0.6/3 um) and sets the load on the ring at about 4 fF. Its threshold sits near the ring midpoint.

The trims act on the two middle stages, each of which has one deliberately slow edge. The second stage pulls
n2 down through a weak nfet (1.2 um) and up through a strong pfet (9 um). A bank of pfet capacitors to the
td bits loads n2, and a unit only conducts while its bit is low and n2 is above about 1 V. Each code
therefore adds or removes a fixed charge on the slow falling edge, which moves the falling output edge in
equal steps. The third stage does the same on n3 with the tu bits and the rising output edge. Since a pfet
unit is off below about 1 V, the fast edge of each stage crosses the next threshold before the bank loads it.

Trims
-----

A higher code removes capacitance and makes its edge earlier, as a stronger pull-up or pull-down would.

============ ======================== ========================
Port         Moves                    Step at tt
============ ======================== ========================
tu3..tu0     rising edge of out       4.1 ps (1.03 deg at 700 MHz)
td3..td0     falling edge of out      4.4 ps (1.12 deg at 700 MHz)
============ ======================== ========================

Each trim also pulls the other edge by about a quarter of its own step (tu 0.84 ps, td 1.17 ps per code).
The logic trims duty first and spacing after, and both searches see the same small cross term.

Results at tt
-------------

Measured by benches/phase_buf.sp with the ring edge of 0.25 to 1.55 V and 100 ps behind 1 kohm, and the
output loaded by four strongarm clocks and 20 fF.

=================================== ===========
Figure                              Value
=================================== ===========
delay, rising / falling             349 / 372 ps
duty at codes 8, 8                  51.6 %
output edge, 20 to 80 %, rise/fall  82 / 56 ps
power, one buffer with its load     0.49 mW
input capacitance                   2.8 fF
=================================== ===========

Design failures
---------------

A binary-weighted strength trim was the first plan. Delay goes as one over strength, so a stage that moves
its edge by 64 ps over 15 codes has steps that differ by about 4 to 1 from code 0 to code 15, which breaks
the 1 degree step the trim budget needs. The banks of capacitors on slow edges give steps that are equal by
construction.

The first banks used nfet capacitors, and the stage that drives the fast edge was only about as strong as the
weak one. tu then moved the falling edge by 58 % of its own step and td the rising edge by 62 %. Changing to
pfet units, which stay off below about 1 V, and making the fast-edge pfets three to four times stronger than
the weak nfets brought the cross term down to about 25 %.

The kit's mult parameter does not multiply a device here. The sky130 subcircuit uses it only in its mismatch
term, so mult=8 behaves as one device. Every multiplied device carries both mult and m.

The ring core's stronger pull-ups, which give its current sources 0.3 V of headroom at ss, raised the ring's
low level to 0.58 V at tt and 0.63 V at ff_cold. With a 1.5 um input pfet the buffered phases then stayed high
for 86 to 87 % of the cycle at ff_cold, -40 C, and at band 15 the buffer stopped switching. A 3 um input pfet
moves the threshold up with the ring's midpoint and gives 70 to 77 % at ff_cold, 64 to 72 % at tt and 57 to
66 % at ss_hot, the untrimmed duties of the earlier ring (end-band bench deck, schematic).
