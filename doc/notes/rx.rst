rx
==

Design
------

The forwarded clock is terminated with 50 ohm per side to vss, AC-coupled into an NMOS differential
pair with resistive loads, and squared to CMOS levels by three identical buffers. Each pad is loaded by
four res_high_po resistors (w=5.73, l=2.2) in parallel, 49.3 ohm in all. A single resistor cannot reach
50 ohm because its head alone is 59 ohm at the widest width. A 400 fF MIM capacitor couples each pad
to a gate of the pair, and the gates are biased at 1.05 V through 21 kohm from a resistive divider,
which places the high-pass corner at 19 MHz. The pair (W=8, L=0.15) switches fully on the 0.3 V
differential that the terminated pads deliver. Its tail carries 400 uA as 20 copies of the reference
diode, and 1.25 kohm loads give a 0.45 V swing per side.

Each buffer couples the pair output through 100 fF into an inverter that is biased at its own trip
point by a 100 kohm feedback resistor, followed by two inverters with a taper of two. Every stage uses
the same p/n ratio of 2.2, so the later stages switch at the trip point of the first and the duty
stays near 50 %. The drain of the ckin_p device feeds the inj_p and sclk buffers and the drain of the
ckin_n device feeds the inj_n buffer and a dummy buffer, so both pair outputs carry two buffer inputs.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ckin_p, ckin_n
     - in
     - forwarded clock pads, 50 ohm per side to vss
   * - inj_p, inj_n
     - out
     - CMOS clocks in phase with ckin_p and ckin_n, to the ring injection gates
   * - sclk
     - out
     - CMOS clock in phase with ckin_p, to the sampler and the reference divider
   * - ibias
     - in
     - vbn from bias
   * - vdd, vss
     - supply
     -

Each output is designed for 25 fF (15 fF of gate and 10 fF of wire). The output delay moves by about
1.2 ps per fF, so the loads on inj_p and sclk must be equal within 1 fF for each picosecond of skew
that the sampler can accept.

Results
-------

benches/rx.sp drives the pads from a 0 to 0.6 V pulse behind 50 ohm per side with 60 ps edges, and
loads each output with 15 fF. The rx power is taken from its own supply.

.. list-table:: benches/rx.sp at 1.4 GHz
   :header-rows: 1

   * - Figure
     - tt
     - ss, 1.71 V, 125 C
     - ff, 1.89 V, -40 C
   * - duty of each output (%)
     - 50.2
     - 51.9
     - 49.0
   * - 20-80 rise and fall (ps)
     - 59, 48
     - 70, 64
     - 50, 37
   * - sclk to inj_p skew (ps)
     - 0
     - 0
     - 0
   * - ckin crossing to inj_p (ps)
     - 263
     - 314
     - 199
   * - power (mW)
     - 1.46
     - 1.35
     - 1.61

At tt from 0.8 to 1.6 GHz the duty stays within 49.8 to 50.3 %, the edges do not change and the power
rises from 1.17 to 1.55 mW. The ss and ff columns were run with the kit's corner files by hand. The ff
fall time is 37 ps, just under the 40 ps aim.

Design notes
------------

The first bench started ckin_p low and ckin_n high. The coupling capacitors then charged to different
voltages and the differential offset decayed with the 8 ns gate time constant, which left 1.3 % of duty
error after 30 cycles. Both sources now start low and the n side begins half a period later, so only
the common mode settles.

With the divider at 0.95 V the tail had 0.2 V across it and the swing fell short. The divider was
moved to 1.05 V, which leaves 0.29 V on the tail.

Reducing only the last inverter's n device to even out rise and fall moved its trip point and shifted
the duty by 1.3 %. The last stage was scaled down as a whole instead, keeping the p/n ratio of 2.2.
