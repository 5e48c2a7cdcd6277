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

benches/rx.sp (``make rx``) drives the pads from a 0 to 0.6 V pulse behind 50 ohm per side with 60 ps
edges. Each pad carries a 150 fF MIM capacitor for the pad and the kit's ESD diodes
(sky130_fd_pr__diode_pw2nd_05v5 to vss and sky130_fd_pr__diode_pd2nw_05v5 to vdd, 60 um2 and 64 um of
perimeter each). The outputs drive their real next stages. inj_p and inj_n each drive a copy of the ring's
injection input (200 fF MIM, 40 kohm res_high_po to vinj and the W=6 L=0.3 injection NMOS, its drain and
source held at the mean levels of the ring's tail and injection source at tt, 0.35 and 0.18 V). sclk
drives the sampler's clock input, stood in for by a minimum inverter and two 3 um PFET gates, and a
tspc_div2, the first stage of the reference divider. The outputs' wire loads sit in rx itself, so the
bench adds none. The rx power is taken from its own supply.

.. list-table:: benches/rx.sp at 1.4 GHz, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot (ss, 1.71 V, 125 C)
     - ff_cold (ff, 1.89 V, -40 C)
   * - duty of inj_p and inj_n, sclk (%)
     - 51.1, 49.7
     - 53.2, 51.7
     - 49.6, 48.1
   * - 20-80 rise and fall of inj_p (ps)
     - 57, 43
     - 68, 59
     - 48, 34
   * - 20-80 rise and fall of sclk (ps)
     - 64, 49
     - 76, 67
     - 51, 39
   * - sclk after inj_p, rising / falling edge (ps)
     - 12.1 / 2.2
     - 14.6 / 2.7
     - 11.1 / 0.7
   * - ckin crossing to inj_p (ps)
     - 249
     - 303
     - 184
   * - power (mW)
     - 1.52
     - 1.31
     - 1.77

All three columns come from ``signoff sim`` of the rx bench at that corner (``make rx``), with the
temperature-corrected bias, whose reference current is 22.0, 19.5 and 25.0 uA at the three corners. The real loads differ, so the
three identical buffers no longer give identical outputs. sclk lags inj_p by 11 to 15 ps on its rising
edge and its duty sits 1.4 to 1.5 points below that of inj_p. Its load, a tspc_div2 clock input and the
sampler's switches, is heavier than an injection input seen through its 200 fF coupling capacitor. The rising edge of sclk is the sampling instant, so this lag is part of the sampler's crossing
and tracks over corners to within 3.5 ps. At ss_hot the duty of inj_p and inj_n reaches 53.2 %.

The first bench loaded each output with an ideal 15 fF and gave 50.2 % duty and 0 ps skew at tt, with
263 ps of delay and 1.46 mW. Neither the rx at the temperature extremes of each corner nor the redesign for
gain at slow and cold has been run yet.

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
