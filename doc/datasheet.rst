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
   * - tu/td[4:0] for each phase
     - in
     - rising and falling edge trims of each phase buffer, code 16 at the centre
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

Schematic figures come from hand-written netlists with junction areas and wire loads estimated from a
floorplan, and no layout. Model figures come from the behavioural loop (model/) or from the logic bench's
nominal model of the ring. Unless the run names another, a figure comes from the whole CI run (commit fab3a5e) of the netlists
and benches of this version, and the make target reruns it at the corner given.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Value
     - Run
     - Kind
   * - whole IP
     - closed loop at 1.4 GHz, tt: closed on transistors, entered at acquisition at least 8 codes below the crossing code with a 30° output phase error (row loop_lock_typical, at least 1): loop.locked
     - 1
     - ``make loop`` (band 10, phase index 25, preset 27)
     - schematic
   * - whole IP
     - loop at ss_hot and ff_cold: the model settling run fitted to that corner's open-loop runs, entered 8 codes from the crossing (from above at ss_hot, below at ff_cold), and ten logic clocks on transistors started at its end code (row loop_lock, at least 1): loop.locked
     - 1 (tt), 1 (ss_hot), 1 (ff_cold)
     - ``make loop CORNER=ss_hot``, ``CORNER=ff_cold``
     - model and schematic
   * - whole IP
     - band / zero-detuning code (free-running, injection held, clock running) / crossing code of the kept decision with injection on / L in codes / residual detuning over L
     - 10 / 34.88 / 36.18 / 17.2 / 0.076 (tt); 13 / 30.16 / 29.02 / 11.25 / -0.101 (ss_hot); 7 / 31.52 / 33.26 / 26.1 / 0.067 (ff_cold)
     - ``make loop``, open-loop runs in the closed loop's deck
     - schematic
   * - whole IP
     - tt, closed loop on transistors: DAC trace from the entry; mean of its last two turning points; lock flag after the entry; output phase over the last 100 cycles; slips there
     - 27 up to 37, then 36; 36.5; 1017 ns; 0.37° peak to peak; 0
     - ``make loop``
     - schematic
   * - whole IP
     - ss_hot / ff_cold: settling run's DAC trace and mean of its last two turning points; reference cycles' DAC codes, output phase peak to peak, slips, largest distance from the crossing code
     - 38 down to 29, then 30, mean 29.5; 30 and 29, 2.87°, 0, 0.98 codes / 25 up to 34, then 33, mean 33.5; 33 and 34, 1.28°, 0, 0.74 codes
     - ``make loop CORNER=...``
     - model (settling), schematic (reference cycles)
   * - whole IP
     - sampler's kept decision over the 128 phase indices at zero detuning: indices between its two changes (row sampler_sweep, 63 to 65)
     - 64 at each corner
     - ``make loop``
     - schematic
   * - logic
     - failed checks / cases / clean calibration failure out of band / unknown output bits after reset (rows logic_bench, logic_cases, calibration_fails_cleanly, logic_reset)
     - 0 / 18 / 1 / 0
     - ``make logic`` (Verilator and Icarus, nominal model of the ring)
     - model
   * - logic
     - reset to lock flag / to ready at 1.0 GHz, logic bench
     - 8.7 / 35.5 us
     - ``make logic``
     - model
   * - whole IP
     - reset to lock flag / to end of trim, worst of 1.0, 1.2 and 1.4 GHz, the trim path with the detector's filter and the comparator's measured offset (rows lock_time, at most 10 us, and trim_time, at most 40 us)
     - 8.89 / 37.48 us (tt), 8.42 / 37.01 us (ff_cold)
     - ``make model-bench`` at c78eb90
     - model
   * - whole IP
     - tracking bandwidth, 1/(2 pi t63) for a 4-LSB step (row track_bandwidth, at most 200 kHz)
     - 8.78 kHz (tt), 10.17 kHz (ff_cold)
     - ``make model-bench`` at c78eb90
     - model
   * - whole IP
     - losses of lock and band changes / largest residual detuning from zero detuning over L (half the width between the lock edges), through -40 to 125 °C at 10 °C/ms upward at 1.0 GHz, 1.4 GHz and the clock midway between band centres where the fitted residual is worst, and downward at that clock (rows drift_lock, 0, and drift_detune, at most 0.5)
     - 0 / 0.183 (tt, midway at 1334 MHz, on the ramp down), 0 / 0.166 (ff_cold, at 1.4 GHz; midway at 1013 MHz)
     - ``make model-bench`` at c78eb90
     - model
   * - ring_core
     - half the width between the lock edges at 125 / -40 °C, fitted to the ring's slips past them (row fit_lock_range at tt, at least 6.6 %); the edges; the range that the locked phase's slope in the middle gives
     - 9.75 / 15.06 % (tt, met); -8.94 and +10.56 / -12.88 and +17.25 %; 5.65 / 7.18 %; ff_cold 9.97 / 15.96 %
     - ``make model-bench`` at c78eb90 (block runs)
     - schematic
   * - ring_core
     - locked phase against detuning with the forwarded clock held at one detuning, band 10, DAC 32: slope at 27 °C; detunings that hold lock at 125 °C
     - 4.8° a percent (an Adler L of 6.0 %); -6 % to +10 % held, -8 % lost (tt)
     - scratch runs of the model bench's sampler deck (model notes), not in CI
     - schematic
   * - ring_core
     - slowest band 15 at DAC 32 over the corner's temperature, -40 and 125 °C (row endband_high, at least 700)
     - 911.1 / 795.2 / 1063.1 MHz (tt / ss_hot / ff_cold)
     - ``make endbands``
     - schematic
   * - ring_core
     - fastest band 0 at DAC 32, as above (row endband_low, at most 500)
     - 369.6 / 296.1 / 469.2 MHz
     - ``make endbands``
     - schematic
   * - ring_core
     - the same with the ring nodes' wire load doubled (rows endband_high_doubled, endband_low_doubled)
     - 862.6 / 751.8 / 1008.2 MHz and 357.2 / 286.7 / 452.8 MHz
     - ``make endbands``
     - schematic
   * - ring_core
     - largest change of f0 at DAC 32 from -40 to 125 °C, bands 0, 4, 8, 12 and 15 (row ring_drift, at most 6 %)
     - 4.54 / 3.97 / 4.96 %
     - ``make endbands``
     - schematic
   * - ring_core
     - largest band step at DAC 32 (row band_step, at most 7.8 %)
     - 6.74 / 7.06 / 6.33 %
     - ``make endbands``
     - schematic
   * - ring_core
     - DAC reach from code 32, least over bands 0 and 15 and the three temperatures, up / down (rows dac_reach_up, dac_reach_down, at least 14.5 %)
     - 16.24 / 18.82 %, 16.71 / 19.49 %, 15.56 / 17.96 %
     - ``make endbands``
     - schematic
   * - ring_core
     - lowest current-source voltage at ss, 1.71 V, -40 and 125 °C, free-running and locked (row ring_headroom, at least 0.3 V)
     - 0.338 V (ss_hot); 0.414 V (tt) and 0.474 V (ff_cold) at their own process
     - ``make endbands CORNER=ss_hot``
     - schematic
   * - ring_core
     - highest injection-gate voltage at ff, 1.89 V, both temperatures (row injection_gate_swing, at most vdd)
     - 1.64 V
     - ``make endbands CORNER=ff_cold``
     - schematic
   * - ring_core
     - highest f0, band 15, DAC 63, over the corners and temperatures of the end-band runs
     - 1315.3 MHz (ff_cold, -40 °C)
     - ``make endbands CORNER=ff_cold``
     - schematic
   * - ring_core
     - one-sided locking range at band 8, DAC 32, bisected, at 27 / 125 °C
     - 12.50 / 9.38 % (tt, centre -1.95 % at 27 °C)
     - ``make ring``, before the DAC's dump devices
     - schematic
   * - ring_core
     - output phase moved within one cycle by a DAC step through kit buffers, 31 to 32 / other single steps
     - 3.6 / at most 1.2° (tt), 5.2 / 1.5° (ss_hot), 2.8 / 1.5° (ff_cold)
     - scratch deck of ring, rx, bias and phase loads (ring notes); no bench yet
     - schematic
   * - sampler
     - step between the crossings of neighbouring phase indices near zero detuning, -40 °C sweeps (row sampler_step, at most 6°)
     - 6.53° (tt), 2.72° (ff_cold)
     - ``make model-bench`` at c78eb90, band nearest 700 MHz (a 1.4 GHz input)
     - schematic
   * - sampler
     - kept decisions wrong or unresolved one LSB or more from their sweep's flip (row sampler_wrong, 0)
     - 0 (tt, ff_cold)
     - ``make model-bench`` at c78eb90
     - schematic
   * - sampler
     - drift from -40 to 125 °C of the crossing that the model takes, against zero detuning's locked phase / against the sclk edge (rows sampler_drift and sampler_edge_drift, at most 10 ps)
     - 20.36 / 1.78 ps (tt), 10.47 / 26.08 ps (ff_cold)
     - ``make model-bench`` at c78eb90
     - schematic
   * - rx
     - inj_p duty, rise / fall, delay, sclk ahead of inj_p, loaded by the earlier ring core
     - 50.3 %, 95 / 61 ps, 269 ps, 7.5 ps
     - ``make rx``, 1.4 GHz, tt
     - schematic
   * - bias
     - reference current at tt / ss_hot / ff_cold; change from -40 to 125 °C
     - 21.63 / 19.40 / 24.48 uA; +5.8 / +4.1 / +7.9 %
     - ``make bias``
     - schematic
   * - phase_buf
     - delay rising / falling, duty at code 16; trim a code, rising and falling; input capacitance
     - 390 / 400 ps, 50.7 %; 0.64 and 0.63 deg of 700 MHz; 1.76 fF
     - ``make phase_buf``, 700 MHz, tt, run of f69f32f
     - schematic
   * - phase_buf
     - largest deviation of the four buffered duties from 50 % at mid codes, locked at 1.4 GHz, over the
       corner's temperature, -40 and 125 °C (row duty_untrimmed, at most 4 %)
     - 1.17 / 0.84 / 2.05 % (tt / ss_hot / ff_cold)
     - ``make endbands``, run of f69f32f
     - schematic
   * - strongarm
     - input offset at code 8, offset trim step; clock to q at 10 mV
     - -0.40 mV, 4.27 mV; 432 ps
     - ``make strongarm``, clocked at 87.5 MHz, tt
     - schematic
   * - tspc_div2
     - three in a chain: ratio, power
     - 8, 0.20 mW
     - ``make div8``, 1.6 GHz, tt
     - schematic
   * - quad_det
     - XOR and XNOR averages at 90° spacing; decisions at 89.1° and 91.0° in both swap states
     - 0.835 and 0.835 V; correct
     - ``make quad_det``, 700 MHz, tt
     - schematic

The ring bench's locking range comes from a run on this version's ring before the DAC's dump devices, and the
DAC-step figures from a scratch deck described in the ring core notes; neither is part of CI. The rx figures
are of the earlier ring core as its load, and the strongarm, divider and detector figures are of earlier
runs, before the wire loads of their clock inputs moved to the nets' owners.

doc/plots/tuning_tt.png shows the ring's f0 against the DAC code at bands 0 and 15 at tt from the end-band
bench, and doc/plots/lock_tt.png the closed loop at tt, both from the whole CI run (``make plots``).

Not measured yet: locking range per band and corner (lockmap), trim before and after on transistors with the
mismatch spread, total power by block, the jitter estimate, the sampler's crossings of every phase index and
at 1.0 GHz, and the sampler's drift at ss_hot. The model's fitted locking range misses its 6.6 % floor at tt
(5.83 % at 125 °C) and is on signoff/pending with the runs that explain it, as is every other figure not met. The
locked-phase figures with the clock held come from scratch runs of the model bench's sampler deck, described in
the model notes, and are not part of CI.
