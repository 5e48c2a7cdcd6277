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

DATASHEET_TABLE
