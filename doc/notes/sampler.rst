sampler and strongarm
=====================

strongarm
---------

The comparator is a StrongARM latch with a clocked tail (4 um), an nfet pair (3 um), cross-coupled nfets
and pfets (2 um) and pfet precharge on the outputs (1.2 um) and on the pair drains (0.8 um). Each output
drives a small inverter and a second inverter, and these set and reset a NAND latch that holds q and qb
between decisions. q is high when inp is above inn.

The offset trim adds switched copies of the pair, each a 0.42 um unit with its own switch. The x2 side gets
as many units as the code, gated by inn, and the x1 side gets 16 less the code, gated by inp. Code 8 is
therefore balanced, and a higher code moves the trip point towards positive inp - inn.

The bench clocks the comparator at 250 MHz, ramps inp - inn by 0.8 mV a decision with the inputs at vdd/2
behind 1 kohm, and takes the offset as the trip point between the rising and the falling ramp.

=================================== ===========
Figure at tt, benches/strongarm.sp  Value
=================================== ===========
offset at code 8                    -0.4 mV
hysteresis                          1.1 mV (one ramp step)
offset at code 0 / 15               -37.5 / +32.9 mV
mean step                           4.7 mV
step 7 to 8 / 8 to 9                4.0 / 4.8 mV
clock to q, 10 mV input             412 ps
clock to q, 1 mV input              476 ps
clock capacitance                   13 fF
input capacitance, clock low / high 10.0 / 16.7 fF
=================================== ===========

Note that the pair runs with little overdrive at a 0.9 V input common mode, because the kit nfet threshold at
L = 0.15 um is about 0.7 V. Decisions on the ring outputs in the sampler should be faster, since one input is
well above the midpoint when the clock rises, but this has not been measured yet.

sampler
-------

The gate passes through a latch that is transparent while sclk is low, and ckg is the NOR of sclkb and the
inverted held gate, so ckg is sclk and the held gate. A gate edge that lands while sclk is high waits until
sclk falls. ckg drives the strongarm clock.

The gate is a square wave at half the sclk rate, so its falling edge races the unsampled sclk edge with the
same lead as its rising edge has on the sampled edge. With 50 ps of lead the latch misses the rising gate
edge but catches the falling one, and ckg stays low. With 20 ps it misses both, and ckg fires on the
unsampled edge one sclk period late. No runt was seen at any lead. A lead of 45 to 110 degrees (178 to 436 ps at 700 MHz) is well clear of
this window.

The table is from benches/sampler.sp at tt, with sclk at 1.4 GHz and the gate at 700 MHz, both with 60 ps
edges behind 50 ohm, and inp - inn at +20 mV and then -20 mV behind 1 kohm. An ungated comparator on the
same inputs decides 1 and 0.

======== =============== ============ ============= ====== ========================
Lead     Pulses a cycle  Min width    Lag from edge Runts  Decision, +20 / -20 mV
======== =============== ============ ============= ====== ========================
600 ps   1               351 ps       125 ps        0      1 / 0
500 ps   1               351 ps       125 ps        0      1 / 0
436 ps   1               351 ps       125 ps        0      1 / 0
300 ps   1               352 ps       125 ps        0      1 / 0
178 ps   1               349 ps       125 ps        0      1 / 0
100 ps   1               347 ps       126 ps        0      1 / 0
50 ps    0               none         none          0      q stays
20 ps    1               330 ps       860 ps        0      1 / 0
======== =============== ============ ============= ====== ========================

Design failures
---------------

The kit's mult parameter is ignored in simulation, because the sky130 subcircuit uses it only in its
mismatch term. The binary-weighted trim therefore collapsed to four equal units, and code 7 gave a larger
offset than code 8. Every multiplied device now carries both mult and m.

An offset trim by switched capacitance on the pair drains and then on the outputs gave 1.1 to 2.8 mV a step,
because the pair works with about 0.15 V of overdrive. Units large enough for 4 mV slowed the latch until a
10 mV input no longer resolved within the 357 ps clock pulse at 1.4 GHz. Switched copies of the pair give
the step with much less load.

Trim units scaled in width (0.42, 0.84, 1.68, 3.36 um) left 9 mV of offset at code 8, because narrow
devices carry less current for their width and the two sides held different sets of devices. Identical
0.42 um units fixed it.

With units on one side only the offset follows the log of the current ratio, and codes 0 and 15 gave -36
and +8.5 mV. Trimming both sides in opposite directions makes the steps nearly even.

The NAND latch first loaded the outputs directly. Its input capacitance depends on the state it holds, which
gave 4 mV of hysteresis. The inverters between outputs and latch see the same state at the start of every
decision, and the hysteresis fell to the resolution of the ramp.

At 1.4 GHz with 0.6 um precharge devices an output took more than 300 ps to recover from ground, so a new
decision started from a tilted state. The precharge devices are now 1.2 um on the outputs and 0.8 um on the
pair drains.
