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
perimeter each). The outputs drive their real next stages. inj_p and inj_n drive the ring core itself,
running at band 12, DAC 32 with injection on and started by a kick, so they see its coupling capacitors,
dividers and injection devices as they move. sclk
drives the sampler's clock input, stood in for by a minimum inverter and two 3 um PFET gates, and a
tspc_div2, the first stage of the reference divider. The outputs' wire loads sit in rx itself, so the
bench adds none. sclk's 14.4 fF covers the whole net (the route, the sampler's resets and the divider's clock
input), which is counted in no other block. The rx power is taken from its own supply.

.. list-table:: benches/rx.sp at 1.4 GHz, tt, schematic, ring core as the injection load (``make rx``)
   :header-rows: 1

   * - Figure
     - tt
   * - duty of inj_p and inj_n, sclk (%)
     - 50.3 and 50.1, 49.7
   * - 20-80 rise and fall of inj_p (ps)
     - 95, 61
   * - 20-80 rise and fall of sclk (ps)
     - 64, 49
   * - sclk after inj_p, rising / falling edge (ps)
     - -7.5 / -7.2
   * - ckin crossing to inj_p (ps)
     - 269
   * - power (mW)
     - 1.67

With the ring's own injection input the inj_p and inj_n buffers drive about 25 fF through the ring's
coupling divider and turn more slowly than sclk, which now leads inj_p by 7.5 ps. A first divider of two
8 x 8 um capacitors loaded them with about 70 fF and gave 183 ps rises, 46 % duty and a 72 ps lead of sclk,
so the ring's divider was made smaller. The former stand-in load (a 200 fF capacitor into a single gate) gave
57 and 43 ps edges, 51.1 % duty and sclk 12.1 ps after inj_p at tt, 53.2 % duty at ss_hot and 49.6 % at
ff_cold. ss_hot and ff_cold have not been run again with the ring as the load.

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
