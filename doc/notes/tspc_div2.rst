tspc_div2
=========

Design
------

tspc_div2 is a true-single-phase-clock flip-flop of nine transistors whose inverted output is fed back
to its data input, so it toggles on every rising edge of ck. The input stage is transparent while ck is
low, the precharged middle stage evaluates on the rising edge, and the output stage holds while ck is
low. The output stage node s is dynamic during the low half of ck, which sets a lower frequency limit.
A chain fed with 200 MHz at ss and 125 C still divides by eight, so the third cell holds s for 10 ns. The
stacked PMOS pair of the input stage is 1.5 um against a 0.6 um NMOS to keep the load on s small. s
drives a small inverter whose output feeds q (n 1.0 / p 2.0) directly and qb through one more small
inverter, so qb lags q by one small inverter delay (25 to 30 ps).

Three cells in a chain make each divide-by-eight. The reference chain runs from sclk and gives
ck_ref8, the logic chain runs from ph0 and gives clk. There is no reset and no initial condition. From
a DC operating point the chain divides correctly from its first output edge at tt, ss and ff, with the
clock starting either low or high. The phase of the divided clock is arbitrary, and neither the counter
nor the logic depends on it.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ck
     - in
     - CMOS clock, toggles on its rising edge
   * - q, qb
     - out
     - ck divided by two, qb 25 to 30 ps after q
   * - vdd, vss
     - supply
     -

.. list-table:: Loads
   :header-rows: 1

   * - Item
     - Value
   * - ck input, charge per rising edge over vdd, with 2.4 fF of wire (measured before the wire went to the
       net's owner)
     - 7.4 fF
   * - q drive, next tspc_div2 or a kit buf_2 plus 4 fF
     - 35 ps rise, 29 ps fall (20 to 80 %)
   * - q drive, one strongarm clk plus 10 fF
     - 115 ps rise, 79 ps fall

Results
-------

benches/div8.sp drives three cells in a chain from a pulse source behind 50 ohm and two inverters,
loads the last q with 4 fF and a kit buf_2, and prints the ratio of the output period to the input
period over four output periods (ratio), the output frequency and the divider power from its own
supply. The ss and ff columns come from hand-made corner headers (kit ss or ff, nominal resistor and
capacitor) at the given supply and temperature.

.. list-table:: benches/div8.sp, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss, 1.71 V, 125 C
     - ff, 1.89 V, -40 C
   * - ratio at 1.6 GHz
     - 8
     - 8
     - 8
   * - ratio at 0.8 GHz
     - 8
     - 8
     - 8
   * - power_mw at 1.6 GHz
     - 0.200
     - 0.188
     - 0.214
   * - power_mw at 0.8 GHz
     - 0.100
     - 0.094
     - 0.107

At ss the chain still divides correctly at 3.2 GHz, twice the highest required input, and at 200 MHz.
It also divides correctly with a strongarm clk pin and 10 fF of wire added on the last q, as on the
logic chain where clk also clocks quad_det.

Design notes
------------

No design failure was met in the first cut.

Wire loads
----------

The cell carries no wire on its clock input, because that net belongs to whoever drives it: sclk's wire is
counted in rx, ph0's in the benches' phase loads, and the wire between stages (c2, c4, r2, r4) and on clk and
ck_ref8 in beiquad_analog. Only the internal node s keeps its own.
