ring_core
=========

Design
------

ring_core is a two-stage differential ring. Each stage is a pair of inverters driven by the other
stage, with a cross-coupled inverter latch between its two outputs. The NMOS devices of a stage
return to that stage's own tail node, and the tail current sets the frequency. Stage 1 inverts the
outputs of stage 2 and stage 2 copies those of stage 1, so o2p follows o1p by a quarter period. The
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
Each ring output and sclk carries an inverter of 2/1 um at L=0.15 and 10 fF, which stand for the
phase buffer input and its wire. The ring has its own supply source for the power figure.

Free-running frequencies are taken with the source held at 0 V, from 60 ns runs after the first 20 ns.
A lock run lasts 120 output cycles. It counts as locked when the output phase (o1p against o1n,
rising) against the input (ckin_p against ckin_n, rising) moves less than 10 degrees over the last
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

.. list-table:: Results at tt, 27 C, 1.8 V (schematic, benches/ring.py)
   :header-rows: 1

   * - Figure
     - Value
   * - f0 at band 0, DAC 0 / 32 / 63
     - 295.5 / 341.6 / 383.5 MHz
   * - f0 at band 8, DAC 0 / 32 / 63
     - 511.4 / 589.5 / 659.2 MHz
   * - f0 at band 15, DAC 0 / 32 / 63
     - 784.7 / 897.9 / 989.2 MHz
   * - band 15 over band 0 at DAC 32
     - 2.63
   * - DAC gain near code 32, band 8
     - 0.398 % per LSB
   * - locked input, band 8, DAC 32
     - 1063.9 to 1289.5 MHz
   * - one-sided locking range, band 8, DAC 32
     - 9.57 % of f0, 112.8 MHz of input
   * - lock centre against f0
     - -0.2 %
   * - output high / low / mean, band 8, DAC 32
     - 1.79 / 0.22 / 1.05 V
   * - o2p after o1p
     - 89.98 degrees
   * - ring supply power, locked at 1.4 GHz in band 11, DAC 32
     - 2.59 mW

700 MHz lies at band 11 near DAC 28 (710 MHz at DAC 32). Every band from 0 to 15 starts from the DC
operating point at DAC 0, 32 and 63, and the bands step by 5.0 to 8.5 % at DAC 32. The smallest step
(5.0 %) is the carry from band 7 to band 8. Bisected with 1.25 % resolution, the one-sided locking
range is 10.6 % of f0 at band 0 and 8.1 % at band 15.

.. list-table:: Corner check, schematic, kit corner headers made by hand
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
from rounding noise. One latch NMOS of stage 1 is 10 % wide, so the DC point is unbalanced. This moves
the quadrature by well under a degree.

res_high_po is about 325 ohm per square in this kit, not 2 kohm, so the first injection bias
resistors came out at 9 kohm instead of 50 kohm and the divider drew 56 uA. The lengths were scaled up.

In the whole analog deck at ss_hot the ring first ran at 250 MHz in band 15, DAC 32, with its outputs
swinging only from 0.63 to 1.71 V, and band 0, DAC 0 did not oscillate. The ring was not the cause: with
device bypass on, ngspice settled the bias cell at a false operating point (vbn 0.574 V), and the tails were
starved until the bias recovered some 270 ns later. From a correct operating point the deck gives 760 MHz
at ss_hot in band 15, DAC 32 and 387 MHz at ff_cold in band 0, DAC 32, so bands 0 and 15 at DAC 32 reach
500 and 700 MHz at both corners. The benches run without bypass.
