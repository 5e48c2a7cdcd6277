ring_core
=========

Design
------

ring_core is a two-stage differential ring. Each stage is a pair of inverters driven by the other stage, with a
cross-coupled inverter latch between its two outputs. The NMOS devices of a stage return to that stage's own
tail node, and the tail current sets the frequency. Stage 1 inverts the outputs of stage 2 and stage 2 copies
those of stage 1, so o2p follows o1p by a quarter period. The two stages are identical device for device, so
the netlist builds in no quadrature or duty error.

The pull-ups (12 um) and the latch PMOS (19 um) are pfet_01v8_lvt at L=0.35. The latch PMOS is wider than the
pull-up, so the common-mode gain of a stage stays under 1 and the ring cannot settle with one stage high and
the other low. The input pair (26 um) and the latch NMOS (13 um) are nfet_01v8_lvt at L=0.3. The tail node is
lowest while the inputs cross. Strong pull-ups make the rising edge fast against the tail-limited falling one,
so the inputs cross high and the tail stays above 0.3 V at ss. The same pull-ups make f0 follow the tail
current more closely, which widens the DAC's reach and the locking range.

The band code does what the specification's band does: it switches load capacitance and tail current
together. Each ring node carries MIM capacitors of 1, 2, 4 and 8 units (unit about 11.5 fF, 2 um wide, bits
0, 1 and 2 drawn 20, 10 and 5 % longer than binary), in while their bit is low, and the band reference current
grows with the code. Capacitance alone gave steps from 4 % at band 0 to 11 % at band 15; current alone gives
its largest steps at band 0. Together the steps on the extracted ring lie between 5.7 and 7.6 % at ss_hot.

With binary segments, f0 is not exponential in the band code. If current and capacitance each change by a
factor r from band 0 to band 15, the end steps are about a(1 + 1/r) in logarithm, with a = (r - 1)/15, while
the middle steps are smaller. No step stays under 7.8 % once the band ratio, r squared, passes about 2.93,
even with the two balanced, and weights other than binary gain only about 0.1 %. The band ratio is therefore held
under 2.9 at ss_hot, where it is largest (2.57 on the extracted ring, 2.45 at tt and 2.32 at ff_cold).

An off capacitor's bottom plate is tied to its own ring node by a small NMOS gated by the band bit. The plate
then follows the node from about 0.4 to 1.8 V and no switch junction is forward-biased. Left floating, the
plates fell to -0.43 to -0.54 V each cycle.

The reference is built once. Four copies of the bias diode (W=4, L=1) and four narrow fingers (W=1.3, L=1)
carry the band-0 current, and the band code adds 1, 2, 4 and 8 narrow fingers of W=1.2 through drain switches.
The narrow fingers' current rises about 20 % from -40 to 125 C at tt, against 4 % for the wide copies, so the
faster bands, whose f0 falls most with temperature at fixed current, gain the most current when hot. An lvt
PMOS diode (W=32, L=1) takes the sum and a copy of 0.5 of it feeds the tail diode (W=20, L=0.5 in eight
fingers of 2.5 um, the width of the tails' fingers). The plain PMOS diode needed 1.33 V at ss and -40 C and left
the reference fingers in triode, with 27 % less current than hot. vtail drives about 2 pF of gates, and with a
diode of a quarter of the present width it settled over 20 to 40 ns after a start or a code step; the ring now
settles within 10 cycles at nearly every band.

Every NMOS current source is a copy of the tail diode with its gate on vtail and its source on vss, and none
is cascoded. Each tail has 68 fingers of 2.5 um, which carry the stage's current and half the injection current, and
a 6-bit DAC of units of W=2, L=1. The DAC scales with the band current, so one code is nearly the same fraction
of f0 in every band. f0 follows the current less than in proportion, as about the 0.6th power at band 15 and
hot and the 0.7th at band 0, so the reach above code 32 is smaller than below it and smallest at band 15, hot.
The lower four bits switch binary segments of 1, 2, 4 and 8 units. The upper two bits drive three equal
segments of 16 units as a thermometer code (segment 1 from code 16, segment 2 from 32, segment 3 from 48), so
no step switches more than 31 units: the carry from 31 to 32 turns segment 2 on and the lower 15 units off,
where binary segments swapped all 63. Each segment's switch sits in its drain, so the segment's source stays on
vss and its current is set by vtail; the switches are sized for a drop of about 10 mV. While its switch is
open, a segment takes its current from vdd through a dump NMOS, an eighth of the switch's width at L=0.5, so
its drain waits near the tail's level and a closing switch draws little charge from the tail.

Every DAC line is two gates deep, so the switches of a carry move within a few picoseconds of each other. The
first gate is an inverter (a NOR of dac4 and dac5 for segment 1, a NAND for segment 3) and drives the dump
devices; the second inverts it again and drives the switches, sized to their width.

The forwarded clock is injected at the tails. The stages sit 90 degrees apart, so their tail nodes carry second
harmonics in antiphase, and the device on the first tail is driven from inj_p and the one on the second tail
from inj_n. The two injection devices are a PMOS pair (lvt, 32 um, L=0.35) whose common source si is fed from
vdd by a PMOS copy of the band reference (2.0 of it), so injection steers that current between the tails and
adds none on average, and the tails' NMOS sources carry it on to vss. A PMOS stays in saturation while its drain
lies below its gate plus a threshold. The tails swing between about 0.35 and 0.98 V over the corners, so the
gates must sit near 0.6 to 1.05 V, and at a fixed bias the pair lost saturation at ff, 125 C while its source
left too little headroom at ss, -40 C. The gate bias vinj therefore comes from a replica: a PMOS like the
pair's devices at about their balanced current density, as a diode from a node about 0.42 V below vdd (a
res_high_po carrying one copy of the bias diode's current). si then sits near that node at every corner, and
the margin to saturation no longer depends on the PMOS threshold. The coupling nodes
are biased at vci from a second replica of the same kind.

Each gate is fed through a capacitive divider, a 60 fF MIM from the input to the coupling node ci and an 8 fF
MIM from ci to vss, with the coupling node's and the gate's own wiring and the pair's gate doing most of the
dividing. The gate swings 0.36 to 0.39 V peak to peak around vinj at tt (extracted), which switches the pair and keeps the
conducting device's gate high enough for saturation. The input then loads the receiver's buffer with about 45
fF. A transmission gate passes ci to the injection gate while inj_en is high.

While inj_en is low the pass gates are off, each gate is held at vinj by a transmission gate and a third
transmission gate shorts the two gates together, so no differential voltage reaches the pair. The coupling
nodes are not clamped: they keep swinging, biased through 40 kohm from vci. The clock's common mode on ci
therefore never reaches vinj, and ci keeps its bias, so raising inj_en steps neither node.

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
     - tracking DAC, higher is faster, except at the carries from 15 to 16 and from 31 to 32, where f0 falls
       slightly, code 32 at reset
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
   * - dac0 to dac5, dacb0 to dacb5, inj_en, inj_enb
     - to both stages' switches or dump devices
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

End-band bench
--------------

``benches/endbands.py`` (``signoff sim signoff/beiquad.toml endbands``) holds the ring's own rows. It simulates
the ring core as the configuration gives it, which is the extracted netlist once the layout key is set, with
the real bias and rx, a phase buffer at mid codes on every node, the sampler's clock loads on every phase and
a held track-and-hold switch on every node.

The free runs start by ``.ic`` and measure f0 over three cycles after ten settling edges, each run's step and
length following a run before it. At the corner's temperature they cover every band at DAC 32 and bands 0, 8
and 15 at DAC 0 and 63; at -40 and 125 C bands 0, 8 and 15. Band 15 at DAC 32 also runs with each ring node's
extracted wiring added once more and then with the margin load. Taking f0 as inversely proportional to the
node's capacitance, the doubled run gives the node capacitance, C = C_wire / (f / f_doubled - 1), and the margin
run adds 15 % of it to every node.

Two injection runs at -40 and 125 C lock the ring at 1.4 GHz at DAC 63 in the band nearest 700 MHz. They give
the headroom, the injection gates' highest voltage and, over the settled lock, the injection devices' least
Vds - Vdsat, read from each device's own vds and vdsat.

The carry run locks band 8 at the corner's temperature with the DAC lines driven through
sky130_fd_sc_hd__buf_2. It starts at DAC 1 with the forwarded clock at twice f0 there (f0 at each code from the
parabola through DAC 0, 32 and 63), settles for 20 ns, steps to the next code, and after 1.5 output cycles moves
to the next odd code with the clock at twice its f0, settles for 2 cycles and steps again, through every carry
from 1 to 2 up to 61 to 62. The figure is the largest change of the output phase from one rising edge to the
next within 1.5 cycles after a step, and it reads nan where the phase moved by 5 degrees or more over the three
edges before a step. The clock and the code sources are written into the netlist over continuation lines:
ngspice drops an ``alter`` line of more than about 8000 characters without a message, and a 190 ns clock
schedule altered in that way ran the ring out of lock.

The start-up run has no ``.ic``. It starts from the operating point at band 8, DAC 32, and a charge of 30 aC
(about a ring node's kT/C noise) is put on o1p after one period. Over the last three of 30 ns the ring must run
within 2 % of the free run's f0 at the same codes, with at least 0.9 of its differential swing, and with stage
2 a quarter period (90 +- 20 degrees) behind stage 1. ``make ring-startup`` (``benches/ring_startup.py``)
does the same at every band and DAC 0, 32 and 63 over 25 ns, at the corner's temperature, -40 and 125 C, and
asks for a steady period (0.5 %), a differential swing of 0.4 vdd and the same stage lag.


Results
-------

The figures below are from the end-band bench on the extracted ring, the netlist of commit 16367b9 drawn by
the layout script of commit 38c374d (quiet tracks for the tails, injection gates and coupling nodes), one
``signoff sim signoff/beiquad.toml endbands`` run a corner (attempt 3, the first on the drawn ring). A dash
marks a figure that reads nan, with its reason in the row's pending entry.

.. list-table:: End-band rows (extracted), tt / ss_hot / ff_cold
   :header-rows: 1

   * - Row
     - Limit
     - Attempt 3
   * - endband_high, band 15 at DAC 32, slowest temperature (MHz)
     - at least 700
     - 842.9 / 729.9 / 986.0
   * - endband_low, band 0 at DAC 32, fastest temperature (MHz)
     - at most 500
     - 355.3 / 283.5 / 451.0
   * - endband_margin, band 15 with each node's capacitance raised by 15 %, judged at ss_hot (MHz)
     - at least 700
     - 733.2 / 634.9 / 857.7
   * - ring_drift (%)
     - at most 6
     - 4.09 / 2.35 / 5.49
   * - band_step (%)
     - at most 7.8
     - 6.88 / 7.75 / 6.31
   * - dac_reach_up / dac_reach_down (%)
     - at least 14.5
     - 15.82 / 16.48 / 15.04 and 18.12 / 18.88 / 17.18
   * - ring_headroom, judged at ss_hot (V)
     - at least 0.3
     - 0.306 / \- / 0.329 (ss_hot free run at band 15, DAC 63: 0.289 V at -40 C, 0.305 V at 125 C)
   * - injection_gate_swing, judged at ff_cold (V)
     - at most 1.89
     - 1.131 / 0.928 / 1.276
   * - injection_saturation (V)
     - at least 0
     - 0.223 / \- / 0.239 (ss_hot through the carries 0.192 V)
   * - dac_step_phase (degrees)
     - at most 2.5
     - \- / \- / 6.59 (largest carry 11.2 / 12.6 / 6.6)
   * - ring_f0_max (MHz)
     - at most 1400
     - 1048.5 / 894.0 / 1235.4
   * - ring_startup
     - 1
     - 1 / 1 / 1
   * - CPU of the bench (s, shared machine)
     -
     - 307 / 329 / 296

At ss_hot neither injection run holds lock at 1.4 GHz (band 11 at -40 C and band 12 at 125 C, 1.4 % and 2.9 %
from twice f0, the phase moving 31 and 62 degrees over the last 10 ns), so the locking range there is under
3 % on the drawn ring, and the rows read from those runs have no value. At tt and ff_cold both runs lock.

The node capacitance at band 15 taken from the doubled-wiring run is 232, 242 and 227 fF at tt, ss_hot and
ff_cold (corner's temperature). Band 8's DAC gain, the mean f0 change a code from DAC 0 to 63 over f0 at DAC
32, is 0.667 % at tt, 0.644 % at ss_hot and 0.699 % at ff_cold (extracted), the figure the logic's nominal
DAC gain is taken from. The ring starts from its operating point at the reset codes at every corner and
temperature and ends within 0.1 % of its free-running f0.

.. list-table:: f0 at DAC 32 and the corner's temperature, schematic (no wiring) against extracted (MHz)
   :header-rows: 1

   * - Band
     - tt
     - ss_hot
     - ff_cold
   * - 0
     - 406.5 / 353.4 (0.87)
     - 321.3 / 283.5 (0.88)
     - 527.1 / 450.9 (0.86)
   * - 8
     - 687.6 / 571.0 (0.83)
     - 560.0 / 471.6 (0.84)
     - 867.7 / 709.6 (0.82)
   * - 15
     - 1146.2 / 866.6 (0.76)
     - 950.5 / 729.9 (0.77)
     - 1395.3 / 1043.3 (0.75)

The schematic runs are scratch runs of the bench's free-running deck on spice/ring_core.sp of the same commit,
which carries no wire load since the block is drawn. Band 15, whose own capacitance is smallest, loses most
to the 61 to 64 fF of extracted wiring on each ring node.

On the drawing before the quiet tracks (layout script of commit 16367b9) the same netlist gave endband_margin
630.6 MHz and ring_drift 6.18 % at ff_cold, the injection gates swung 0.15 to 0.19 V at ss_hot and the largest
carries moved the phase 16.7, 13.6 and 15.8 degrees; the bench cost 442, 395 and 407 s.

``make ring-startup`` (25 ns runs from the operating point, every band at DAC 0, 32 and 63, netlist of commit
16367b9, extracted; tt and ss_hot on the layout script of that commit, ff_cold on that of commit 38c374d)
found the ring running at full swing (1.00 to 1.29 V differential) with stage 2 88.7 to 90.2 degrees behind
stage 1 in every run at tt (27, -40 and 125 C), ss_hot (125 and -40 C) and ff_cold (-40 and 125 C). The bench's
steadiness test, the last three periods within 0.5 % of their mean, passed in 142 of 144 runs at tt, 77 of 96
at ss_hot and 96 of 96 at ff_cold. The others are the slow bands still settling after 25 ns: band 0 at DAC 0
at tt (0.63 % at 27 C, 0.76 % at -40 C), and at ss_hot bands 0 to 4, mostly at DAC 0 (0.52 to 1.14 % at 125 C,
0.51 to 2.03 % at -40 C). The three corners cost 1024, 674 and 587 s of CPU.

On the schematic, before the drawing (ring core of commit 7a8f9f5, wire loads of 13 fF a node), the same
bench gave at ss_hot every row met (injection margin 0.242 V, largest carry 0.60 degrees, f0_max 983.9 MHz,
start-up 1, 173 s of CPU); at ff_cold ring_drift 6.03 %, dac_reach_up 13.81 % and the first start-up verdict
(see below) missed, with the largest carry 1.03 degrees and f0_max 1344.7 MHz; at tt the largest carry read
1.33 degrees.

Earlier attempts on the schematic (attempt 1 the second whole CI run, attempt 2 the ring before the present
injection pair and DAC, one ``signoff sim`` run a corner):

.. list-table:: End-band rows (schematic), tt / ss_hot / ff_cold
   :header-rows: 1

   * - Row
     - Limit
     - Attempt 1
     - Attempt 2
   * - endband_high, band 15 at DAC 32, slowest temperature (MHz)
     - at least 700
     - 1044.6 / 909.9 / 1220.6
     - 917.9 / 800.9 / 1071.2
   * - endband_high_doubled (MHz)
     - at least 700
     - 978.1 / 853.4 / 1144.3
     - 868.6 / 756.8 / 1015.4
   * - endband_low, band 0 at DAC 32, fastest temperature (MHz)
     - at most 500
     - 376.4 / 299.7 / 481.7
     - 371.2 / 297.2 / 471.4
   * - endband_low_doubled (MHz)
     - at most 500
     - 362.6 / 289.5 / 462.8
     - 358.8 / 287.8 / 454.9
   * - ring_drift (%)
     - at most 6
     - 4.68 / 4.07 / 5.18
     - 4.48 / 3.90 / 4.95
   * - band_step (%)
     - at most 7.8
     - 7.87 / 8.23 / 7.29
     - 6.77 / 7.10 / 6.35
   * - dac_reach_up (%)
     - at least 14.5
     - 14.18 / 14.38 / 13.70
     - 16.19 / 16.66 / 15.52
   * - dac_reach_down (%)
     - at least 14.5
     - 16.66 / 17.13 / 16.00
     - 18.78 / 19.45 / 17.94
   * - ring_headroom, judged at ss_hot (V)
     - at least 0.3
     - nan / nan / nan (0.176 V locked at -40 C, 0.211 V free at 125 C at ss_hot)
     - 0.414 / 0.330 / 0.474
   * - injection_gate_swing, judged at ff_cold (V)
     - at most 1.89
     - 1.531 / 1.404 / 1.593
     - 1.566 / 1.457 / 1.637
   * - CPU of the bench (s)
     -
     - 211 / 152 / 176
     - 99 / 94 / 93

.. list-table:: Further end-band figures of attempt 2 at each corner's own temperature (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - f0 at band 0, DAC 0 / 32 / 63 (MHz)
     - 292.1 / 367.2 / 437.7
     - 236.0 / 297.2 / 355.0
     - 368.7 / 463.9 / 552.9
   * - f0 at band 8, DAC 32 (MHz)
     - 604.2
     - 501.9
     - 744.1
   * - f0 at band 15, DAC 0 / 32 / 63 (MHz)
     - 759.8 / 944.5 / 1108.1
     - 645.2 / 800.9 / 934.4
     - 905.1 / 1126.9 / 1324.4
   * - band 15 over band 0, smallest and largest step (%)
     - 2.57, 6.33 and 6.77
     - 2.69, 6.67 and 7.10
     - 2.43, 5.97 and 6.35
   * - f0 change from -40 to 125 C, bands 0 / 8 / 15 (%)
     - +1.9 / +0.1 / -4.5
     - +2.0 / +0.8 / -3.9
     - +1.6 / -0.7 / -5.0
   * - DAC reach up / down at band 15, hot (%)
     - 16.2 / 18.8
     - 16.7 / 19.5
     - 15.5 / 17.9
   * - lowest current-source drain, free at band 15, DAC 63 / locked at 1.4 GHz, DAC 63 (V, both temperatures)
     - 0.414 / 0.422
     - 0.340 / 0.330
     - 0.474 / 0.513
   * - band of the locked run, -40 / 125 C, and its phase's movement over the last 10 ns (degrees)
     - 8 / 8, 0.15 / 0.31
     - 10 / 11, 2.04 / 0.58
     - 4 / 4, 0.02 / 0.08

The highest f0 over the codes and corners is 1324 MHz, at ff_cold, band 15, DAC 63. Every free run settles to
0.2 % within its 10 settling edges, so the bench runs none again.

.. list-table:: Ring bench at tt, 1.8 V, 27 and 125 C (schematic, ``signoff sim benches/design.toml ring --corner tt``, the second with RING_TEMP=125)
   :header-rows: 1

   * - Figure
     - 27 C
     - 125 C
   * - f0 at band 0, DAC 0 / 32 / 63 (MHz)
     - 291.6 / 366.2 / 435.6
     - 295.6 / 369.5 / 438.2
   * - f0 at band 8, DAC 0 / 32 / 63 (MHz)
     - 480.3 / 599.1 / 708.9
     - 481.7 / 598.6 / 705.0
   * - f0 at band 15, DAC 0 / 32 / 63 (MHz)
     - 749.8 / 926.8 / 1083.7
     - 736.1 / 904.1 / 1049.4
   * - band steps at DAC 32, smallest and largest, band 15 over band 0
     - 6.24 and 6.59 %, 2.53
     - 6.02 and 6.51 %, 2.45
   * - DAC reach from code 32, bands 0 / 8 / 15 (%)
     - -20.4 / -19.8 / -19.1 and +19.0 / +18.3 / +16.9
     - -20.0 / -19.5 / -18.6 and +18.6 / +17.8 / +16.1
   * - mean DAC step below / above code 32, bands 0 / 8 / 15 (%)
     - 0.64 / 0.62 / 0.60 and 0.61 / 0.59 / 0.55
     - 0.63 / 0.61 / 0.58 and 0.60 / 0.57 / 0.52
   * - lowest current-source drain, band 15 DAC 63 / band 15 DAC 32 / band 8 DAC 32 (V, all at si)
     - 0.413 / 0.425 / 0.446
     - 0.414 / 0.432 / 0.462
   * - o1p high / low / mean, band 8, DAC 32 (V)
     - 1.79 / 0.58 / 1.18
     - 1.78 / 0.62 / 1.20
   * - largest error of the four node spacings (degrees)
     - 0.01
     - 0.02
   * - locked input, band 8, DAC 32 (MHz)
     - 1025.0 to 1324.6
     - 1066.3 to 1290.8
   * - one-sided locking range, band 8, DAC 32 / centre against f0
     - 12.50 % / -1.95 %
     - 9.38 % / -1.56 %
   * - ring power, locked at 1.4 GHz in band 11 / free-running at band 8 (mW)
     - 3.04 / 2.76
     - 3.25 / 2.95
   * - injection gates locked at 1.4 GHz, lowest / highest (V)
     - 0.91 / 1.54
     - 0.88 / 1.52
   * - held at 1.4 GHz in band 11, inj_en low: mean shift / cycle spread (stopped clock)
     - -0.013 % / 0.025 % (0.004 %)
     - -0.004 % / 0.019 % (0.003 %)
   * - the same with the track-and-hold switching
     - +1.39 % / 0.55 %
     - +1.39 % / 0.29 %
   * - CPU of the bench
     - 825 s
     - 809 s

The locking range at the bands that take the edges of the input range was bisected in scratch runs of the ring
bench's lock runs (5 bisections inside 12 % of f0, schematic). At ss, -40 C, band 13 (f0 701 MHz, 1.4 GHz in)
the ring holds from at least 11.6 % below to 7.5 % above f0, one-sided 9.6 % or more. At ss, 125 C, band 13
(688 MHz) it is 7.87 % (centre -0.37 %), and at ff, -40 C, band 4 (590 MHz) at least 11.6 %. Band 15 at ss and
-40 C runs 815 MHz, so its centre input is 1.63 GHz, beyond the input range. There the receiver's output
swings the injection gates only 0.12 V peak to peak, and the range is 2.81 % (centre +0.94 %).

Open against the plan: band 15 at DAC 32 runs 801 MHz at ss_hot, against the 880 MHz that the drawing margin
asks. With a corner spread of 1.41 at band 15 and 17.5 % of reach above code 32 at ff_cold and -40 C, 880 MHz
at ss_hot would put the highest f0 near 1455 MHz, above the 1.4 GHz the logic clock is constrained for, and a
band ratio of 2.93 at ss_hot would leave no margin on the 7.8 % step. The ring keeps the step and the 1.4 GHz
ceiling, and both end-band rows hold with the ring nodes' wire load doubled (757 MHz at ss_hot). The mean DAC
step is 0.50 to 0.68 %, above the 0.47 % of the plan, because the reach above code 32 at band 15 and hot sets
the DAC's size while band 0 follows the current more closely.

The stronger pull-ups raise the ring's low level with its tails, from 0.47 to 0.58 V at tt, band 8 and to
0.63 V at ff_cold, -40 C, band 15, while the phase buffer's input inverter switches near 0.85 V. With the
phase buffer as it stands, at its middle trim codes and with the end-band loads, the buffered phases then
stay high for 86 to 87 % of the cycle at ff_cold, -40 C from band 0 to band 8 (the previous ring gave 73 to
77 %), and at band 15, outside the input range, the buffer no longer switches. An input PMOS of 3 um in the
phase buffer in place of 1.5 um moves its threshold to the ring's middle and gives 77, 72 and 70 % at bands 0,
8 and 15 there, 72, 67 and 64 % at tt and 66, 61 and 57 % at ss_hot, the previous ring's figures (scratch
runs, schematic). The four phases stay 90.0 degrees apart in every case. With that phase buffer every end-band
row still holds at the three corners (largest step 6.73, 7.06 and 6.33 %, reach above code 32 at least 16.21,
16.68 and 15.53 %, lowest drain 0.414, 0.339 and 0.474 V, band 15 with doubled load 862.3, 751.4 and 1008.0
MHz, band 0 at most 369.5, 296.0 and 469.1 MHz at tt, ss_hot and ff_cold, highest f0 1314 MHz).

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
settling edges, and the loop and sampler benches wait 15 to 25 ns after a step. The tail diode now carries
two fingers at twice the current, and every free run of the end-band bench settles within its first 10 edges.
A DAC step still overshoots while vtail recovers, now by 1.4 % for a step of four codes (2.2 %) and 3.3 % for
twelve (7.0 %), and the ring is within 0.13 % and 0.26 % of its final f0 10 ns after the step and within 0.05 %
and 0.08 % after 15 ns (scratch runs at band 8, tt). The logic's count windows start about 35 ns after a
change.

The end-band rows of the previous ring missed three limits. The band step reached 8.23 % at ss_hot, where the
band ratio was 3.04: binary segments make the end steps the largest, and above a ratio of about 2.93 no
balance of capacitance and current keeps them under 7.8 %. Runs read while vtail still settled also scattered
the steps by a few tenths of a percent. The band ratio was lowered to 2.7 at ss_hot (unit capacitor 10 fF,
band segments on 1.2 um fingers, 0.45 of the reference into the tail diode), at the cost of band 15's margin
for drawing (open above).

The DAC reached only 13.7 % above code 32 at band 15, ff and 125 C, where f0 followed the tail current as its
0.58th power. Wider units (W=2) and the stronger pull-ups raised the reach to 15.5 % there. Narrow DAC fingers
(W=1.05), whose current rises about 19 % more than the tail's from -40 to 125 C at ss, held the hot reach as
well, but they raised f0's temperature slope at every band by about 3.8 % (band 0 drifted 7.1 % at ss_hot)
and were dropped.

The current sources fell to 0.21 V free-running and 0.18 V locked at ss. Wider input devices (32 um) lowered
the tail instead (0.277 V against 0.307 V), because their gate capacitance needs more current for the same
f0. Stronger pull-ups raise the crossing of the inputs, and with pull-up and latch PMOS of 8 and 13, 10 and
16 and 12 and 19 um the lowest drain at ss_hot came to 0.271, 0.311 and 0.330 V. At 14 and 22 um band 15's
drift at ff_cold reached 5.7 %. Switches twice as wide cut their drop from about 35 to 17 mV, and vinj at 2/3 vdd
lifted the injection source. With more injection current (12 fingers, 24 um devices) the ring at ss, -40 C,
band 15 no longer held lock 2 % below f0, so the source kept 10 fingers.

The end-band bench printed nan for the locked headroom at 125 C at every corner. The ring had locked but was
still pulling in: at ss_hot, band 10, DAC 63 its phase moved from 67 to 82 degrees between 10 and 25 ns and
settled at 86 degrees by 48 ns, while the bench judged it over 15 to 25 ns and read its drains from 5 ns. The
injection run now lasts 45 ns, with the drains read from 25 ns and the lock from 35 ns, and the bench names
the reason wherever a headroom figure reads nan. With the stiffer vtail the phase moves at most 2 degrees over
the last 10 ns at every corner.

A DAC step from 31 to 32 moved the output phase by 10 to 15 degrees within one output cycle in the loop
bench's transistor runs, where one code settles to about 2 degrees. An open switch let its segment pull its
drain node down to vss, and a closing switch charged that node back up to the tail within a few tens of
picoseconds. At the major carry the closing segments carry half the DAC's current in either direction, so
their drain capacitance drew an estimated 25 fC from each tail inside one cycle, and the kick had the same sign both
ways. Resistors and capacitors in the code lines that made every bit's line equally slow did not help: a
switch starts to conduct at a lower gate voltage when it closes than where it stops when it opens, so slower
lines let the closing and opening bits overlap longer, and a time constant near 1 ns gave 18 degrees at tt.
Each segment now takes its current from vdd through a dump NMOS while its switch is open, and its drain waits
near the tail's level. A dump with its gate held on vinj did as well, but it conducted while the tail dipped
with the switch closed, and the DAC's reach above code 32 fell to 14.4 % at ff_cold. The dump is therefore
gated by the inverted bit. The major carry still kicks 3.6 degrees at tt and 5.2 degrees at ss_hot, where the
open drains sit at 0.46 to 0.71 V against the tail's mean of 0.59 V.

.. list-table:: Largest change of the output phase from one output cycle to the next within 4 ns of a code step, before and after the dump devices (degrees, schematic, scratch runs of ring_core with rx, bias, the four phase buffers and their loads, code lines driven through sky130_fd_sc_hd__buf_2, 1.4 GHz, bands 9, 12 and 6)
   :header-rows: 1

   * - Step
     - tt
     - ss_hot
     - ff_cold
   * - 31 to 32
     - -11.5 / +3.6
     - -11.3 / +5.2
     - -9.6 / -2.8
   * - 32 to 31
     - -12.8 / +2.4
     - -14.5 / +2.7
     - +10.2 / +1.8
   * - 34 to 35
     - -1.6 / -0.9
     - -1.9 / -1.1
     - -1.8 / -0.5
   * - 35 to 36
     - -2.3 / -1.0
     - -2.6 / -1.3
     - -3.0 / -0.8
   * - 36 to 35
     - +2.7 / +0.8
     - +2.7 / +0.9
     - +1.5 / +1.2
   * - 39 to 40
     - -3.8 / -1.2
     - -3.9 / -1.5
     - -5.1 / -0.8
   * - 40 to 39
     - +3.9 / +1.0
     - +3.5 / +1.1
     - +3.5 / +1.5

One code moves the settled phase by 1.2 to 2.8 degrees, and every step has settled 15 ns after it. Each run
cost about 55 s of CPU. The end-band rows hold at all three corners with the dump devices, and the reach above
code 32 is unchanged.

The first injection pair (NMOS lvt, from each tail to a shared source) worked in triode: at tt its Vds swung
from -0.099 to 0.442 V against a Vdsat of 0.195 V, so it conducted from tail 2 into tail 1 for 17 % of the
cycle and the tails' own waveform set the injection (design review case 48). The tails dip to about 0.3 V
and the shared source needed 0.3 V of headroom below them, so no NMOS pair fits under the tails. The pair is
now PMOS, from a source at vdd into the tails. With its gates on a fixed divider at 0.44 vdd it was in
saturation at band 8 (0.13 to 0.15 V of margin) but not at ff, 125 C, 1.4 GHz (-0.059 V), where the threshold
is lowest and the tails highest, while at ss, -40 C its source kept only 0.233 V. The replica bias removes the
threshold from both: the margin became 0.13 V at ff, 125 C and the source headroom 0.34 V at ss, -40 C
(schematic scratch runs).

A pair carrying 0.9 of the band reference held lock at band 8, tt, neither 5 % above nor 5 % below twice f0
(schematic scratch runs). At 1.8 of the reference the ring held lock from 9 % below to 7 % above.

Binary DAC segments switched all 63 units at the carry from 31 to 32 and moved the output phase by 3.6 degrees
at tt and 5.2 at ss_hot within a cycle (design review case 49). With three thermometer segments a carry moves
at most 31 units, and on the schematic the largest carry step read 1.33, 0.60 and 1.03 degrees at tt, ss_hot
and ff_cold (end-band bench, ring core of commit 7a8f9f5, the ss_hot and ff_cold figures with 2 and 1.5
cycles of settling and observation).

Once extracted, the ring's f0 at fixed codes fell 9.8 to 12 % from -40 to 125 C at tt, against about 5 % on
the schematic. The drawing had split the tail diode into fingers of 2.5 um, the height of its row, while the
tails kept 10 um fingers, and the narrow diode's threshold moves with temperature against the tails'. Tail
diode and tails now both have 2.5 um fingers in the netlist, and the drift at tt came back to 4.25 %.

The extraction writes one device for every finger, 451 against 191 instances, and the end-band bench cost 2.7
times its schematic CPU. The fingers are now merged back into devices with nf before any bench reads the
netlist (``make extracted``).

The carry run's forwarded clock was first set by ``alter @vsp[pwl]``. ngspice drops a control line of more
than about 8000 characters without a message, so the 190 ns schedule left a clock of random periods and the
ring never locked. The clock and the code sources are now written into the netlist over continuation lines.

The start-up verdict first asked for a differential swing of 0.6 vdd. At ff, 125 C the ring swings 1.115 V
(0.59 vdd) when started by ``.ic`` as well, so the verdict now compares the run from rest with the free run at
the same codes and temperature.

With band capacitors of 14 fF on the extracted ring the band steps alternated between 5.3 and 9.3 % at
ss_hot, the steps that carry into bit 2 or 3 the largest. The wiring and switch junctions of an off capacitor
stay on its node, and they weigh most against the smallest capacitors. Bits 0, 1 and 2 are drawn 20, 10 and
5 % longer than binary.

Raising the reference into the tails to 0.6 brought band 15 at ss_hot to 789 MHz but the lowest current
source drain to 0.230 V. At 0.5 of the reference band 15 reads 717 MHz and the lowest drain 0.285 V, the
DAC segment drains of stage 2 about 22 mV under their tail, so the DAC switches were made twice as wide.

On the extracted ring the injection gates swung only 0.15 to 0.19 V peak to peak at ss_hot, against 0.45 V on
the schematic: gi1 carries 85 fF of wiring and gi2 59 fF, and the coupling nodes 68 and 42 fF, so the
divider's own capacitor was nearly redundant. At 1.4 GHz the ring then lost lock at ss, -40 C. The coupling
capacitor is now 60 fF, the divider capacitor 8 fF and the pair 32 um, for a smaller gate load.

On the extracted ring the loop bench stops before its closed loop at tt: with zero detuning at DAC 34.29 in
band 11 the ring does not hold lock at the preset of DAC 26, 8 codes below the crossing (``signoff sim`` of the
loop bench on the merged ring and layout). The preset puts the forwarded clock about 5 % above twice f0, and
the drawn ring's upper lock edge lies only 0 to 0.75 % above twice f0 (ringlock at band 15, DAC 63). The lower
edge lay 0.85 % below at tt and 1.4 % below at ff_cold on earlier sizes of the pmos pair and is not measured on
the present one, so the drawn ring's locking range is a few percent wide against the 6.6 % that the DAC's LSB
budget needs, and against 9.75 % fitted on the schematic ring. A coupling capacitor of 145 fF in place of 60 fF, drawn and extracted
in a scratch copy, moved ringlock's upper edge at tt from 2005.3 to 2012.8 MHz only, so the gate swing is not
what holds the edge. Why the drawn ring's locking range is so much narrower than the schematic's is still
open, and the loop rows stand on signoff/pending.

Layout
------

The ring core is drawn by the klayout.db script ``layout/ring_core.py`` (``make layout`` writes
build/layout/ring_core.gds). Every device takes its w, l and nf from spice/ring_core.sp, and its connections
too, so a retune of sizes needs no redraw. A device is split into more fingers than its nf only where its
finger would be taller than its row allows. Placement is by hand, in rows of one device type, each followed by a
channel of metal2 tracks, one a net. Source, drain and gate contacts rise in metal1 to their net's track, and a
net that spans channels or is a port runs on a vertical metal3 trunk. A device left unplaced, a body on another
rail than its row's, or two nets' wires too close stop the script with an error.

From the bottom, the rows are the DAC's thermometer segments, its binary sources, its switches and dump
devices, the tails, the pmos injection pair with its shared source between the two devices, the stage NMOS, the
stage PMOS, the first stage's band switches and capacitors, the second stage's band switches and capacitors,
the injection gate switches with the replica bias, the bias resistors, the band reference, the code lines' two
gates and the thermometer decoder, and the coupling and decoupling capacitors. Every row is mirrored about the
vertical centre line, and devices right of it are drawn flipped, so the two halves are alike to the contact.

The stage rows hold both stages, ordered 2c 1c 1a 2b 2a 1b 2d 1d (the latch devices at the ends, the input
pairs common-centroid between them). Each ring node is then the drain of two devices and the gate of two
others spread over the whole row, so its track spans the row like the other three. The four ring nodes run on
metal3 trunks on the centre line, 1.6 um apart, and take the tracks nearest their devices, a track apart, in
opposite orders in the NMOS and PMOS channels. Each stage's band bank sits in a row of its own, one node either
side of the trunks, so every node reaches its capacitors over half a bank. The first stage's trunks run on to
the second stage's bank, so all four carry the same length of metal3. The nets of one stage (t1, gi1, ci1,
nd1x) lie on tracks next to their twins in the other stage and on trunks mirrored next to the rails.

The tails, the injection gates and coupling nodes and the bias lines (t1, t2, gi1, gi2, ci1, ci2, si, vtail,
vbpr, vinj, vci, vbn) are kept from the code lines. In each channel they take the tracks after the ring nodes,
the single ones below the vss track and the pairs between the vss and vdd tracks, and the code lines come last.
Their trunks lie next to the rails, the pairs first, and a vss trunk on either side fences them from the code
lines' trunks, which alternate between the two sides.

The plot doc/plots/ring_core_layout.png is generated from the script's own GDS by doc/plots/draw_layout.py
(``make layout-plot``).

The block measures 180.8 x 307.0 um (55513 um2) with 191 devices. Magic and the PDK's KLayout deck report no
DRC error, netgen matches the layout to spice/ring_core.sp, and the layout fault (injection gates drawn
crossed) fails LVS (``signoff run signoff/ring_core.toml``, commit 38c374d).

Magic extracts every finger as a device of its own, 544 MOSFETs against the schematic's 164, and the benches'
CPU follows the transistor count: the end-band bench took 294 s at tt on Magic's netlist against 109 s on the
schematic. ``make extracted`` therefore writes Magic's netlist (``signoff extract`` with ``-D merged=``) with
the fingers of each device merged back into one device with nf and the summed junctions
(layout/merge_fingers.py), and both configurations simulate that netlist through their extracted keys. signoff's
pex check compares it with its own extraction. A 60 ns free run of the ring at tt gave f0 997.2 MHz on the
merged netlist against 996.8 MHz on Magic's, in 9.3 s of CPU against 26.0. The end-band bench, which now also
runs the DAC carries and the start-up, took 356 s at tt, about 300 s at ss_hot and 329 s at ff_cold on the
merged netlist of commit 1e13b44 (signoff sim, one corner a run), 16 core-minutes against the plan's 8 for its
three corners.

Failures met while drawing:

* rpm narrower than 1.27 um with one window a resistor segment, so one window covers all segments of a resistor.
* MIM bottom plates closer than 1.2 um to other metal3 (capm.2b, capm.11), so the top plate's metal3 island
  sits 1.4 um from its plate, and the ring trunks pass in a 9 um gap between the two halves of a bank (7 um
  left a trunk 1.1 um from a plate once the trunks were spread to 1.6 um).
* li1 and metal1 enclosing contacts by less than 0.08 and 0.06 um at column ends, so the columns are extended
  past their end contacts.
* Metal4 narrower than 0.3 um (met4.1) where the top plate's strap met a plate whose metal4 had been moved
  0.5 um inside, because the two overlapped by 0.05 um, so the strap starts 0.9 um inside the plate's edge.
* The tail diode, drawn in the band reference row, was split into 2.5 um fingers where its netlist had two of
  10 um, while the tails kept 10 um fingers, so the extracted tail current lost its match to the diode and f0
  drifted by -10 to -12 % from -40 to 125 C at tt. The netlist now gives the diode and the tails 2.5 um fingers
  alike. The script still draws more fingers than the netlist's nf where a finger would be taller than its row
  allows (the stage devices, the segment switches and the injection gate switches), so the extracted netlist
  carries those narrower fingers.
* vbpr coupled 15.5 fF to thb3, t1 3.2 fF to th3 and gi1 9.5 fF to inj_en on the drawing of commit 365dfe7,
  because their trunks and tracks ran beside the code lines; on an earlier drawing the ring's commit 009180d
  found the carries that switch th1, th3 or dsw3 moving the locked phase by 13 to 19 degrees against 1.3 on
  the schematic. The quiet nets now keep the tracks and trunks described above, and t1 couples 2.6 fF to all
  code lines together and vbpr 1.5 fF (commit 1e13b44).
* t1 and t2 read 112 and 126 fF and ci1 and ci2 57 and 39 fF, because a stage-2 net's track lay above every
  stage-1 net's in its channel and all single nets had their trunks on the left, so twins now sit on adjacent
  tracks and single trunks alternate between the sides.

Extracted wiring capacitance (Magic, capacitance only, every capacitor of the net counted whole; commit
38c374d):

.. list-table::
   :header-rows: 1

   * - Net
     - First drawing (fF)
     - Present (fF)
   * - o1p
     - 68.9
     - 60.6
   * - o1n
     - 72.1
     - 63.8
   * - o2p
     - 74.1
     - 62.4
   * - o2n
     - 73.7
     - 63.6
   * - t1 / t2
     - 90.1 / 95.2
     - 131.4 / 135.7
   * - gi1 / gi2
     - 67.2 / 50.3
     - 52.0 / 59.6
   * - ci1 / ci2
     -
     - 58.5 / 53.0

The ring nodes carry five times the 13 fF estimated for the schematic, 3.2 fF apart (58.8 to 62.0 fF with the 10
fF band unit of commit 6e2bfe5). Of o1p's 60.6 fF, 13.3 fF go to the substrate, 11.7 to vdd, 7.8 to o1n, 7.0 to
t1 and 12.5 to the bottom plates of its own band capacitors. The drain straps of the stage devices run beside
their source straps (vdd and t1) over the whole finger, and the rest lies mostly in the channel tracks across
the stage rows and the trunks up to the band banks, which a compact placement of the stages and banks with
direct wiring would shorten further. The tails grew with the topology (tails of 2.5 um fingers and the pmos
pair's row). gi and ci together carry 110.5 fF on the first stage and 112.6 fF on the second. Apart, gi1 and gi2
carry 52.0 and 59.6 fF and ci1 and ci2 58.5 and 53.0 fF: the two devices that short the gates while injection is
held sit on the centre line with gi2 on more of their source and drain columns, and ci1 couples 9.7 fF to vci,
which ci2 does not.

Ringlock bench
--------------

The ringlock bench of the analog configuration simulates the extracted ring with the schematic bias at band 15
and DAC 63. The forwarded clock drives inj_p and inj_n rail to rail through 1.2 kOhm with 60 ps edges, and every
ring node carries a hold switch into 4.5 fF and a 1.9 x 1.9 um MIM for two phase buffer inputs (4.2 fF each). A
30 ns free-running run gives f0 from its edges after 12 ns and the starting state. The first locked run starts
there at twice f0, where the ring pulls in fastest, lasts 50 ns and goes on from its own end once if it has not
settled (at tt the ring with the pmos injection pair took about 60 ns to settle from 56 degrees). Every later
run starts from the last point of the highest locked run and lasts 20 output cycles: 6 to settle at the new
clock and 12 judged (no slip, and the output phase against the input within 4 degrees peak to peak). The bracket
runs from twice f0 to 3 % above it. A low end that does not lock steps down by 0.4 %, a high end that locks
moves up by 3 %, and bisection closes the bracket to 0.4 % of the clock, so five or six locked runs set the
figure. The codes can be moved for a check (``--at band=0``).

Just above the edge the phase drifts through the bottleneck at about 1 degree per ns for 3 MHz of output
detuning, so 12 judged cycles see an overshoot of one resolution step. A clock just below the edge may still
be settling after 6 cycles and read unlocked, so the figure errs low: on the first drawing it read 1851.1 MHz
at tt against 1856.6 MHz from the earlier bench, whose runs were 30 ns long with 16 judged cycles and a 4 MHz
bracket.

Results (``signoff sim signoff/ring_core.toml ringlock``, one corner a run, extracted with merged fingers;
commit 38c374d):

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 (MHz)
     - Highest locked (MHz)
     - Lost at (MHz)
     - CPU (s)
   * - tt
     - 1002.7
     - 2005.3
     - 2012.8
     - 54
   * - ss_hot
     - 831.8
     - 1669.8
     - 1676.0
     - 65
   * - ff_cold
     - 1222.8
     - 2454.9
     - 2464.0
     - 63

The three corners cost 182 s of CPU, and DRC, LVS and extraction about 15 s more, 3.3 core-minutes of the 8
planned for the ring core. On the ring of commit 009180d (drawn by 1e13b44) the bench read 2002.0, 1653.5 and
2434.6 MHz in 55, 58 and 65 s, on that of commit 365dfe7 (pmos pair 64 um) the bench read 2187.9, 1797.3 and
2674.4 MHz in 64, 71 and 66 s, on that of commit 6e2bfe5 (pmos pair 48 um) the bench read 2037.4, 1634.9 and
2547.2 MHz in 49, 52 and 62 s, with the first pmos pair (24 um, commit 5d61dec) 1988.1, 1618.0 and 2480.4 MHz,
on Magic's own netlist it took 90 to 112 s a corner, and on the first drawing, with the nmos injection pair, 84,
78 and 88 s (fin_high 1851.1, 1508.4 and 2307.7 MHz). The bench before these cuts (eight locked runs of 80 and
30 ns, a bracket of 1 to 12 % above twice f0 closed to 4 MHz) cost 233, 178 and 252 s on a loaded machine and
151 s at tt on an idle one.

With the first pmos injection pair the locking range at band 15, DAC 63 lay almost wholly below twice the
free-running f0: at tt the ring held lock at twice f0 and lost it 0.38 % above, and at 1973.9 MHz (1 % below) it
slipped, its output never falling below 988.5 MHz, so the lower edge lay about 0.85 % below twice f0 (a 150 ns
run from the free-running state, layout of commit 10b6c0d). On the ring of commit 6e2bfe5 at ff_cold the ring
slipped at 1.5 % below twice f0 with its output never below 1246.8 MHz, a lower edge about 1.4 % below, and the
upper edge lay 0.75 to 1.1 % above. On the present ring the upper edge lies 0 to 0.37 % above twice f0 at tt and
0.37 to 0.75 % at ss_hot and ff_cold; its lower edge was not measured. With the nmos pair of the first drawing
the upper edge lay 1.9 to 3.1 % above twice f0. The row holds at every corner because f0 at band 15, DAC 63 lies
far above 700 MHz, but zero detuning, where the loop settles, lies within about 1 % of the upper edge of the
lock.

The verdict can fail: at band 0 (``signoff sim signoff/ring_core.toml ringlock --corner tt --at band=0``, commit
38c374d) the ring runs at 428.0 MHz, holds lock up to 881.7 MHz and loses it at 885.0 MHz, so the row reads
missed (881.7 against 1400 MHz), in 55 s of CPU. On the first drawing the same case read 880.7 MHz.
