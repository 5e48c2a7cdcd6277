strongarm
=========

Design
------

The comparator is a StrongARM latch with a clocked tail (4 um), an nfet pair (3 um), cross-coupled nfets
and pfets (2 um) and pfet precharge on the outputs (1.2 um) and on the pair drains (0.8 um). Each output
drives a small inverter and a second inverter, and these set and reset a NAND latch that holds q and qb
between decisions. q is high when inp is above inn.

The offset trim adds switched copies of the pair, each a 0.42 um unit with its own switch. The x2 side gets
as many units as the code, gated by inn, and the x1 side gets 16 less the code, gated by inp. Code 8 is
therefore balanced, and a higher code moves the trip point towards positive inp - inn.

The cell decides for the duty and quadrature detector, clocked by the logic clock (ph0 divided by eight,
62.5 to 87.5 MHz in lock), and its clock input stands for the downstream data samplers that load each
output phase at 500 to 700 MHz.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - decides on the rising edge, precharges while low
   * - inp, inn
     - in
     - differential input
   * - off3 .. off0
     - in
     - offset trim, code 8 at the centre
   * - q, qb
     - out
     - decision, held between decisions, q high when inp is above inn
   * - vdd, vss
     - supply
     -

Results
-------

benches/strongarm.sp (``make strongarm``) clocks each comparator from its own tspc_div2, fed at twice the
logic clock from a pulse source behind 50 ohm, with 10 fF of wire on clk, as in quad_det. The logic clock
is 87.5 MHz, the highest in lock. inp - inn is ramped by 0.8 mV a decision with the inputs at vdd/2 behind
1 kohm, and the offset is the trip point between the rising and the falling ramp. Clock to q is taken with
an input that changes sign every decision, from clk to q at vdd/2, averaged over both directions. After the
ramps one more comparator is clocked at 700 MHz from a pulse source behind 50 ohm with 60 ps edges, and its
clock load is the charge drawn over a rising half cycle, divided by vdd, with the comparator's own 3 fF of
wire.

.. list-table:: benches/strongarm.sp at tt, schematic
   :header-rows: 1

   * - Figure
     - Value
   * - offset at code 8
     - -0.40 mV
   * - hysteresis
     - 0.66 mV (under one ramp step)
   * - offset at code 0 / 15
     - -34.5 / +29.5 mV
   * - mean step
     - 4.27 mV
   * - step 7 to 8 / 8 to 9
     - 3.20 / 4.00 mV
   * - clock to q, 10 mV input, 87.5 MHz clock
     - 432 ps
   * - clock to q, 1 mV input, 87.5 MHz clock
     - 496 ps
   * - clock load at 700 MHz
     - 12.2 fF

Clock to q is 20 ps longer than the 412 ps of the first bench, which clocked the comparator at 250 MHz
from a pulse source with 60 ps edges, where the divider's edge takes about 115 ps. The first bench also
gave a mean step of 4.7 mV and an input capacitance of 10.0 fF with the clock low and
16.7 fF with it high, which was not measured again.

The pair runs with little overdrive at a 0.9 V input common mode, because the kit nfet threshold at
L = 0.15 um is about 0.7 V. A logic clock period of 11.4 ns leaves the comparator far more time than its
clock to q, so the detector's decisions are limited by its filters, not by the comparator. The bench takes
about 14 minutes of one core, most of it the 1.45 us transient at the logic clock.

Design failures
---------------

The first bench clocked the comparator at 250 MHz, a clock it never gets. In the first sampler it got
350 ps pulses at 1.4 GHz, and in the detector it gets the logic clock. The bench now runs at the logic clock
with a divider's edge, and the 700 MHz figure is the clock load that each phase sees.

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

The cell carries no wire on clk. The logic clock's net, with its route into quad_det and this cell's tail and
precharge, is counted once as 13 fF in beiquad_analog, and a phase that clocks a sampler comparator carries its
wire in the benches' phase loads.
