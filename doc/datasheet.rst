beiquad datasheet
=================

beiquad divides a forwarded differential clock of 1.0 to 1.4 GHz by two in an injection-locked two-stage
differential ring and delivers four phases at 500 to 700 MHz. It runs from one 1.8 V supply (±5 %) from
-40 to 125 °C on SKY130.

Every figure below names the run that made it and whether it is schematic, extracted or model. This
version has only schematic figures at the typical corner (tt, 1.8 V, 27 °C). Locking range per band and
corner, trim results, drift tracking and the jitter estimate are not measured yet; signoff/pending lists
each of them with its reason.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 125 °C
   * - Forwarded clock
     - 1.0 to 1.4 GHz, differential, from 50 Ω per side, AC coupled on chip
   * - Output phases
     - 500 to 700 MHz, CMOS, each loaded by four sampler clock inputs and 20 fF of wire

Analog ports
------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ckin_p, ckin_n
     - in
     - forwarded clock, terminated by 50 Ω per side to vss
   * - band[3:0], dac[5:0]
     - in
     - ring band and DAC codes from the logic
   * - tu/td[3:0] for each phase
     - in
     - rising and falling edge trims of each phase buffer, code 8 at the centre
   * - off[3:0]
     - in
     - sampler offset trim, code 8 at the centre
   * - det_sel[2:0], det_swap
     - in
     - detector pair and comparator swap
   * - ph0, ph90, ph180, ph270
     - out
     - output phases
   * - clk, ck_ref8
     - out
     - ph0 and the received clock, each divided by eight
   * - samp_q, det_q
     - out
     - sampler and detector decisions

The logic's ports and registers are in the logic reference.

Results
-------

Figures are schematic: hand-written netlists with junction areas and estimated wire loads, no layout. The
run is the make target, which calls ``signoff sim signoff/beiquad.toml BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Corner
     - Run
   * - Closed loop locked from 4 DAC codes below the centre, 1.4 GHz (not met yet)
     - 0, the DAC walks from 22 to 11 away from the centre at 26
     - tt
     - loop deck cut to 1.1 µs
   * - Output phase over the last 100 output cycles, peak to peak, slips
     - 2.7°, 0
     - tt
     - loop deck cut to 1.1 µs
   * - Ring f0, band 0 at DAC 0 / 32 / 63
     - 295.5 / 341.6 / 383.5 MHz
     - tt
     - ``make ring``
   * - Ring f0, band 8 at DAC 0 / 32 / 63
     - 511.4 / 589.5 / 659.2 MHz
     - tt
     - ``make ring``
   * - Ring f0, band 15 at DAC 0 / 32 / 63
     - 784.7 / 897.9 / 989.2 MHz
     - tt
     - ``make ring``
   * - Ring f0, band 15 at DAC 32
     - 920 / 759 / 1055 MHz
     - tt / ss_hot / ff_cold
     - ``make endbands``
   * - Ring f0, band 0 at DAC 32
     - 346 / 308 / 396 MHz
     - tt / ss_hot / ff_cold
     - ``make endbands``
   * - DAC gain at band 8 near code 32
     - 0.40 % of f0 a code, -13.2 % to +11.8 % over the span
     - tt
     - ``make ring``
   * - Locking range, band 8 at DAC 32
     - 1063.9 to 1289.5 MHz of input, L = 9.6 % of f0
     - tt
     - ``make ring``
   * - Ring power, locked at 1.4 GHz (band 11)
     - 2.59 mW
     - tt
     - ``make ring``
   * - rx power at 1.4 GHz
     - 1.46 mW
     - tt
     - ``make rx``
   * - bias power
     - 0.073 mW
     - tt
     - ``make bias``
   * - phase_buf power with its load at 700 MHz, each
     - 0.49 mW
     - tt
     - ``make phase_buf``
   * - three dividers in a chain at 1.6 GHz
     - 0.20 mW
     - tt
     - ``make div8``
   * - Sampler gated-clock runts, gate leads 600 to 100 ps
     - 0
     - tt, ss_hot, ff_cold
     - ``make sampler``

The end-band figures at tt come from the end-band bench, whose ring carries four phase buffers and the
sampler's input pair. The ring bench loads each output with an inverter and 10 fF, which is why its band 15
figure at DAC 32 is lower.

Not measured yet: locking range per band and corner, trim before and after, drift tracking, the jitter
estimate, and total power from the power bench.
