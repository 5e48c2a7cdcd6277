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
   * - tu/td[3:0] for each phase
     - in
     - rising and falling edge trims of each phase buffer, code 8 at the centre (the logic's five-bit codes
       less their least significant bit until the buffers take five bits)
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
nominal model of the ring. Unless the run names another, a figure comes from the whole CI run of the netlists
and benches of this version, and the make target reruns it at the corner given.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Value
     - Run
     - Kind
   * - whole IP
     - closed loop at 1.4 GHz entered at acquisition 8 codes below the crossing code with a 30° output phase error (row loop_lock_typical, at least 1): loop.locked
     - 1
     - ``make loop`` (band 9, phase index 23, preset 24)
     - schematic
   * - whole IP
     - zero-detuning code (free-running, injection held, clock running) / crossing code of the kept decision with injection on / L in codes / residual detuning over L
     - 31.25 / 32.15 / 13.2 / 0.068
     - ``make loop``, open-loop runs in the closed loop's deck
     - schematic
   * - whole IP
     - DAC trace from the entry; mean of its last two turning points; lock flag after the entry; output phase over the last 100 cycles; slips there
     - 24 up to 32, then 31; 31.5; 834 ns; 1.5° peak to peak; 0
     - ``make loop``
     - schematic
   * - whole IP
     - sampler's kept decision over the 128 phase indices at zero detuning: indices between its two changes (row sampler_sweep, 63 to 65)
     - 64 at tt
     - ``make loop``
     - schematic
   * - whole IP
     - loop bench at ss_hot and ff_cold (row loop_lock)
     - not run: the closed loop on transistors passes 30 minutes of one core, and the specification's two runs that stand in its place are not built
     - ``make loop CORNER=ss_hot``
     - -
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
     - reset to lock flag, worst of 1.0, 1.2 and 1.4 GHz (row lock_time, at most 10 us)
     - 8.66 us (tt), 8.43 us (ff_cold); the bench stops at ss_hot
     - ``make model-bench``
     - model
   * - whole IP
     - reset to end of trim, worst of the three (row trim_time, at most 40 us)
     - 35.35 us (tt), 35.12 us (ff_cold)
     - ``make model-bench``
     - model
   * - whole IP
     - tracking bandwidth, 1/(2 pi t63) for a 4-LSB step (row track_bandwidth, at most 200 kHz)
     - 8.75 kHz (tt), 8.82 kHz (ff_cold)
     - ``make model-bench``
     - model
   * - whole IP
     - losses of lock and band changes through -40 to 125 °C at 10 °C/ms, upward, at 1.0 GHz, 1.4 GHz and midway between band centres (row drift_lock, 0)
     - 0 (tt), 0 (ff_cold)
     - ``make model-bench``
     - model
   * - whole IP
     - largest residual detuning over L through those ramps (row drift_detune, at most 0.5)
     - 0.198 (tt), 0.295 (ff_cold)
     - ``make model-bench``
     - model
   * - ring_core
     - one-sided locking range fitted to the locked phase at 125 / -40 °C (row fit_lock_range at tt, at least 6.6 %)
     - 4.52 / 5.63 % (tt); 5.51 / 7.00 % (ff_cold)
     - ``make model-bench`` (block runs)
     - schematic
   * - ring_core
     - sampler crossing drift over the ramp, as the model takes it
     - 18.2 ps (tt), 6.0 ps (ff_cold)
     - ``make model-bench`` (block runs)
     - schematic
   * - ring_core
     - f0 at band 0 / 8 / 15, DAC 0, 32 and 63, tt, injection held, top-level loads
     - 301.8, 374.4, 441.6 / 533.2, 655.6, 767.2 / 905.5, 1096.2, 1260.7 MHz
     - ``make model-bench`` (block runs)
     - schematic
   * - ring_core
     - highest f0, band 15, DAC 63, ff_cold
     - 1507.0 MHz
     - ``make model-bench CORNER=ff_cold``
     - schematic
   * - ring_core
     - slowest band 15 at DAC 32 over the corner's temperature, -40 and 125 °C (row endband_high, at least 700)
     - 1044.6 / 909.9 / 1220.6 MHz (tt / ss_hot / ff_cold)
     - ``make endbands``
     - schematic
   * - ring_core
     - fastest band 0 at DAC 32, as above (row endband_low, at most 500)
     - 376.4 / 299.7 / 481.7 MHz
     - ``make endbands``
     - schematic
   * - ring_core
     - the same with the ring nodes' wire load doubled (rows endband_high_doubled, endband_low_doubled)
     - 978.1 / 853.4 / 1144.3 MHz and 362.6 / 289.5 / 462.8 MHz
     - ``make endbands``
     - schematic
   * - ring_core
     - largest change of f0 at DAC 32 from -40 to 125 °C, bands 0, 4, 8, 12 and 15 (row ring_drift, at most 6 %)
     - 4.68 / 4.07 / 5.18 %
     - ``make endbands``
     - schematic
   * - ring_core
     - largest band step at DAC 32 (row band_step, at most 7.8 %)
     - 7.87 / 8.23 / 7.29 % (band 13 each)
     - ``make endbands``
     - schematic
   * - ring_core
     - DAC reach from code 32, least over bands 0 and 15 and the three temperatures, up / down (rows dac_reach_up, dac_reach_down, at least 14.5 %)
     - 14.18 / 16.66 %, 14.38 / 17.13 %, 13.70 / 16.00 %
     - ``make endbands``
     - schematic
   * - ring_core
     - lowest current-source voltage at ss, 1.71 V (row ring_headroom, at least 0.3 V)
     - not measured locked (band 10, DAC 63 does not lock at 1.4 GHz); 0.21 V free-running at band 15, DAC 63, 125 °C
     - ``make endbands CORNER=ss_hot``
     - schematic
   * - ring_core
     - highest injection-gate voltage at ff, 1.89 V, both temperatures (row injection_gate_swing, at most vdd)
     - 1.593 V
     - ``make endbands CORNER=ff_cold``
     - schematic
   * - ring_core
     - one-sided locking range at band 8, DAC 32, bisected
     - 8.59 % (tt, centre -1.2 %) and 6.45 % (ss_hot) with the earlier injection divider; 7.03 % (ss_hot, centre -0.78 %) with the present one
     - ``make ring``
     - schematic
   * - ring_core
     - held injection: shift of the free-running f0 against the stopped clock, cycle spread
     - -0.016 % and 0.018 % (tt), -0.042 % and 0.024 % (ss_hot), -0.001 % and 0.028 % (ff_cold)
     - ``make ring``
     - schematic
   * - ring_core
     - ring power, locked at 1.4 GHz (band 9)
     - 2.83 mW
     - ``make ring``
     - schematic
   * - sampler
     - step between the crossings of the pair that brackets zero detuning (row sampler_step, at most 6°)
     - 5.19° / 3.57° / 4.53° (tt / ss_hot / ff_cold)
     - ``make sampler``, 1.4 GHz
     - schematic
   * - sampler
     - wrong or unresolved kept reads one LSB or more from the crossings (row sampler_wrong, 0)
     - 0 at each corner
     - ``make sampler``, 1.4 GHz
     - schematic
   * - sampler
     - crossing drift from -40 to 125 °C against zero detuning / against the sclk edge (rows sampler_drift and sampler_edge_drift, at most 10 ps)
     - 7.23 / 5.38 ps (tt), not measured at ss_hot (no crossing at -40 °C), 2.58 / 8.51 ps (ff_cold)
     - ``make sampler``, 1.4 GHz
     - schematic
   * - rx
     - inj_p duty, rise / fall, delay, sclk ahead of inj_p, loaded by the ring core itself
     - 50.3 %, 95 / 61 ps, 269 ps, 7.5 ps
     - ``make rx``, 1.4 GHz, tt
     - schematic
   * - bias
     - reference current at tt / ss_hot / ff_cold; change from -40 to 125 °C
     - 21.63 / 19.40 / 24.48 uA; +5.8 / +4.1 / +7.9 %
     - ``make bias``
     - schematic
   * - phase_buf
     - delay rising / falling, duty at code 8; trim a code, rising and falling
     - 349 / 372 ps, 51.6 %; 1.03 and 1.12 deg of 700 MHz
     - ``make phase_buf``, 700 MHz, tt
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

The locking range, held-injection, power, rx and bias figures come from the block benches on this version's
ring, which feed no row and are not part of CI. The phase_buf, strongarm, divider and detector figures are of
unchanged blocks from earlier runs.

doc/plots/tuning_tt.png shows the ring's f0 against the DAC code at bands 0, 8 and 15 at tt from the model
bench's block runs, and doc/plots/lock_tt.png the closed loop at tt, both from the whole CI run
(``make plots``).

Not measured yet: locking range per band and corner (lockmap), trim before and after on transistors with the
mismatch spread, total power by block, the jitter estimate, the sampler's crossings of every phase index and
at 1.0 GHz, the closed loop on transistors at ss_hot and ff_cold, and the model at ss_hot. signoff/pending lists
each with its reason.
