beiquad datasheet
=================

beiquad divides a forwarded differential clock of 1.0 to 1.4 GHz by two in an injection-locked two-stage
differential ring and delivers four phases at 500 to 700 MHz. It runs from one 1.8 V supply (±5 %) from
-40 to 125 °C on SKY130.

Every figure below names the run that made it and whether it is schematic, extracted or model. The ring
core is drawn and every transistor bench simulates its extracted netlist; the other blocks are schematic.
Locking range per band and corner, trim results on transistors, total power and the jitter estimate are not
measured yet, and signoff/pending lists each of them with its reason.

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
     - 1.0 to 1.4 GHz, differential, from 50 Ω per side, AC coupled on chip, at least 0.3 V at each pad (0 to
       0.6 V behind 50 Ω per side). A clock of 0.15 V at each pad is not received at slow process, 1.71 V and
       -40 °C, and the ring then runs free.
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

Extracted figures come from the ring core as drawn by its layout script and extracted with capacitance only,
the other blocks from their hand-written netlists. Schematic figures are of every block's netlist, the ring
core before it was drawn. Model figures come from the behavioural loop (model/) or from the logic bench's
nominal model of the ring. Unless the run names another, a figure comes from the whole CI run of commit
12d2eab, and the make target reruns it at the corner given.

The drawn ring meets its band rows, but its injection locking range is about half the schematic's (3.92 %
against 9.75 % at tt), so the closed loop cannot yet be entered 8 codes from the crossing, and the rows that
need a 1.4 GHz lock at ss_hot read nothing there. Each such row stands on signoff/pending with its figures. The
sampler's devices stay within the 1.95 V to which the kit's 1.8 V models hold at tt and ss_hot, but reach
2.08 V at ff_cold, where the 1.89 V supply leaves 60 mV for the overshoot of its switching nets.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Value
     - Run
     - Kind
   * - whole IP
     - closed loop at 1.4 GHz entered 8 codes from the crossing (rows loop_lock_typical and loop_lock, at least 1): loop.locked
     - not measured: at tt and ss_hot the ring does not hold lock at the preset, and at ff_cold band 8's f0 moves +0.231 % in the settling run, pulled by the sampler (0.2 % allowed), so the bench stops before the closed loop at every corner
     - whole CI run of 8c12188
     - extracted
   * - whole IP
     - band / zero-detuning code / preset at which lock was lost
     - 11 / 35.88 / 28 (tt); 14 / 32.21 / 40 (ss_hot); none at ff_cold
     - whole CI run of 8c12188
     - extracted
   * - whole IP
     - closed loop on the schematic ring, before the drawn ring and the differential buffers: loop.locked; crossing code; mean end code; residual detuning over L
     - 1 / 36.08 / 35.5 / 0.071 (tt); 1 / 28.85 / 28.5 / -0.113 (ss_hot); 1 / 34.06 / 34.5 / 0.098 (ff_cold)
     - loop bench, ``make loop CORNER=...`` at 184bf78
     - schematic
   * - logic
     - failed checks / cases / clean calibration failure out of band / unknown output bits after reset (rows logic_bench, logic_cases, calibration_fails_cleanly, logic_reset)
     - 0 / 23 / 1 / 0
     - whole CI run (Verilator and Icarus, nominal model of the ring, DAC gain 0.67 %)
     - model
   * - logic
     - reset to lock flag / to ready at 1.0 GHz, with a 3° comparator offset
     - 9.17 / 33.47 us
     - whole CI run, logic bench
     - model
   * - logic
     - slips of design review case 57 caught on copies (``make logic-faults``) / the integrator-sign fault caught by the logic bench in sign-off
     - 6 of 6 / caught
     - ``make logic-faults`` at 12d2eab / whole CI run
     - model
   * - logic
     - worst setup / hold slack before layout at ss_100C_1v60, 175 MHz, 5 % derate; cells, flops
     - +0.161 / +0.656 ns; 7063, 1359
     - ``make sta`` at 12d2eab
     - synthesised netlist
   * - whole IP
     - reset to lock flag / to end of trim, worst of 1.0, 1.2 and 1.4 GHz (rows lock_time, at most 10 us, and trim_time, at most 40 us)
     - 9.08 / 33.38 us (tt), 9.22 / 33.53 us (ff_cold); the model bench stops at ss_hot
     - whole CI run of 8c12188
     - model fitted to extracted block runs
   * - whole IP
     - tracking bandwidth (row track_bandwidth, at most 200 kHz) / losses of lock over four ramps / largest residual detuning over L (rows drift_lock, drift_detune, at most 0.5)
     - 10.25 kHz / 0 / 0.484 (tt); 10.22 kHz / 0 / 0.401 (ff_cold)
     - whole CI run of 8c12188
     - model fitted to extracted block runs
   * - ring_core
     - half the width between the lock edges at 125 °C (row fit_lock_range at tt, at least 6.6 %); the edges at 125 and -40 °C
     - 3.92 %, missed (tt); -3.58 and +4.25 % at 125 °C, -4.57 and +7.08 % at -40 °C; 4.16 % (ff_cold)
     - whole CI run of 8c12188, model bench block runs
     - extracted
   * - ring_core
     - the same on the schematic ring
     - 9.75 % (tt), 9.97 % (ff_cold)
     - ``make model-bench`` at c78eb90
     - schematic
   * - sampler
     - step between neighbouring indices near zero detuning (row sampler_step, at most 6°) / wrong kept decisions (sampler_wrong, 0) / crossing drift against zero detuning and against the sclk edge (sampler_drift, sampler_edge_drift, at most 10 ps)
     - 2.84° / 0 / 55.67 ps, missed, and 0.70 ps (tt); 4.18° / 1, missed / 34.99 and 28.88 ps, missed (ff_cold)
     - whole CI run of 8c12188, model bench block runs
     - extracted
   * - sampler
     - largest terminal voltage of any sampler device, locked at 1.4 GHz at zero detuning, at the corner's
       temperature, -40 and 125 °C (row sampler_device_voltage, at most 1.95 V)
     - 1.94 / 1.88 / 2.08 V (tt / ss_hot / ff_cold), missed at ff_cold
     - whole CI run of 8c12188, ``make sampler_stress``
     - extracted ring
   * - ring_core
     - band 15 at DAC 32, its lowest f0 over the corner's temperature, -40 and 125 °C (row endband_high, at least 700 MHz) / with each ring node's capacitance raised by 15 % (row endband_margin at ss_hot)
     - 841.4 / 728.5 / 984.6 MHz (tt / ss_hot / ff_cold); margin 732.0 / 633.6, missed / 856.5 MHz
     - whole CI run
     - extracted
   * - ring_core
     - band 0 at DAC 32, its highest f0 over the same temperatures (row endband_low, at most 500 MHz)
     - 354.8 / 283.1 / 450.2 MHz
     - whole CI run
     - extracted
   * - ring_core
     - largest change of f0 from -40 to 125 °C (row ring_drift, at most 6 %) / largest band step (band_step, at most 7.8 %)
     - 3.85 / 2.13 / 5.30 %; 6.87 / 7.73 / 6.30 %
     - whole CI run
     - extracted
   * - ring_core
     - DAC reach from code 32, up / down (rows dac_reach_up, dac_reach_down, at least 14.5 %); DAC gain at band 8
     - 15.85 / 18.15 %, 16.53 / 18.92 %, 15.07 / 17.23 %; 0.668 / 0.645 / 0.699 % a code
     - whole CI run
     - extracted
   * - ring_core
     - lowest current-source voltage (row ring_headroom at ss_hot, at least 0.3 V) / highest injection-gate voltage (injection_gate_swing at ff_cold, at most 1.89 V) / least Vds - Vdsat of the injection pair (injection_saturation, at least 0)
     - 0.306 V (tt), none at ss_hot, where no 1.4 GHz run holds lock (missed), 0.329 V (ff_cold) / 1.131, 0.928, 1.276 V / 0.223 V, none at ss_hot (missed), 0.239 V
     - whole CI run
     - extracted
   * - ring_core
     - largest phase step of a DAC carry at band 8 (row dac_step_phase, at most 2.5°) / highest f0 (ring_f0_max, at most 1400 MHz) / start from rest at the reset codes (ring_startup)
     - none at tt and ss_hot, where the ring has not settled between carries, 6.62° at ff_cold (missed) / 1044.5 / 890.9 / 1231.5 MHz / started at every corner and temperature
     - whole CI run
     - extracted
   * - ring_core
     - extracted f0 over schematic f0 at DAC 32, bands 0 / 8 / 15
     - 0.86 to 0.88 / 0.82 to 0.84 / 0.75 to 0.77 at every corner
     - end-band bench at 16367b9 (ring core notes)
     - extracted and schematic
   * - ring_core
     - highest forwarded clock held in lock at band 15 over the DAC span (row lock_high_drawn, at least 1400 MHz)
     - 2005.3 / 1669.8 / 2454.9 MHz
     - whole CI run, signoff/ring_core.toml
     - extracted
   * - ring_core
     - drawn block: area; DRC (Magic and KLayout); LVS; layout fault; wiring on o1p / o1n / o2p / o2n
     - 180.8 x 307.0 um (55513 um2); clean; match; caught by LVS; 60.6 / 63.8 / 62.4 / 63.6 fF
     - whole CI run, signoff/ring_core.toml
     - extracted
   * - phase_buf
     - largest deviation of the four buffered duties from 50 % at mid codes, locked at 1.4 GHz, over the corner's temperature, -40 and 125 °C (row duty_untrimmed, at most 4 %)
     - none at tt and ss_hot, where the 1.4 GHz runs do not hold lock (missed), 1.78 % at ff_cold; on the schematic ring 1.17 / 0.84 / 2.05 % (phase buffer notes)
     - whole CI run
     - extracted
   * - phase_buf
     - delay rising / falling, duty at code 16; trim a code, rising and falling; input capacitance
     - 390 / 400 ps, 50.7 %; 0.64 and 0.63° of 700 MHz; 1.76 fF
     - ``make phase_buf``, 700 MHz, tt, run of f69f32f
     - schematic
   * - rx
     - inj_p duty, rise / fall, delay, sclk ahead of inj_p, loaded by an earlier ring core
     - 50.3 %, 95 / 61 ps, 269 ps, 7.5 ps
     - ``make rx``, 1.4 GHz, tt, earlier run
     - schematic
   * - bias
     - reference current at tt / ss_hot / ff_cold; change from -40 to 125 °C
     - 21.63 / 19.40 / 24.48 uA; +5.8 / +4.1 / +7.9 %
     - ``make bias``, earlier run
     - schematic
   * - strongarm
     - input offset at code 8, offset trim step; clock to q at 10 mV
     - -0.40 mV, 4.27 mV; 432 ps
     - ``make strongarm``, 87.5 MHz, tt, earlier run
     - schematic
   * - tspc_div2
     - three in a chain: ratio, power
     - 8, 0.20 mW
     - ``make div8``, 1.6 GHz, tt, earlier run
     - schematic
   * - quad_det
     - XOR and XNOR averages at 90° spacing; decisions at 89.1° and 91.0° in both swap states
     - 0.835 and 0.835 V; correct
     - ``make quad_det``, 700 MHz, tt, earlier run
     - schematic

The rx, bias, strongarm, divider and detector figures come from block benches that feed no row, run before
the ring was drawn and before the clock wire loads moved to the nets' owners.

doc/plots/tuning_tt.png shows the ring's f0 against the DAC code at bands 0 and 15 at tt from the end-band
bench, and doc/plots/lock_tt.png the closed loop at tt, both from earlier whole CI runs on the schematic ring
(``make plots``); doc/plots/ring_core_layout.png shows the drawn ring core.

Not measured yet: locking range per band and corner (lockmap), trim before and after on transistors with the
mismatch spread, total power by block, the jitter estimate, the sampler's crossings of every phase index and
at 1.0 GHz, and the closed loop on the extracted ring, which stops at its preset. The fitted locking range of
the drawn ring misses its 6.6 % floor at tt (3.92 % at 125 °C) and is on signoff/pending with the runs that
explain it, as is every other figure not met.
