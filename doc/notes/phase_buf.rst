phase_buf
=========

Design
------

Each buffer reads one ring pair (ph0 takes o1p against o1n, ph180 the same pair swapped) and switches at
its crossing. The first stage is an nmos pair with a mirror load and a tail current source, biased locally
by a long, weak pfet into a diode that the tail mirrors, so the buffer needs no bias port. The pair
steers a fixed current, so its output a changes state when inp and inn cross, whatever the ring's common
mode and swing. The pair is of low-threshold devices to keep the tail in saturation at ss, -40 °C, where the
ring's crossing sits near 0.97 V. One gate (1.68/0.15 um) loads each input. That is twice the first size,
since this stage sets most of the buffer's delay mismatch, and still about 1.8 fF, since every ring node now
drives two buffers.

a swings from the tail node to vdd. It rises fast through the mirror and falls more slowly through the pair,
so the restoring inverter after it has a high threshold (0.84/1.6 um), which evens out the two delays.
The inverter chain then has four stages, and the output has the polarity of inp.

The trims act on the two middle stages, each of which has one deliberately slow edge. The falling-edge stage
pulls n2 down through a weak nfet (1.2 um) and up through a strong pfet (6 um). A bank of pfet capacitors to
the td bits loads n2, and a unit only conducts while its bit is low and n2 is above about 1 V. Each code
therefore adds or removes a fixed charge on the slow falling edge, which moves the falling output edge in
equal steps. The rising-edge stage does the same on n3 with the tu bits and the rising output edge. Since a
pfet unit is off below about 1 V, the fast edge of each stage crosses the next threshold before the bank
loads it.

Ports
-----

============ ===== ===========================================================================
Port         Dir   Function
============ ===== ===========================================================================
inp, inn     in    ring pair; the output follows inp
out          out   buffered phase, four sampler clock inputs and 20 fF of wire
tu4..tu0     in    rising-edge trim, binary weighted, 16 at the centre
td4..td0     in    falling-edge trim, binary weighted, 16 at the centre
vdd, vss           supply
============ ===== ===========================================================================

A higher code removes capacitance and makes its edge earlier, as a stronger pull-up or pull-down would.

Results
-------

Duties in lock come from the end-band bench (``signoff sim signoff/beiquad.toml endbands``), which locks the
schematic ring with its real loads at 1.4 GHz at DAC 63 and reads the four buffered phases at mid codes
(row duty_untrimmed, at most 4 %). The four phases agree within 0.1 %.

.. list-table:: Buffered duty in lock at mid codes, end-band bench, run of f69f32f, schematic
   :header-rows: 1

   * - Corner
     - Own temperature
     - -40 °C
     - 125 °C
     - duty_untrimmed_max_pct
   * - tt
     - 50.54 %
     - 50.17 %
     - 51.17 %
     - 1.17
   * - ss_hot
     - as 125 °C
     - 49.23 %
     - 50.27 %
     - 0.84
   * - ff_cold
     - as -40 °C
     - 50.71 %
     - 52.05 %
     - 2.05

The ring pair itself crosses at 50.00 % in these runs, at 0.97 V (ss_hot) to 1.30 V (ff_cold). The bench's
CPU was about 260 s at tt, of which 19 s is the extra locked run at 27 °C, and 222 s at ff_cold.

The block bench (benches/phase_buf.sp, ``signoff sim benches/design.toml phase_buf``) drives the buffer with
ring pairs made as 700 MHz sines (about the ring's 5 V/ns differential edge in lock) and reads delay, duty,
both trims from code 0 to 31, the input capacitance as the charge into inp over its rising half cycle over the
swing, and the duty with the common mode moved by -0.2 and +0.1 V and with the swing halved.

.. list-table:: benches/phase_buf.sp, 700 MHz, run of f69f32f, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - delay, rising / falling
     - 390 / 400 ps
     - 519 / 534 ps
     - 300 / 304 ps
   * - duty at codes 16, 16
     - 50.71 %
     - 51.01 %
     - 50.24 %
   * - duty, common mode -0.2 / +0.1 V, half swing
     - 50.14 / 50.92 / 50.25 %
     - 50.06 / 51.25 / 50.68 %
     - 49.88 / 50.48 / 49.76 %
   * - step a code, tu / td
     - 0.636 / 0.631°
     - 0.962 / 0.965°
     - 0.466 / 0.460°
   * - range, code 0 to 31, tu / td
     - 19.7 / 19.6°
     - 29.8 / 29.9°
     - 14.4 / 14.3°
   * - other edge moved a code, by tu / td
     - 0.56 / 1.00 ps
     - 0.92 / 1.39 ps
     - 0.32 / 0.72 ps
   * - input capacitance
     - 1.76 fF
     - 1.79 fF
     - 1.71 fF
   * - power, one buffer with its load
     - 0.65 mW
     - 0.58 mW
     - 0.75 mW
   * - CPU of the bench
     - 167 s
     - 132 s
     - 145 s

A code on one edge moves the duty by 0.13 to 0.27 % over the corners against the 0.6 % budget, and the 1°
step and the 13° range hold at the slowest and the fastest corner. Scratch runs of the same bench and
schematic at the other temperature extremes (tt at -40 and 125 °C, ss at -40 °C, ff at 125 °C) read steps
of 0.51 to 0.81° and ranges of 15.7 to 25.2°, inside those. The sine inputs read 0.2 % above the locked
ring at tt. The corners spread wider in lock (49.2 to 52.1 %) than here, where the ring pair does not change
with the corner.

The loop bench at tt (run of f69f32f, its open-loop decks one at a time) ran its open-loop stages with these
buffers: band 10, zero detuning at DAC 35.41, phase index 25 and a transition gap of 64 indices. Its closed
loop had not ended when the bench reached its 45 minutes of wall time, so loop.locked was not read in that run.

Failures met
------------

The first buffer on this ring was a single-ended inverter chain. Its first inverter switched at a fixed
threshold, while the ring's pair swings from 0.5 to 1.78 V about a crossing that moves with the corner, so the
untrimmed duties in lock lay between 57 and 77 %, beyond what the trim could absorb. Reading the crossing of
the pair removes that error at its source.

A complementary self-biased pair (nmos and pmos pairs on both inputs, the tails driven from the reference
side) was tried first, because it needs no bias. It followed the crossing at the ring's own levels at tt, but
its duty moved by 3.7 % for 0.2 V of common mode in the block bench. The shift lay in the stage itself: with
the common mode 0.2 V lower its output fell 55 ps earlier after the crossing while its rise held. In lock the
duties spread from 43.9 % (ss_hot, 125 °C) to 50.5 % (ff_cold, -40 °C), following the ring's crossing
voltage from 0.97 to 1.30 V. With standard-threshold devices it failed to switch at ss, -40 °C on the raised
common mode and on the smaller swing, since four devices stack across 1.71 V. Resizing its pairs and tails
changed the spread by less than 0.5 %. An nmos pair with a current-source tail holds the current fixed over
the common mode, and its first version moved by 1.3 % over the same 0.3 V of common mode.

With the first stage fixed, the remaining error was a constant skew. a falls through the pair more slowly than
it rises through the mirror, and the buffer's duty sat at 54.4 % at tt in the block bench. A restoring
inverter with a higher threshold balances the two delays. In lock the slow corner still reads lowest and the
fast one highest (49.2 % at ss_hot, -40 °C against 52.1 % at ff_cold, 125 °C).

Mismatch was measured with the kit's mismatch models switched on in the block bench's buffer (eight
buffers a run on the same ring pair at tt, scratch runs, seeds 1 to 3). With the first stage at 0.84 um pairs
and 1.5 um mirror devices, 24 buffers gave a standard deviation of 13.9 ps (3.5° of 700 MHz) in the rising
delay and 1.44 % in duty. Three standard deviations (10.5°) pass the 7.2° that the trim reaches either side of
its middle at ff_cold. Doubling the
weak nfets of the trim stages in both width and length left it unchanged (18.2 ps over 16 buffers), while
doubling the first stage and the restoring inverter halved it. The buffer as built (restoring pfet cut from
2.3 to 1.6 um to centre the duty) gives 6.3 ps (1.6°) and 0.68 % over 24 buffers, so three standard
deviations come to 4.8°.

The trim unit sets the step at the slow corner and the range at the fast one, which differ by a factor of
about two. A 0.7 um unit gave 1.13° a code at ss_hot, above the 1° step. At 0.58 um the step stays under 1° at
ss_hot while 31 codes still span more than 13° at ff_cold.

A binary-weighted strength trim was the first plan for the trims. Delay goes as one over strength, so its
steps differed by about 4 to 1 from the lowest code to the highest, which breaks the step budget. The banks of
capacitors on slow edges give steps that are equal by construction.

The first banks used nfet capacitors, and the stage that drives the fast edge was only about as strong as the
weak one. tu then moved the falling edge by 58 % of its own step and td the rising edge by 62 %. Changing to
pfet units, which stay off below about 1 V, and making the fast-edge pfets three to four times stronger than the weak
nfets brought the cross term down to about a quarter. The fast-edge pfets are now 6 um, and at tt tu moves the
falling edge by 22 % of its step and td the rising edge by 40 %. The logic trims duty first and spacing after,
and both searches see the same cross term.

The kit's mult parameter does not multiply a device here. The sky130 subcircuit uses it only in its mismatch
term, so mult=8 behaves as one device. Every multiplied device carries both mult and m.
