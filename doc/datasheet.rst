beiquad datasheet
=================

beiquad divides a forwarded differential clock of 1.0 to 1.4 GHz by two in an injection-locked two-stage
differential ring and delivers four phases at 500 to 700 MHz. It runs from one 1.8 V supply (±5 %) from
-40 to 125 °C on SKY130.

Every figure below names the run that made it and whether it is schematic, extracted or model. This
version has schematic figures of the transistor benches and model figures of the behavioural loop and the
logic bench, nothing extracted. Locking range per band and corner, trim results on transistors, total power
and the jitter estimate are not measured yet, and signoff/pending lists each of them with its reason.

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
   * - inj_en
     - in
     - injection enable; low holds both injection gates at their bias level, so the ring runs free
   * - band[3:0], dac[5:0]
     - in
     - ring band (capacitors and tail-current segments together) and DAC codes from the logic
   * - tu/td[3:0] for each phase
     - in
     - rising and falling edge trims of each phase buffer, code 8 at the centre (the logic's five-bit codes
       less their least significant bit until the buffers take five bits)
   * - samp_quad[1:0], samp_code[4:0]
     - in
     - sampler phase, the quadrant and the angle within it (32 steps of about 2.8°)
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

Schematic figures come from hand-written netlists with junction areas and estimated wire loads, and no
layout. The run is the make target at the corner given, which calls ``signoff sim`` on the bench of that
name, with the bench's own parameters named in the figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Corner
     - Run
     - Kind
   * - Closed loop locked (loop.locked) from 4 DAC codes below the centre with a 30° phase error, 1.4 GHz
     - 1: lock flag at 1079.8 ns, DAC 26 to 29 (centre 30), 0.20° peak to peak over the last 100 cycles, no slip
     - tt
     - ``make loop`` (band 12, phase index 30)
     - schematic
   * - Closed loop locked, as above
     - 1: lock flag at 900.0 ns, DAC 18 to 19 (centre 22), 0.26° peak to peak, no slip
     - ss_hot
     - ``make loop CORNER=ss_hot`` (band 15, phase index 31)
     - schematic
   * - Closed loop locked, as above
     - 1: lock flag at 908.0 ns, DAC 28 to 29 (centre 32), 0.20° peak to peak, no slip
     - ff_cold
     - ``make loop CORNER=ff_cold`` (band 8, phase index 28)
     - schematic
   * - Sampler step between the crossings of the two phase indices either side of the middle of the locking
       range (at most 6°)
     - 2.27° (tt), 3.51° (ss_hot), 3.01° (ff_cold)
     - tt, ss_hot, ff_cold
     - ``make sampler``, 1.4 GHz
     - schematic
   * - Sampler kept reads wrong or unresolved at DAC codes 1.2° or more from those crossings
     - 0 of 67 (tt), 0 of 72 (ss_hot), 0 of 61 (ff_cold)
     - tt, ss_hot, ff_cold
     - ``make sampler``, 1.4 GHz
     - schematic
   * - Sampler crossing drift from -40 to 125 °C with band and code fixed, against zero detuning / against
       the sclk edge (each at most 10 ps; met at ff_cold only)
     - 13.5 / 17.0 ps (tt, band 12); 21.6 / 14.6 ps (ss_hot, band 15); 9.2 / 6.6 ps (ff_cold, band 8)
     - tt, ss_hot, ff_cold
     - ``make sampler``, 1.4 GHz
     - schematic
   * - Ring f0, band 0 at DAC 0 / 32 / 63
     - 320.5 / 366.1 / 401.7 MHz
     - tt
     - ``make ring``
     - schematic
   * - Ring f0, band 8 at DAC 0 / 32 / 63
     - 476.7 / 545.0 / 598.6 MHz
     - tt
     - ``make ring``
     - schematic
   * - Ring f0, band 15 at DAC 0 / 32 / 63
     - 829.6 / 947.5 / 1038.7 MHz
     - tt
     - ``make ring``
     - schematic
   * - Ring f0, band 15 at DAC 32, with the top level's loads on the ring, slowest of the corner's temperature,
       -40 and 125 °C (at least 700 MHz)
     - 903.0 / 728.2 / 1112.8 MHz
     - tt / ss_hot / ff_cold
     - ``make endbands``
     - schematic
   * - Ring f0, band 0 at DAC 32, as above, fastest (at most 500 MHz)
     - 363.7 / 273.4 / 481.9 MHz
     - tt / ss_hot / ff_cold
     - ``make endbands``
     - schematic
   * - Ring f0 at fixed codes (DAC 32), largest change from -40 to 125 °C over bands 0, 8 and 15 (at most 6 %)
     - 3.33 / 3.52 / 5.35 %
     - tt / ss_hot / ff_cold
     - ``make endbands``
     - schematic
   * - DAC gain at band 8 near code 32
     - 0.354 % of f0 a code, -12.5 % to +9.8 % over the span
     - tt
     - ``make ring``
     - schematic
   * - Spacing of the ring nodes, o1p to o2p to o1n to o2n, band 8, DAC 32
     - 90.02 / 89.98 / 89.98 / 90.02° (at most 0.02° from 90°)
     - tt
     - ``make ring``
     - schematic
   * - Locking range, band 8 at DAC 32
     - 987.8 to 1209.2 MHz of input, L = 10.2 % of f0, centred 0.8 % above f0
     - tt
     - ``make ring``
     - schematic
   * - Ring power, locked at 1.4 GHz (band 12, DAC 32)
     - 3.37 mW
     - tt
     - ``make ring``
     - schematic
   * - rx duty of inj_p and inj_n / sclk at 1.4 GHz
     - 51.1 / 49.7 %, 53.2 / 51.7 %, 49.6 / 48.1 %
     - tt, ss_hot, ff_cold
     - ``make rx``
     - schematic
   * - rx delay from the input crossing to inj_p at 1.4 GHz
     - 249 / 303 / 184 ps
     - tt / ss_hot / ff_cold
     - ``make rx``
     - schematic
   * - sclk after inj_p, rising edge, at 1.4 GHz
     - 12.1 / 14.6 / 11.1 ps
     - tt / ss_hot / ff_cold
     - ``make rx``
     - schematic
   * - rx power at 1.4 GHz
     - 1.52 / 1.31 / 1.77 mW
     - tt / ss_hot / ff_cold
     - ``make rx``
     - schematic
   * - bias reference current and power; change from -40 to 125 °C at tt / ss_hot / ff_cold
     - 21.95 uA, 0.160 mW; +3.5 / +1.8 / +5.5 %
     - tt; tt, ss_hot, ff_cold
     - ``make bias``
     - schematic
   * - phase_buf power with its load at 700 MHz, each
     - 0.49 mW
     - tt
     - ``make phase_buf``
     - schematic
   * - three dividers in a chain at 1.6 GHz
     - 0.20 mW
     - tt
     - ``make div8``
     - schematic
   * - strongarm offset at code 8, trim step, at the logic clock (87.5 MHz)
     - -0.40 mV, 4.27 mV a code
     - tt
     - ``make strongarm``
     - schematic
   * - strongarm clock to q at 10 mV, at the logic clock (87.5 MHz)
     - 432 ps
     - tt
     - ``make strongarm``
     - schematic
   * - strongarm clock load at 700 MHz, charge per rising edge over vdd
     - 12.2 fF
     - tt
     - ``make strongarm``
     - schematic

The end-band bench loads every ring node with a phase buffer, a track-and-hold input and 6 fF of wire,
as the top level does. The ring bench loads each node with an inverter and 10 fF, which is why its band 15
figure at DAC 32 is higher.

Not measured yet: the sampler's crossings of every phase index and at 1.0 GHz, locking range per band and
corner, trim before and after, drift tracking, the jitter estimate, total power from the power bench, and
every block at the temperature extremes of each corner.
