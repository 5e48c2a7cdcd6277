ring_core
=========

Design
------

ring_core is a two-stage differential ring. Each stage is a pair of inverters driven by the other stage, with a
cross-coupled inverter latch between its two outputs. The NMOS devices of a stage return to that stage's own
tail node, and the tail current sets the frequency. Stage 1 inverts the outputs of stage 2 and stage 2 copies
those of stage 1, so o2p follows o1p by a quarter period. The two stages are identical device for device, so
the netlist builds in no quadrature or duty error.

The pull-ups (8 um) and the latch PMOS (13 um) are pfet_01v8_lvt at L=0.35. The latch PMOS is wider than the
pull-up, so the common-mode gain of a stage stays under 1 and the ring cannot settle with one stage high and
the other low. The input pair (22 um) and the latch NMOS (11 um) are nfet_01v8_lvt at L=0.3. The low threshold
and the width hold the tail node up while the inputs cross, where it is lowest (headroom below).

The band code does what the specification's band does: it switches load capacitance and tail current
together. Each ring node carries binary MIM capacitors of 1, 2, 4 and 8 units (unit 2 x 2.6 um, 10 fF), in
while their bit is low, and the band reference current grows with the code. Capacitance alone gave steps from
4 % at band 0 to 11 % at band 15; current alone gives its largest steps at band 0. Together, with the current
growing by 1.7 times and the capacitance falling by about 1.7 times from band 0 to band 15, the steps lie
between 7.0 and 7.8 % at tt and reach 8.0 % at ss_hot.

An off capacitor's bottom plate is tied to its own ring node by a small NMOS gated by the band bit. The plate
then follows the node from about 0.4 to 1.8 V and no switch junction is forward-biased. Left floating, the
plates fell to -0.43 to -0.54 V each cycle.

The reference is built once. Four copies of the bias diode (W=4, L=1) and four narrow fingers (W=1.3, L=1)
carry the band-0 current, and the band code adds 1, 2, 4 and 8 narrow fingers through drain switches. The
narrow fingers' current rises about 20 % from -40 to 125 C at tt, against 4 % for the wide copies, so the
faster bands, whose f0 falls most with temperature at fixed current, gain the most current when hot. An lvt
PMOS diode (W=32, L=1) takes the sum and a quarter copy feeds the tail diode (W=10, L=0.5). The plain PMOS
diode needed 1.33 V at ss and -40 C and left the reference fingers in triode, with 27 % less current than hot.

Every current source is a copy of the tail diode with its gate on vtail and its source on vss, and none is
cascoded. Each tail has 8 fingers, the shared injection source 8, and each tail a 6-bit DAC of binary segments
of W=1.75, L=1. The DAC scales with the band current, so one code is about the same fraction of f0 in every
band. Each segment's switch sits in its drain, so the segment's source stays on vss and its current is set by
vtail; the switch is sized for a drop of tens of millivolts.

The forwarded clock is injected at the tails. The stages sit 90 degrees apart, so their tail nodes carry second
harmonics in antiphase, and the device on the first tail is driven from inj_p and the one on the second tail
from inj_n. Both injection devices (lvt, 16 um, L=0.3) share one current source, so injection steers that
current between the tails and adds none on average. Each gate is fed through a capacitive divider, a 50 fF MIM
from the input to the coupling node ci and a 12.5 fF MIM from ci to vss, which with the gate's own 38 fF or so
makes the gate swing about 0.7 V peak to peak around vinj (0.64 vdd), inside the supply. The input then loads
the receiver's buffer with about 25 fF, the load it is built for. A transmission gate passes ci to the
injection gate while inj_en is high.

While inj_en is low the pass gates are off, each gate is held at vinj by a transmission gate and a third
transmission gate shorts the two gates together, so no differential voltage reaches the pair. The coupling
nodes are not clamped: they keep swinging, biased through 40 kohm from vci, a divider of their own at the
level of vinj. The clock's common mode on ci therefore never reaches vinj, and ci keeps its bias, so raising
inj_en steps neither node.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inj_p, inj_n
     - in
     - CMOS-level forwarded clock from rx, to the injection gates of stage 1 and stage 2
   * - inj_en
     - in
     - high: injection on. Low: both gates held at vinj, the ring runs free
   * - band3 .. band0
     - in
     - band code, higher is faster
   * - dac5 .. dac0
     - in
     - tracking DAC, higher is faster, code 32 at reset
   * - vbn
     - in
     - bias reference (NMOS diode W=4 L=1 at 21.5 uA, tt)
   * - o1p, o2p, o1n, o2n
     - out
     - phases 0, 90, 180 and 270 degrees
   * - vdd, vss
     - supply
     -

Floorplan and wire loads
------------------------

The drawn cell is planned as two stage columns mirrored about a centre line, about 130 um by 90 um. Each
column holds its stage's PMOS and NMOS rows, the tail and its DAC row below them and the band banks of its two
nodes on the outer side, each a 4 x 4 array of unit capacitors with one dummy. The tail diode, the injection
pair with its source, the hold gates and the coupling capacitors sit on the centre line, the band reference and
the two dividers above them. Routes are counted at 0.2 fF/um, one capacitor per net longer than 10 um under
``* wire loads``. The switches' junctions are in their devices' ad and pd.

.. list-table:: Estimated routes (schematic wire loads)
   :header-rows: 1

   * - Net
     - Route
     - Length
     - Load
   * - o1p, o1n, o2p, o2n
     - own drains and latch gates, across to the other stage's inputs, along the node's band bank, and the
       bank's bottom plates (about 2 fF)
     - 55 um
     - 13 fF each
   * - t1, t2
     - stage sources, down to the tail, its DAC row and the injection device
     - 45 um
     - 9 fF
   * - vtail
     - tail diode at the centre, both tails, both DAC rows and the injection source
     - 80 um
     - 16 fF
   * - si
     - the two injection devices and their source
     - 20 um
     - 4 fF
   * - gi1, gi2 / ci1, ci2
     - pass gate to the injection device / divider capacitors, pass gate and bias resistor
     - 15 um
     - 3 fF each
   * - vinj, vci
     - divider to both sides
     - 40 um
     - 8 fF each
   * - vbpr
     - reference PMOS pair
     - 15 um
     - 3 fF
   * - band0 to band3, bandb0 to bandb3
     - port or inverter to the reference switches and all four banks
     - 70 / 60 um
     - 14 / 12 fF
   * - dac0 to dac5, inj_en, inj_enb
     - to both stages' switches
     - 30 / 40 um
     - 6 / 8 fF

inj_p and inj_n carry their wire load in rx, which drives them. vbn's route across the IP is counted once, in
bias, which owns it. The fixed 40 fF capacitors of the first ring, which stood in for layout, are gone.

Bench
-----

``benches/ring.py`` (``make ring``) runs the ring with the real bias and rx. The forwarded clock comes from a
50 ohm source per side, a 0.6 V open-circuit pulse with 60 ps edges, the two sides in antiphase. Each ring
output carries an inverter of 2/1 um at L=0.15, 10 fF of wire, and a track-and-hold input like the sampler's,
a CMOS switch opened by sclk into 4.5 fF, so the locking range is taken with hold capacitors switching at the
injection rate. sclk also drives an inverter. The ring has its own supply source for the power figure.
``RING_TEMP`` runs the corner at another temperature.

Because the ring is symmetric, its DC operating point is the balanced metastable state. Every bench that
contains the ring starts it with a small differential initial condition on stage 1 (``.ic`` o1p at 0.55 vdd,
o1n at 0.45 vdd, o2p and o2n at vdd/2).

Free-running frequencies are taken from 75 ns runs after the first 30 ns, since the ring settles to 0.2 % in
10 to 15 cycles after the kick. The bench runs every band at DAC 32, DAC 0 and 63 at bands 0, 8 and 15, and
DAC 28 and 36 at band 8. The lowest voltage on every current source's drain (both tails, the injection source
and the DAC segments that are on) is read at band 15, DAC 63 and DAC 32 and at band 8, DAC 32. A lock run lasts
120 output cycles and counts as locked when the output phase moves less than 10 degrees over the last 30. Each
edge of the locking range at band 8, DAC 32 is bisected six times inside 25 % of twice f0. The power run locks
at 1.4 GHz in the band whose f0 lies nearest 700 MHz and reads the injection gates' extremes there.

The held check runs that band at DAC 32 with inj_en low for 160 ns, once with the clock stopped and once at
1.4 GHz, with the track-and-hold switches held on, so that only the ring's own held injection acts. From 60 ns
on it compares the mean frequency and the spread of the cycle frequencies about a quadratic trend, which
holds the ring's own settling. A third run repeats the clocked case with the track-and-hold switching.

.. list-table:: Printed figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``f0_bB_dD_mhz``
     - free-running frequency at band B and DAC D (every band at 32, bands 0, 8 and 15 at 0 and 63)
   * - ``step_bB_pct``, ``step_max_pct``, ``step_min_pct``, ``band_ratio_d32``
     - step from band B to B+1 at DAC 32, the largest and smallest, band 15 over band 0
   * - ``reach_down_bB_pct``, ``reach_up_bB_pct``, ``lsb_down_bB_pct``, ``lsb_up_bB_pct``
     - DAC reach from code 32 to 0 and 63, and the mean step of each half, in % of f0 at code 32
   * - ``dac_gain_b8_pct``
     - f0 change from DAC 28 to 36 over 8 codes, band 8
   * - ``headroom_bB_dD_v``, ``headroom_bB_dD_node``, ``headroom_bB_dD_{t1,t2,si}_v``
     - lowest current-source drain voltage and its node
   * - ``swing_b8_d32_v``, ``high_b8_d32_v``, ``low_b8_d32_v``, ``mean_b8_d32_v``, ``quad_b8_d32_deg``
     - o1p levels and the o1p to o2p delay, band 8, DAC 32
   * - ``spacing_..._deg``, ``spacing_error_deg``
     - delay between the four nodes' rising crossings of their own means, and the largest error
   * - ``lock_fin_low_mhz``, ``lock_fin_high_mhz``, ``lock_range_b8_d32_pct``, ``lock_centre_offset_pct``
     - locked input span, one-sided locking range over f0 and the span's middle against f0
   * - ``ring_power_band``, ``ring_power_locked``, ``ring_power_mw``, ``inj_gate_max_v``, ``inj_gate_min_v``
     - band of the 1.4 GHz run, its lock verdict, ring power and the injection gates' extremes
   * - ``held_shift_pct``, ``held_beat_running_pct``, ``held_beat_stopped_pct``
     - held ring at 1.4 GHz against the stopped clock: mean shift and cycle spread
   * - ``held_sampled_shift_pct``, ``held_sampled_beat_pct``
     - the same with the track-and-hold switching
   * - ``cpu_s``
     - CPU time of the simulations

Results
-------

.. list-table:: Ring bench at tt, 27 C, 1.8 V (schematic, ``make ring`` with 60 ns free runs, 1070 s of CPU, coupling divider of two 8 x 8 um capacitors)
   :header-rows: 1

   * - Figure
     - Value
   * - f0 at band 0, DAC 0 / 32 / 63
     - 296.4 / 367.4 / 432.9 MHz
   * - f0 at band 8, DAC 0 / 32 / 63
     - 519.4 / 637.9 / 745.6 MHz
   * - f0 at band 15, DAC 0 / 32 / 63
     - 870.1 / 1052.5 / 1210.9 MHz
   * - band steps at DAC 32, band 0 to 15
     - 7.36, 7.19, 7.17, 7.08, 7.08, 7.03, 7.07, 7.14, 7.15, 7.21, 7.27, 7.50, 7.46, 7.67, 7.66 %
   * - band 15 over band 0 at DAC 32
     - 2.87
   * - DAC reach from code 32, bands 0 / 8 / 15
     - -19.3 / -18.6 / -17.3 % and +17.8 / +16.9 / +15.0 %
   * - mean DAC step below / above code 32, bands 0 / 8 / 15
     - 0.60 / 0.58 / 0.54 % and 0.58 / 0.54 / 0.49 %
   * - lowest current-source drain, band 15 DAC 63 / band 15 DAC 32 / band 8 DAC 32
     - 0.305 V (nd12) / 0.358 V (si) / 0.387 V (si)
   * - o1p high / low / mean, band 8, DAC 32
     - 1.77 / 0.47 / 1.10 V
   * - node spacings, o1p to o2p to o1n to o2n to o1p
     - 90.01, 89.98, 89.98, 90.02 degrees
   * - locked input, band 8, DAC 32
     - 1151.2 to 1370.4 MHz
   * - one-sided locking range, band 8, DAC 32 / centre against f0
     - 8.59 % / -1.17 %
   * - ring power, locked at 1.4 GHz in band 9 / free-running at band 8
     - 2.83 / 2.73 mW
   * - injection gates locked at 1.4 GHz, lowest / highest
     - 0.89 / 1.48 V
   * - held at 1.4 GHz in band 9 (678.1 MHz), inj_en low: mean shift / cycle spread (stopped clock 0.003 %)
     - -0.016 % / 0.018 %
   * - held gate difference, peak to peak
     - 23 mV (the tails' second harmonic through the devices' own capacitance, also with the clock stopped)
   * - the same with the track-and-hold switching at 1.4 GHz
     - +1.42 % / 0.74 %

The end-band loads of the end-band bench (phase buffer, strongarm clock, a track-and-hold held on, 6 fF of
top-level wire) give somewhat higher frequencies. The table below comes from scratch decks with those loads,
the netlist before the divider's last change (which moves f0 at rest by under 0.1 %) and the present bias,
inj_en high, no clock, f0 from 12 to 30 ns (schematic).

.. list-table:: Corners and temperatures, DAC 32 unless given (schematic, scratch decks with the end-band loads)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot (ss, 1.71 V, 125 C)
     - ff_cold (ff, 1.89 V, -40 C)
   * - f0 at band 0, DAC 0 / 32 / 63 (MHz)
     - 302.3 / 375.2 / 443.1
     - 243.9 / 304.9 / 361.2
     - 383.5 / 475.1 / 560.1
   * - f0 at band 8, DAC 0 / 32 / 63 (MHz)
     - 531.6 / 653.8 / 764.4
     - 438.6 / 542.2 / 635.6
     - 658.4 / 807.0 / 942.3
   * - f0 at band 15, DAC 0 / 32 / 63 (MHz)
     - 897.7 / 1086.0 / 1248.6
     - 759.3 / 916.8 / 1047.3
     - 1071.3 / 1295.5 / 1493.0
   * - band 15 over band 0
     - 2.89
     - 3.01
     - 2.73
   * - DAC reach down, bands 0 / 8 / 15 (%)
     - -19.4 / -18.7 / -17.3
     - -20.0 / -19.1 / -17.2
     - -19.3 / -18.4 / -17.3
   * - DAC reach up, bands 0 / 8 / 15 (%)
     - +18.1 / +16.9 / +15.0
     - +18.5 / +17.2 / +14.2
     - +17.9 / +16.8 / +15.3
   * - f0 change from -40 to 125 C, bands 0 / 8 / 15 (%)
     - +2.5 / +0.5 / -4.9
     - +2.5 / +1.5 / -4.0
     - +2.3 / -0.5 / -5.4
   * - band 15 slowest / band 0 fastest of -40, 27 and 125 C (MHz)
     - 1050.3 / 380.8
     - 916.8 / 304.9
     - 1225.3 / 485.9
   * - the same with the ring nodes' wire load doubled (MHz)
     - 1012.1 / 361.3 (27 C)
     - 857.6 / 294.3
     - 1149.3 / 466.9

Band steps in these decks run from 7.05 to 7.81 % at tt. Band 15 keeps 31 % above 700 MHz at ss_hot and
23 % with the ring nodes' wire load doubled; band 0 keeps 2.8 % below 500 MHz at ff and 125 C and 6.6 % with
the load doubled. The highest f0 over the codes and corners, 1493 MHz at ff_cold, band 15, DAC 63, lies above
the 1.4 GHz that the logic clock's constraint assumes.

.. list-table:: Lowest current-source drain at ss, 1.71 V (V, scratch decks, free-running)
   :header-rows: 1

   * - Code
     - -40 C: t1 / si / DAC
     - 125 C: t1 / si / DAC
   * - band 0, DAC 32
     - 0.375 / 0.338 / 0.360
     - 0.432 / 0.380 / 0.406
   * - band 8, DAC 32
     - 0.323 / 0.307 / 0.306
     - 0.353 / 0.330 / 0.322
   * - band 15, DAC 32
     - 0.305 / 0.291 / 0.286
     - 0.299 / 0.293 / 0.266
   * - band 15, DAC 63
     - 0.265 / 0.277 / 0.246
     - 0.238 / 0.260 / 0.210

.. list-table:: Locking range at band 8, DAC 32, injection gates and held check over corners (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - one-sided locking range, 8 x 8 um divider (``make ring``)
     - 8.59 % (centre -1.17 %)
     - 6.45 % (centre -0.98 %)
     - 9.77 % (centre -1.95 %)
   * - one-sided locking range, present divider (the bench's lock runs in a scratch deck)
     -
     - 7.03 % (centre -0.78 %, 973.9 to 1122.4 MHz)
     -
   * - injection gates locked at 1.4 GHz near 700 MHz, present divider (V)
     - 0.82 to 1.52
     -
     - 0.87 to 1.60 (0.87 to 1.56 at 125 C)
   * - held at 1.4 GHz, inj_en low: mean shift / cycle spread
     - -0.016 / 0.018 % (both dividers)
     - -0.042 / 0.024 %
     - -0.001 / 0.028 %
   * - the same with the track-and-hold switching
     - +1.42 / 0.74 %
     - +2.16 / 0.52 %
     - +1.06 / 0.73 %
   * - ring bench CPU time
     - 1070 s
     - 1153 s
     - 1311 s

The ss_hot and ff_cold columns of ``make ring`` use 75 ns free runs. At ss_hot the bench's band steps run from
7.34 to 8.03 % (ratio 2.99) and at ff_cold from 6.70 to 7.17 % (ratio 2.72), the lowest current-source drain
at band 15, DAC 32 is 0.269 V at ss_hot (nd25) and 0.421 V at ff_cold, and the DAC reaches +14.2 % at band 15,
ss_hot. The range lies a little below f0 at every corner. The locking range at the other bands was not
bisected; at ss_hot, band 11 (678 MHz, 1.4 GHz in) the ring locked 5 % below f0 and not 5 % above it.

With inj_en low and the clock running, the ring's own injection leaves the held ring within 0.05 % of its
frequency with the clock stopped. A track-and-hold that switches 4.5 fF on every node at the injection rate
pulls it by 1 to 2 % near zero detuning. That pull belongs to the sampler's hold capacitors, not to the held
injection, and the zero-detuning count sees it.

Open against the plan: the steps reach 8.0 % at ss_hot against 7.8 %, and the tuning ratio is 2.7 to 3.0, not
3.1, because with binary capacitor and current segments the log of f0 is convex in the code, so the first and
last steps exceed the mean (at a ratio of 3.1 the largest step would be about 8.2 %). The end-band rows hold
with margin all the same. The DAC's upper reach at band 15, ss_hot is 14.2 % against 14.5 %, while its mean
step below code 32 reaches 0.62 % at band 0, above the 0.47 % asked, since f0 follows the DAC current more
closely at band 0 than at band 15. At ss, 1.71 V the current sources keep 0.3 V at DAC 32 down to band 8 but
fall to 0.27 to 0.29 V at band 15 and to 0.21 V at DAC 63. The highest f0, 1493 MHz at ff_cold, band 15, DAC
63, exceeds 1.4 GHz: with band 15 at about 900 MHz at ss_hot for the drawing margin, a corner spread of 1.4 and
the DAC's 15 % reach, no code map keeps f0 under 1.4 GHz at ff_cold.



Failures met
------------

The first ring took its temperature slope from the bias. With the first bias rising by half from -40 to 125 C,
f0 at fixed codes rose 17.5 % at band 15 and 44.6 % at band 0 (design review case 21). The bias now rises a
few percent.

The band code of the first corrected ring switched capacitance alone, so the steps ran from 4 to 11 %. With
current segments added, f0 at fixed codes fell 12 to 17 % at band 15 from -40 to 125 C while band 0 moved 3 %.
Runs with the band current held equal showed that the slope follows the node capacitance, not the current
density: with the band capacitors cut to a tenth every band fell about 9.5 %, and with equal current band 0
rose 1.3 % and band 15 fell 9.6 %. Two parts of the first redesign made band 15 worse, 200 fF capacitors on the
tails (8.7 % without them against 12 %) and PMOS of 12 and 20 um (5.8 % at 6 and 10 um). Narrow reference
fingers, whose current rises with temperature, carry the band segments, and the bias's slope was raised from
3.5 to 6 %.

The first band reference used W=1, L=1 fingers copied from the bias's W=4 diode. Their threshold differs from
the diode's, so they carried 30 % less current than expected at ss and -40 C, and a plain PMOS diode above them
left them in triode there. The fixed part now uses copies of the diode, the PMOS diode is lvt, and the narrow
fingers' temperature slope is used on purpose.

``mult=N`` on a kit MOSFET does not multiply the device with this kit in ngspice, because the kit subcircuit
passes mult only to its mismatch term. Every multiple device uses ``nf`` with the total width.

The plain pfet_01v8 needs about 0.95 V of gate drive before it conducts and gives 78 uA/um at L=0.3, a quarter
of the NMOS. The pull-ups and the latch PMOS are pfet_01v8_lvt at L=0.35, the shortest that the kit's lvt PMOS
models accept.

With the pull-up wider than the latch PMOS, the first injection edges threw the ring into a common-mode latch.
The latch PMOS stays wider than the pull-up.

Injection devices from each tail to ground added their average current when the clock arrived, and the ring
ran 12 % above its free-running frequency before it locked. The two devices share one current source.

The first cut of inj_en put pass gates between a 200 fF coupling capacitor and each gate and PMOS shunts to
vinj. Held at 1.4 GHz, band 12, the gates still swung 66 mV, the coupling nodes went to -0.41 V and the ring
ran at 716.6 MHz against 722.0 MHz with the clock stopped, 709.9 to 720.2 MHz cycle to cycle. Three faults
were found in turn. An NMOS alone could not hold a gate at vinj (1.15 V), so the held gates floated up to
1.42 V and the held ring ran 10 % faster than the enabled one at rest. Shorting and clamping the coupling nodes
kept the clock's instantaneous charge, which stepped a gate by up to 0.5 V when inj_en rose, and it sent the
clock's common mode through the bias resistors into vinj, whose mean fell 49 mV and moved the injection
source's current (held shift -0.65 %, spread 0.64 %). The gates are now held by transmission gates and
shorted together, and the coupling nodes swing freely on their own bias.

The injection gates of the first ring swung 0.36 to 2.18 V at ff, 1.89 V, because 200 fF drove a gate biased at
0.6 vdd. The capacitive divider halves the swing. Its first version, two 8 x 8 um MIM capacitors, loaded each
receiver output with about 70 fF: inj_p rose in 183 ps, its duty fell to 46 % and sclk ran 72 ps ahead of it,
and the gate swing of 0.4 V peak to peak at ss_hot left the locking range at band 8 at 6.45 %. The divider
now has 50 and 12.5 fF.

The tails of the first ring fell to 0.08 V at ss and the injection source sat at 62 to 80 mV. The tail's lowest
point comes as the stage's inputs cross: it lies one NMOS gate-source voltage below the crossing, and the low
output follows it through the latch NMOS. Lvt input and latch devices, wider input devices and a stronger
pull-up raise it, and vinj at 0.64 vdd puts the injection source above 0.3 V. Tail capacitors held the dip at
band 15 but cost temperature slope and were dropped.

A balanced ring stays at its metastable DC point in simulation, and the first fix, one latch NMOS 10 % wide,
put a quadrature and duty error into the product netlist. The stages are identical, and the benches start the
ring by an initial condition on its nodes.

The first spacing figures took each node's mean as the plain average of the simulator's samples, which are
finer on the edges. A time-weighted mean over whole cycles replaced it.

res_high_po is about 350 ohm per square in this kit with its contacts, not 2 kohm, so the first injection bias
resistors came out at 9 kohm instead of 50 kohm. The lengths were scaled up.

With device bypass on, ngspice settled the bias cell at a false operating point at ss_hot (vbn 0.574 V) and the
tails were starved for 270 ns. The benches run without bypass.

The redesigned ring's f0 keeps moving for 20 to 40 ns after a start or a code step. After a DAC step it first
overshoots by 4 % for four codes and 7 % for twelve, because the DAC switches kick vtail and the tail reference
recovers over about 20 ns. The end-band bench read bands 10 to 15 still moving 0.2 to 0.42 % over its measured
cycles, so nine of its ten rows came out unmeasured. The bench now runs each unsettled free run again with 20
settling edges, and the loop and sampler benches wait 15 to 25 ns after a step. The ring itself is not yet
mended: a stiffer tail reference is the fix, and the logic's count windows, which start about 35 ns after a
code change, must see a settled ring.
