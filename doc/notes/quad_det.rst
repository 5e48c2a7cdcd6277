quad_det
========

Design
------

quad_det measures either the duty cycle of one phase or the spacing of two neighbouring phases. A mux
picks a pair (A, B), an XOR cell and an XNOR cell compare them, two matched RC filters average the two
outputs, and a strongarm clocked by the logic clock decides which average is higher. For a pair of
phases the XOR average is vdd times the spacing over 180 degrees, so the two averages are equal at
exactly 90 degrees. With B held low the XOR average is the duty cycle of A and the XNOR average its
complement, so they are equal at 50 %.

.. list-table:: Selection
   :header-rows: 1

   * - sel[2:0]
     - A
     - B
     - averages equal at
   * - 0, 1, 2, 3
     - ph0, ph90, ph180, ph270
     - low
     - 50 % duty of A
   * - 4, 5, 6, 7
     - ph0, ph90, ph180, ph270
     - ph90, ph180, ph270, ph0
     - B rising 90 degrees after A

Every phase input drives one inverter, so the load on ph0 to ph270 is the same and does not depend on
the selection. The inverted phases reach two nodes (mna, mnb) through transmission-gate muxes and are
inverted again by an inverter of the same size. The two inverters in series cancel most of each
other's rise and fall imbalance, which matters only in duty mode, since in spacing mode A and B pass
identical paths. While sel2 is low a small PMOS holds mnb high, so B is low. A dummy PMOS that is
always off gives mna the same load.

Each of A and B is split into true and complement (two inverters against a pass gate and one
inverter). The XOR cell is a static complex gate in which every series pair is built twice in parallel
with its order swapped. A and B therefore switch the same stack positions, and the XNOR cell, which is
the same cell with B and its complement exchanged, switches exactly like the XOR cell.

Each filter is a res_high_po of w=0.69 l=58 (27.8 kohm) into a 31 by 31 um MIM capacitor (1.94 pF),
so the time constant is 54 ns. The ripple at 700 MHz is about 6 mV peak to peak on each filter, or about
0.3 degree in the difference. Because clk is ph0 divided by eight, the comparator samples the ripple at a fixed
point, so the ripple appears as a fixed offset rather than as noise. With 2 pF the strongarm's kickback, an
estimated 1 fC a decision, moves a filter by less than a millivolt. A crossbar of transmission gates exchanges the filter
outputs at the comparator inputs while swap is high. The strongarm's offset code is tied to 8 by a
two-transistor tie cell inside quad_det.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ph0, ph90, ph180, ph270
     - in
     - phase_buf outputs, 8.2 fF each including 4 fF of wire
   * - sel2, sel1, sel0
     - in
     - pair selection, static CMOS levels
   * - swap
     - in
     - exchanges the comparator inputs while high
   * - clk
     - in
     - logic clock, decisions on its rising edge
   * - q
     - out
     - 1 when the XOR average is higher with swap low, or the XNOR average with swap high
   * - vdd, vss
     - supply
     -

A decision is valid once the filters have settled after a change of sel or of a trim code. Settling
from a full-scale step to 0.1 degree takes about 8 time constants (430 ns), and from a one-step trim
change about 5 (270 ns).

Results
-------

benches/quad_det.sp drives the four phases at 700 MHz from pulse sources behind 50 ohm and two
inverters, with 20 fF of wire on each, and clocks the comparator from a tspc_div2 chain on ph0 (each
other phase carries a dummy tspc_div2). The filters start at mid-rail. ph90 is moved by -2 to +2
degrees at its source, and the spacing at the pins, which follows within 0.2 degree, is measured over
32 cycles. The filter averages are taken from 200 to 250 ns, and swap rises at 250 ns. avg_err is the
spacing that the averages indicate less the spacing at the pins.

.. list-table:: benches/quad_det.sp at tt, sel 4
   :header-rows: 1

   * - spacing at the pins (deg)
     - vxor (V)
     - vxnor (V)
     - avg_err (deg)
     - q, swap low
     - q, swap high
   * - 88.19
     - 0.8154
     - 0.8544
     - -0.14
     - 0
     - 1
   * - 89.09
     - 0.8244
     - 0.8456
     - -0.15
     - 0
     - 1
   * - 90.00
     - 0.8347
     - 0.8353
     - -0.03
     - 1
     - 0
   * - 90.98
     - 0.8436
     - 0.8263
     - -0.11
     - 1
     - 0
   * - 92.02
     - 0.8540
     - 0.8159
     - -0.12
     - 1
     - 0

The detector draws 0.63 mW from its own supply at 700 MHz (power_mw). One degree moves the difference of the averages by about
20 mV. At 90.00 degrees the comparator's
own offset decides, and the decision does not flip with swap. A degree either way is enough to give
the right decision in both swap states.

The detector error of the averages alone is also measured from the XOR and XNOR outputs over 32
cycles with the filters held at mid-rail (a short scratch deck, corner headers made from the kit's ss
and ff models with nominal resistor and capacitor).

.. list-table:: Averaging error at 700 MHz
   :header-rows: 1

   * - Figure
     - tt
     - ss, 1.71 V, 125 C
     - ff, 1.89 V, -40 C
   * - spacing, sel 4 (deg)
     - -0.02
     - -0.01
     - -0.09
   * - duty, sel 0 (%)
     - +0.33
     - -0.61
     - +0.70

At tt the spacings of sel 5, 6 and 7 read within 0.1 degree and the duties of sel 1, 2 and 3 within
0.35 % of the pins. The remaining duty error comes from the one inverter of the complement path,
which has no partner to cancel its rise and fall imbalance.

Design notes
------------

- The first mux was a NAND2 per input followed by a NAND4. Its four-high NMOS stack against single
  PMOS pull-ups shortened the high time by about 3 %, and duty mode read 4.2 % low at tt. Spacing
  mode was unaffected because A and B shared the error. The mux was rebuilt as an inverter per phase,
  a transmission-gate mux and a matching inverter, which brought the duty error under 1 %.
- In the first XOR cell the XOR output switched through the bottom of its NMOS stack and the XNOR
  output through the top, which cost another 0.8 % in duty mode. Doubling each series pair with the
  order swapped removed the difference.
- A cross-coupled pair between the true and complement outputs of the split was tried and changed
  the duty error by less than 0.1 %, so it was left out.
- res_high_po is 325 ohm per square in this kit, not 2 kohm, so the filter resistor is sized from the
  model (27.8 kohm at w=0.69, l=58).
- In the testbench, ngspice's `compose v values -2 -1 0` reads "-2 -1" as one expression (-3), so the
  sweep uses start, stop and step. In a .control block `>` is output redirection and not a
  comparison, so `gt` is used.
- Timing the spacing from one pair of edges with a 20 ps step scattered by about 0.2 degree, so the
  testbench averages 32 cycles.
- With the filters left at their DC operating point, the XOR cell's output resistance under the large
  settling current made the short scratch deck read 6 degrees wrong. The filters now start at
  mid-rail in every deck.
