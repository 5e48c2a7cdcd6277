ring_core
=========

Design
------

ring_core is a two-stage differential ring. Each stage is a pair of inverters driven by the other
stage, with a cross-coupled inverter latch between its two outputs. The NMOS devices of a stage
return to that stage's own tail node, and the tail current sets the frequency. Stage 1 inverts the
outputs of stage 2 and stage 2 copies those of stage 1, so o2p follows o1p by a quarter period. The two
stages are identical device for device, so the netlist builds in no quadrature or duty error. The
pull-ups and the latch PMOS are pfet_01v8_lvt at L=0.35, every NMOS in the signal path is at L=0.3.

The latch PMOS (10 um) is wider than the pull-up (6 um). With the NMOS side held by the tail, the
common-mode gain of a stage is about the ratio of the two, so the common-mode loop through both
stages stays under 1 and the ring cannot settle with one stage high and the other low.

The tail reference is built once. A band current of 31 fingers of W=1 L=1 from vbn (170 uA at tt) flows
through a PMOS diode whose half copy feeds the tail diode (W=5, L=0.5). Each tail holds 8 copies of that
diode and a 6-bit DAC of 0.48 um fingers switched onto the tail, so the DAC keeps one percentage of f0. The
band code switches binary MIM capacitors (20, 40, 81 and 161 fF) from each output to ground through NMOS
switches, in while their bit is low, next to a fixed 43 fF. The band code moves capacitance alone and the
tail current is the same in every band, so the steps are even in capacitance: about 4 % a band at band 0
and 11 % at band 15.

The current is the same in every band because the ring's temperature slope depends on its current density.
With an ideal constant reference of 22 uA (scratch decks at tt, -40 to 125 C), the first ring, whose band
code also switched 12 to 27 current fingers, rose 8.1 % at band 0 and fell 5.8 % at band 15; band 0 run at
the current of band 15 fell 5.8 %, like band 15. At high current density the stage's tail loses headroom
when hot, which a wider input pair eases: with the input pair at 8, 10 and 12 um (latch NMOS half as wide)
band 15 fell 8.0, 5.7 and 4.1 % at ff_cold in the end-band bench, with a bias slope of +4.5 %. The pair is
14 um after the injection changes below. The bias's slope of +3.5 % sets the middle, so f0 at DAC 32 stays within 6 % from -40 to 125 C at bands 0, 8
and 15 at tt, ss and ff (end-band bench, below).

The forwarded clock is injected at the tails. The stages sit 90 degrees apart, so their tail nodes
carry second harmonics in antiphase, and the device on the first tail is driven from inj_p and the
one on the second tail from inj_n. The two devices share one current source of 8 diode copies, so
injection steers that current between the tails and adds none on average; at rest each tail carries half
of it beside its own 8 copies. Each gate is AC-coupled by a 200 fF MIM and held at vinj through 40 kohm.
vinj comes from a res_high_po divider at 0.6 vdd. It sets the resting current of the pair and with it
where the locking range sits around f0. Injection can later be held off by shorting both gates to vinj.

With the band current made constant and the pair widened, the locking range at band 8 fell from 9.6 % to
7.8 % of f0, because f0 follows the tail current less closely at the higher current density (the DAC gain
fell from 0.40 to 0.35 % a code with it). Eight copies on the injection source and eight on each tail, in
place of six and nine, keep the resting tail current and raise the injected share; vinj at 0.6 vdd in place
of 0.56 vdd brings the range back round f0 (ring bench below).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inj_p, inj_n
     - in
     - CMOS-level forwarded clock from rx, AC-coupled to the injection gates of stage 1 and stage 2
   * - band3 .. band0
     - in
     - band code, higher is faster
   * - dac5 .. dac0
     - in
     - tracking DAC, higher is faster, code 32 at reset
   * - vbn
     - in
     - bias reference (NMOS diode W=4 L=1 at 22 uA)
   * - o1p, o2p, o1n, o2n
     - out
     - phases 0, 90, 180 and 270 degrees
   * - vdd, vss
     - supply
     -

Bench
-----

``benches/ring.py`` runs the ring with the real bias and rx. The forwarded clock comes from a
50 ohm source per side, a 0.6 V open-circuit pulse with 60 ps edges, the two sides in antiphase.
Each ring output carries an inverter of 2/1 um at L=0.15 and 10 fF, which stand for the phase buffer
input and its wire. sclk carries the same inverter without wire, because rx holds the wire load of
sclk. The ring has its own supply source for the power figure.

Because the ring is symmetric, its DC operating point is the balanced metastable state. Every bench
that contains the ring starts it with a small differential initial condition on stage 1
(``.ic`` o1p at 0.55 vdd, o1n at 0.45 vdd, o2p and o2n at vdd/2), which the operating point holds
and the transient releases. The closed-loop bench sets all four nodes to its starting phase instead.

Free-running frequencies are taken with the source held at 0 V, from 60 ns runs after the first 20 ns.
Levels and power are averaged over whole cycles and weighted by time, since the simulator's steps
are finer at the edges. A lock run lasts 120 output cycles. It counts as locked when the output phase
(o1p against o1n, rising) against the input (ckin_p against ckin_n, rising) moves less than 10 degrees over the last
30 output cycles. Each edge of the locking range is bisected six times inside 25 % of twice f0, which
resolves 0.4 % of the input frequency. The one-sided locking range is a quarter of the locked input
span, in output terms, over f0. The power run locks at 1.4 GHz in the band whose f0 at DAC 32 lies
nearest 700 MHz. The bench runs four simulations at once (``RING_JOBS`` lowers that).

.. list-table:: Printed figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``f0_bB_dD_mhz``
     - free-running frequency at band B (0, 8, 15) and DAC D (0, 32, 63)
   * - ``dac_gain_b8_pct``
     - f0 change from DAC 28 to 36 over 8 codes, in % of f0 at DAC 32, band 8
   * - ``band_ratio_d32``
     - f0 at band 15 over band 0, DAC 32
   * - ``swing_b8_d32_v``, ``high_b8_d32_v``, ``low_b8_d32_v``, ``mean_b8_d32_v``
     - o1p levels, band 8, DAC 32
   * - ``quad_b8_d32_deg``
     - delay from the o1p to the o2p differential crossing, in degrees
   * - ``spacing_o1p_o2p_deg``, ``spacing_o2p_o1n_deg``, ``spacing_o1n_o2n_deg``, ``spacing_o2n_o1p_deg``
     - delay from the rising crossing of each ring node to that of the next, each node taken at its own
       mean over whole cycles, free-running at band 8, DAC 32, in degrees
   * - ``spacing_error_deg``
     - largest deviation of the four spacings from 90 degrees
   * - ``free_power_b8_d32_mw``
     - ring supply power, free-running at band 8, DAC 32
   * - ``lock_fin_low_mhz``, ``lock_fin_high_mhz``
     - lowest and highest locked input, band 8, DAC 32
   * - ``lock_range_b8_d32_pct``, ``lock_range_b8_d32_mhz``
     - one-sided locking range in % of f0 and in MHz of input
   * - ``lock_centre_offset_pct``
     - middle of the locked span, in output terms, against f0
   * - ``lock_phase_b8_d32_deg``
     - output phase against the input at twice f0, folded into 0 to 180 degrees
   * - ``ring_power_band``, ``ring_power_locked``, ``ring_power_mw``
     - band of the 1.4 GHz run, its lock verdict and the ring supply power

.. list-table:: Results at tt, 27 C, 1.8 V (schematic, ``make ring``)
   :header-rows: 1

   * - Figure
     - Value
   * - f0 at band 0, DAC 0 / 32 / 63
     - 320.5 / 366.1 / 401.7 MHz
   * - f0 at band 8, DAC 0 / 32 / 63
     - 476.7 / 545.0 / 598.6 MHz
   * - f0 at band 15, DAC 0 / 32 / 63
     - 829.6 / 947.5 / 1038.7 MHz
   * - band 15 over band 0 at DAC 32
     - 2.59
   * - DAC gain near code 32, band 8
     - 0.354 % per LSB (-12.5 % to +9.8 % over the span)
   * - locked input, band 8, DAC 32
     - 987.8 to 1209.2 MHz
   * - one-sided locking range, band 8, DAC 32
     - 10.16 % of f0, 110.7 MHz of input
   * - lock centre against f0
     - +0.8 %
   * - output high / low / mean, band 8, DAC 32
     - 1.76 / 0.14 / 0.95 V
   * - o2p after o1p, differential crossings
     - 90.00 degrees
   * - spacing o1p to o2p, o2p to o1n, o1n to o2n, o2n to o1p
     - 90.02, 89.98, 89.98, 90.02 degrees
   * - ring supply power, free-running at band 8, DAC 32
     - 3.39 mW
   * - ring supply power, locked at 1.4 GHz in band 12, DAC 32
     - 3.37 mW

Every code in the table starts from the kick. 700 MHz lies at band 12 near DAC 30 (705 MHz at DAC 32 in
the loop bench's reduced deck). The band whose f0 lies nearest a frequency is taken with the period linear
in the band, as the capacitance steps are even. The DAC reaches -12.5 % and +9.8 % of f0 from code 32, short
of the 14 % each way that the drift budget asks; that is pending with the corner work.

The first ring, whose band code also switched current, gave 341.8, 590.5 and 900.4 MHz at bands 0, 8 and 15
(DAC 32), 0.400 % a code, a locking range of 9.57 % of f0 centred 0.2 % below it, and 2.54 mW locked at
1.4 GHz in band 11. Bisected with 1.25 % resolution on the netlist before it, the one-sided locking range was
10.6 % of f0 at band 0 and 8.1 % at band 15.

The end-band bench (``make endbands``, ``benches/endbands.py``) loads every node as the top level does, with a
phase buffer, a stand-in for the sampler's track-and-hold input (a CMOS switch held on into 4.5 fF) and 6 fF
of wire, and starts the ring by the same kick. It runs bands 0, 8 and 15 at DAC 32 for 40, 32 and 26 ns and
takes f0 from the rising differential crossings after 12 ns, at the corner's temperature and at -40 and 125 C,
at the corner's process and supply.

.. list-table:: End-band bench at DAC 32, schematic, f0 at the corner's temperature / -40 C / 125 C (MHz)
   :header-rows: 1

   * - Figure
     - tt (1.8 V)
     - ss_hot (ss, 1.71 V)
     - ff_cold (ff, 1.89 V)
   * - band 15
     - 933.6 / 934.0 / 903.0
     - 728.2 / 740.8 / 728.2
     - 1175.7 / 1175.7 / 1112.8
   * - band 8
     - 539.9 / 531.5 / 534.8
     - 410.1 / 400.4 / 410.1
     - 705.9 / 705.9 / 693.1
   * - band 0
     - 363.7 / 356.4 / 362.8
     - 273.4 / 264.1 / 273.4
     - 481.9 / 481.9 / 480.0
   * - row endband_high, slowest band 15 (at least 700 MHz)
     - 903.0
     - 728.2
     - 1112.8
   * - row endband_low, fastest band 0 (at most 500 MHz)
     - 363.7
     - 273.4
     - 481.9
   * - f0 change from -40 to 125 C, band 0 / 8 / 15
     - +1.81 / +0.63 / -3.33 %
     - +3.52 / +2.42 / -1.70 %
     - -0.41 / -1.81 / -5.35 %
   * - row ring_drift, largest (at most 6 %)
     - 3.33 %
     - 3.52 %
     - 5.35 %

The bench runs the corner's own temperature once when it is -40 or 125 C. Band 15 keeps 4.0 % above 700 MHz
at ss and 125 C, and band 0 3.6 % below 500 MHz at ff and -40 C. The first ring, with the first bias, gave
884.7 / 726.4 / 1020.7 MHz at band 15 and 337.8 / 299.2 / 387.7 MHz at band 0 at the three corners' own
temperatures only. Before that, an end-band bench that loaded only o1p and o2n with the sampler's comparator
and put no top-level wire on the ring gave 920, 759 and 1055 MHz at band 15: equal loads on all four nodes
cost 3 to 4 % of f0.

.. list-table:: Corner check of the first netlist, schematic, kit corner headers made by hand
   :header-rows: 1

   * - Figure
     - ss, 1.71 V, 125 C, res and cap high
     - ff, 1.89 V, -40 C, res and cap low
   * - f0 at band 0, DAC 0 / 32
     - 264.2 / 303.7 MHz
     - 335.6 / 390.5 MHz
   * - f0 at band 8, DAC 0 / 32
     - 443.0 / 501.5 MHz
     - 586.2 / 676.8 MHz
   * - f0 at band 15, DAC 32 / 63
     - 741.6 / 789.3 MHz
     - 1029.3 / 1154.8 MHz
   * - one-sided locking range, band 8, DAC 32
     - 7.5 % (centre +1.3 %)
     - 10.6 % (centre -0.6 %)
   * - output low / mean, band 8, DAC 32
     - 0.16 / 0.94 V
     - 0.34 / 1.18 V

The ring starts at every code tried at both corners (bands 0, 8 and 15). At ss and band 15 the DAC adds
only 6.4 % from code 32 to 63, because the stage no longer speeds up in proportion to its current.
This is open. Tails with 8 um fingers in place of 5 um gave 6.6 %, so tail headroom is not the cause.

Failures met
------------

The first ring took its temperature slope from the bias. With the first bias rising by half from -40 to 125 C,
f0 at fixed codes rose 17.5 % at band 15 and 44.6 % at band 0 (design review case 21). With the corrected bias
at two slopes the band ends still pulled apart, band 0 by +3.9 to +7.7 % and band 15 by -5.2 to -9.0 % over
tt, ss_hot and ff_cold, because the band code also set the tail current and the slope follows the current
density. The band code now switches capacitance alone.

``mult=N`` on a kit MOSFET does not multiply the device with this kit in ngspice, because the kit
subcircuit passes mult only to its mismatch term. The first tails carried a tenth of their current.
Every multiple device now uses ``nf`` with the total width.

The plain pfet_01v8 needs about 0.95 V of gate drive before it conducts and gives 78 uA/um at
L=0.3, a quarter of the NMOS. Rings on it were slow and their pull-ups lost to the tails, so the
pull-ups and the latch PMOS moved to pfet_01v8_lvt at L=0.35.

With the pull-up wider than the latch PMOS, the first injection edges threw the ring into a
common-mode latch, stage 1 low on both outputs and stage 2 high on both. A variant without the NMOS
half of the latch found that latched state already at the DC operating point. The latch PMOS is now
wider than the pull-up and the latch is a full inverter pair.

Injection devices from each tail to ground added their average current when the clock arrived, and
the ring ran 12 % above its free-running frequency before it locked. The band search runs without
injection, so the input would have fallen outside the locking range. The two devices now share one
current source.

With vinj at 1.18 V the locking range ran from -15 % to +5 % of f0, and with 0.96 V from -9 % to +12 %.
The first ring's divider gave 1.01 V, where its range was centred at tt; the present ring's gives 1.08 V
(0.6 vdd). The offset depends on the resting current of the injection pair, so it must be checked at the
corners.

A balanced ring stayed at its metastable DC point in simulation at band 15, while other codes started
from rounding noise. The first fix made one latch NMOS of stage 1 10 % wide, so that the DC point was
unbalanced. That put a quadrature and duty error into the product netlist to serve the simulator. The
stages are identical again, and the benches start the ring by an initial condition on its nodes.

The first spacing figures took each node's mean as the plain average of the simulator's samples. The
steps are finer on the edges, so the mean was pulled towards the levels near the edges and the four
spacings of the symmetric ring read 89.4 to 90.8 degrees. A time-weighted mean over whole cycles
replaced it.

res_high_po is about 325 ohm per square in this kit, not 2 kohm, so the first injection bias
resistors came out at 9 kohm instead of 50 kohm and the divider drew 56 uA. The lengths were scaled up.

In the whole analog deck at ss_hot the ring first ran at 250 MHz in band 15, DAC 32, with its outputs
swinging only from 0.63 to 1.71 V, and band 0, DAC 0 did not oscillate. The ring was not the cause: with
device bypass on, ngspice settled the bias cell at a false operating point (vbn 0.574 V), and the tails were
starved until the bias recovered some 270 ns later. From a correct operating point the deck gives 760 MHz
at ss_hot in band 15, DAC 32 and 387 MHz at ff_cold in band 0, DAC 32, so bands 0 and 15 at DAC 32 reach
500 and 700 MHz at both corners. The benches run without bypass.
