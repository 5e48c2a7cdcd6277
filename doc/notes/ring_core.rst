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

The tail reference is built once. A band current of 12 fingers of W=1 L=1 from vbn, plus 1, 2, 4 and 8
switched fingers for the band code, flows through a PMOS diode whose half copy feeds the tail diode
(W=5, L=0.5). Each tail holds 9 copies of that diode and a 6-bit DAC of 0.48 um fingers switched onto
the tail. The DAC therefore scales with the band current and keeps the same percentage in every band.
The band code also switches binary MIM capacitors (6, 12, 24 and 48 fF) from each output to ground
through NMOS switches, in while their bit is low, next to a fixed 40 fF. Raising the band removes
capacitance and adds current together, so the steps are close to geometric.

The forwarded clock is injected at the tails. The stages sit 90 degrees apart, so their tail nodes
carry second harmonics in antiphase, and the device on the first tail is driven from inj_p and the
one on the second tail from inj_n. The two devices share one current source of 6 diode copies, so
injection steers that current between the tails and adds none on average. Each gate is AC-coupled by
a 200 fF MIM and held at vinj through 40 kohm. vinj comes from a res_high_po divider at 0.56 vdd.
It sets the resting current of the pair and with it where the locking range sits around f0.
Injection can later be held off by shorting both gates to vinj.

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
     - bias reference (NMOS diode W=4 L=1 at 20 uA)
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
     - 295.7 / 341.8 / 383.8 MHz
   * - f0 at band 8, DAC 0 / 32 / 63
     - 512.2 / 590.5 / 660.6 MHz
   * - f0 at band 15, DAC 0 / 32 / 63
     - 786.5 / 900.4 / 992.5 MHz
   * - band 15 over band 0 at DAC 32
     - 2.63
   * - DAC gain near code 32, band 8
     - 0.400 % per LSB
   * - locked input, band 8, DAC 32
     - 1065.7 to 1291.7 MHz
   * - one-sided locking range, band 8, DAC 32
     - 9.57 % of f0, 113.0 MHz of input
   * - lock centre against f0
     - -0.2 %
   * - output high / low / mean, band 8, DAC 32
     - 1.79 / 0.22 / 1.05 V
   * - o2p after o1p, differential crossings
     - 90.00 degrees
   * - spacing o1p to o2p, o2p to o1n, o1n to o2n, o2n to o1p
     - 90.01, 89.98, 89.99, 90.01 degrees
   * - ring supply power, free-running at band 8, DAC 32
     - 2.27 mW
   * - ring supply power, locked at 1.4 GHz in band 11, DAC 32
     - 2.54 mW

The symmetric ring runs within 0.35 % of the first netlist's f0 at every code in the table, and its locking
range at band 8 is the same to 0.2 %. Every code in the table starts from the kick. 700 MHz lies at band 11
near DAC 28 (710 MHz at DAC 32). With the first netlist every band from 0 to 15 started at DAC 0, 32 and 63,
and the bands stepped by 5.0 to 8.5 % at DAC 32, the smallest step (5.0 %) being the carry from band 7 to
band 8. Bisected with 1.25 % resolution on that netlist, the one-sided locking range was 10.6 % of f0 at
band 0 and 8.1 % at band 15.

The end-band bench (``make endbands``) loads every node as the top level does, with a phase buffer, a
stand-in for the sampler's track-and-hold input (a CMOS switch held on into 4.5 fF) and 6 fF of wire, and
starts the ring by the same kick.

.. list-table:: End-band bench, schematic, band 0 and band 15 at DAC 32
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot (ss, 1.71 V, 125 C)
     - ff_cold (ff, 1.89 V, -40 C)
   * - f0 at band 15 (row endband_high, at least 700 MHz)
     - 884.7 MHz
     - 726.4 MHz
     - 1020.7 MHz
   * - f0 at band 0 (row endband_low, at most 500 MHz)
     - 337.8 MHz
     - 299.2 MHz
     - 387.7 MHz

With the first netlist, whose end-band bench loaded only o1p and o2n with the sampler's comparator and put no
top-level wire on the ring, band 15 gave 920, 759 and 1055 MHz. Equal loads on all four nodes cost 3 to 4 % of
f0, and band 15 at ss_hot keeps 3.8 % above 700 MHz.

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
The divider now gives 1.01 V, where the range is centred at tt. The offset depends on the resting
current of the injection pair, so it must be checked at the corners.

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
