Design review
=============

The plan was reviewed twice before design work, each time by reading the requirements and the plan and working
concrete cases by hand. The first review found eight faults, which the plan carries fixed. The second found four
more cases. After the first closed loop on transistors the netlists, benches and waveforms were reviewed again
(cases 9 to 15), the revised sampler and centring were worked through by hand (cases 16 to 20), and the block
benches were run at the temperature extremes of each process corner (cases 21 to 23). The sampler's rework
gave cases 24 to 27. The tables keep each finding with its failing case, its severity, the fix, and the test
or run that covers it. Status is *met* where that test or run exists and passes, *pending* where it is listed
in signoff/pending, and *to come* where it arrives with the part it guards.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 1
     - The sampler's crossing was budgeted in injection degrees. Dividing by two, the output moves only ±45° across
       the locking range, so a 15° crossing error leaves half of L as detuning, and a 150 ps sclk path moves the
       crossing by 11° between 1.0 and 1.4 GHz.
     - high
     - Centring after lock parks the DAC midway between the two lock edges found by counting, then a 4-bit sampler
       offset trim is set there. inj_p, inj_n and sclk come from identical buffers with equal loads.
     - Ring bench printing the locked phase at band 8 (lock_phase_b8_d32_deg, tt only so far), the model's
       drift rows and a logic bench case for centring. Pending: centring, the corners and the model. The rx's
       three identical buffers are built. Loaded with the ring's injection inputs and the sampler's clock input,
       sclk follows inj_p by 12.2 ps on the rising edge and 2.3 ps on the falling edge at tt (``make rx``,
       schematic), because the sclk loads are heavier.
   * - 2
     - The DAC span counted the temperature drift once, so a ramp across the range after locking at one end rails
       the DAC near 85 °C and forces a new band.
     - high
     - Span of ±13 % from code 32, LSB 0.41 % and at most L/16, L at least 6.6 %, drift held to 6 % by the bias.
     - Lockmap span and drift per band, model rows drift_lock and drift_detune. Pending. The ring bench gives
       0.40 % a code and a span of -13.3 % to +11.9 % from code 32 at band 8 (``make ring``, schematic, tt), and L of 9.6 %.
   * - 3
     - Lock confirmation over two 64-clock windows did not fit the loop run, so loop.locked was 0 at every corner.
     - high
     - Free-running counter with 32-clock windows, confirmation during acquisition, loop bench entered at acquisition
       and run for 2.2 µs.
     - Loop bench, rows loop_lock_typical and loop_lock, entered at acquisition (its run length is revised by
       case 10). Pending: in the first attempts the loop held lock without slips, but the sampler's crossing lay
       far from the middle of the locking range, so the DAC walked away from its preset (design notes of the
       closed loop, and case 9).
   * - 4
     - An input between two band centres locks in both bands, both count 128, and the residue can be a full step.
     - medium
     - Band refinement with the DAC parked half a step above 32 and one more decision.
     - Logic bench case with the input midway between two band centres. To come with the band search (pending).
   * - 5
     - Sixteen bands of 4 % and a ±7 % DAC give a tuning ratio of 2.23 against the 1.85 corner spread of f0.
     - high
     - Band step raised (see case 1 of the second review) and DAC ±13 %, f0 up to 1.4 GHz, so the logic clock is
       constrained at 175 MHz.
     - Lockmap rows at ss_hot and ff_cold, flow slack at 175 MHz. Pending.
   * - 6
     - The trim never measured the spacing from ph270 back to ph0, so three residuals of one sign pile up there,
       and two one-bit swapped decisions do not cancel an offset.
     - high
     - Fourth spacing measured and closed by a common shift, each search in both swap states with the codes
       averaged, a final half-step decision.
     - Trim rows over mismatch with all four spacings printed. To come with the trim logic and bench (pending).
   * - 7
     - Trim on transistors at the planned rate, lockmap by chirps and the model's ramps would not fit in CI.
     - high
     - Short characterising transients, static lockmap runs four at a time, an event-driven logic clock in the model.
     - CI time recorded in the README. The loop bench is the only long run so far.
   * - 8
     - The sampler's gate rose exactly as the previous sclk pulse ended, giving a runt clock and a decision of
       fixed sign.
     - medium
     - Superseded by case 4 of the second review: the gate passes through a latch that is transparent only while
       sclk is low.
     - Rows sampler_gate_runts and sampler_gate_pulses (gate leads of 600 to 100 ps) were met at every corner
       on the first sampler. The sampler is rebuilt without a gated clock (case 9). Its decision is kept by a
       flip-flop on ph180, whose edge falls about 400 ps into the 714 ps in which the kept decision is steady
       at 1.4 GHz, tt (sampler notes). The sampler bench judges every kept read over 13 DAC codes round the
       middle of the locking range (row sampler_wrong). The kept decision's timing over every lead the whole
       locking range presents is pending as sampler_sel_timing.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 1
     - With a 5.5 % band step the end bands cannot be calibrated from DAC 32: at ss_hot a 1.4 GHz input lies 11 %
       above band 15 at DAC 32, outside L, and ff_cold at 1.0 GHz mirrors this.
     - high
     - Band step raised to about 6.6 %, so that bands 0 and 15 at DAC 32 reach 500 and 700 MHz at every corner.
       The highest clk frequency rises to match.
     - Rows endband_high and endband_low (``make endbands``, schematic) at every corner. With the symmetric ring,
       a track-and-hold input and 6 fF of wire on every ring node, band 15 at DAC 32 gives 884.7, 726.4 and 1020.7 MHz and
       band 0 at DAC 32 gives 337.8, 299.2 and 387.7 MHz at tt, ss_hot and ff_cold. Met at these three corners. The rows at
       -40 and 125 °C of every corner are pending (case 22), and so are the lockmap rows. The highest f0 seen,
       band 15 at DAC 63 at ff_cold, is about 1.14 GHz, so clk stays under 175 MHz.
   * - 2
     - The untrimmed sampler chooses the band during the search, since injection stays on and the ring locks in any
       band within L, so the band centre can sit 7.4 % from the input and the DAC rails during drift.
     - high
     - An enable holds both injection gates at their bias level during band search and refinement, which then decide
       by counts alone. The drift figures also run at clocks midway between band centres.
     - Logic bench case and model drift rows at midway clocks. To come with the band search and the model
       (pending as injection_hold). The rule is in the logic reference.
   * - 3
     - Duty and delay trim share the same 4-bit codes, so a phase with both budgeted errors needs 13.2° on one edge
       against 7 or 8 codes of 1°.
     - medium
     - Five bits for tu and td at the same step, the two errors budgeted as a sum on each edge, and the extra
       decision counted in the trim time.
     - Trim rows over mismatch. Pending as trim_code_range: phase_buf still has 4-bit trims.
   * - 4
     - The sampler gate may rise up to 110° before the sampled edge, so it overlaps the previous sclk pulse by 20°
       and the StrongARM can decide at the gate's own edge, with a fixed sign.
     - medium
     - The gate passes through a latch that is transparent only while sclk is low, so it cannot change during an
       sclk pulse.
     - Rows sampler_gate_runts and sampler_gate_pulses, met on the first sampler, which case 9 replaces. The
       gate has left the clock path. See finding 8 of the first review for the rows that replace them.

Review of the first closed loop
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 9
     - In the first transistor loop the sampler decided 60° to 95° of output phase after the sclk edge. About
       125 ps of that was the gating logic in front of its clock and the rest the comparator's own aperture.
       Its fixed input pair lay on a 45° grid and an offset step of 4.7 mV moved the crossing by less than 1°,
       so the loop drove the DAC away from the middle of the locking range (from 22 to 11 and then to 0 at tt).
     - high
     - A track-and-hold on all four ring nodes, opened by sclk, feeds a linear weighted sum of the two held
       pairs set by a phase code, and a StrongARM with most of a cycle decides on it. Centring searches the
       phase code with the DAC at the middle of the locking range.
     - Row loop_lock_typical, met at tt (``make loop``: band 12, phase index 30, DAC 26 to 29, lock flag at
       1079.8 ns, 0.20° peak to peak, no slip), and loop_lock met at ss_hot and ff_cold, in the whole run of
       ``.ci/run``, on the temperature-corrected bias and ring (case 21). Sampler bench rows at tt, ss_hot and
       ff_cold: sampler_step, sampler_wrong and sampler_sweep are met after cases 24 and 25; sampler_drift
       and sampler_edge_drift are pending (case 25).
   * - 10
     - The whole-IP transient ran at 2.2 to 2.4 s of CPU per simulated ns. The 2.2 µs loop took about
       90 minutes a corner and CI 111 of its 120 minutes, and a 2-core machine could not finish.
     - high
     - Code lines that the logic holds still are driven from their bridge without a kit buffer (1.6 to
       1.75 s/ns), the loop run stops once the lock flag has held 100 output cycles (about 0.9 µs), block
       benches that feed no row become make targets, and the specification's two runs replace a corner whose
       closed loop would take over 30 minutes.
     - The loop bench prints its CPU time. In the whole run of ``.ci/run`` the closed loop took 1286 s at tt,
       1101 s at ss_hot and 1648 s at ff_cold, each under 30 minutes of one core, and the open-loop runs 490
       to 613 s. That run took 34 minutes 23 s on 8 cores and 180 core-minutes of CPU (README). Met.
   * - 11
     - Asymmetries were built into the netlists: one latch NMOS of stage 1 was 10 % wide so that the
       simulation started, the sampler loaded o1p and o2n only, the top level put 6 fF of wire on one ring pair
       and 4 fF on the other, and inj_p, inj_n and sclk had their wire load both in rx and at the top level.
       Each is a quadrature or duty error in the product.
     - high
     - The two ring stages are identical and every bench starts the ring with a small differential .ic on
       stage 1. The four ring nodes carry equal loads, and each wire load sits once, in the block that owns the
       net (rx for inj_p, inj_n and sclk).
     - The ring bench prints the spacing of the four ring nodes at tt (``make ring``, band 8, DAC 32,
       schematic): 90.01°, 89.98°, 89.99° and 90.01°, at most 0.02° from 90°. Met for the ring. The trim bench's figures
       before trim follow with the trim work (to come).
   * - 12
     - The sampler bench drove ideal DC inputs through 1 kΩ with ideal clocks and judged no decision. It read
       met while the loop failed, and a gate lead of 50 ps gave no pulse and a wrong decision.
     - high
     - The sampler bench runs on the ring's own nodes, with clocks from rx and phase_buf, and judges every
       decision.
     - The sampler bench rows of case 9, on the ring's own nodes with sclk from rx and sel from ph180, every
       kept read of the judged DAC steps counted. Met for wrong decisions at tt (see case 17).
   * - 13
     - Pending reasons claimed that no behavioural loop and no reset test existed while both did, and README
       figures named a run (the loop deck cut to 1.1 µs) that no target reproduces.
     - medium
     - Every reason is kept true, and every figure names a make target or a bench with its parameters and
       says schematic, extracted or model.
     - Read at each review. Met for the README and the datasheet, where every figure names its run. The
       closed-loop and sampler rows of the README are left open until those benches have run.
   * - 14
     - The rx bench had no pad or ESD load and gave its three outputs identical ideal loads. The StrongARM's
       clock to q was measured at 250 MHz while the first sampler gave it 350 ps pulses at 1.4 GHz.
     - medium
     - The rx bench has a pad and ESD load and the real next stages as loads, and the comparator is measured at
       the clock it gets.
     - ``make rx``: pad MIM and the kit's ESD diodes on each input, the ring's injection input on inj_p and
       inj_n, the sampler's clock input and a tspc_div2 on sclk. ``make strongarm``: offset, trim step and
       clock to q at the logic clock (87.5 MHz) and the clock load at 700 MHz. Met for both. The sampler
       bench's own figures are to come with case 9.
   * - 15
     - .ci/run required iverilog and yosys without using them, and the co-simulation build read ngspice's
       scripts from a fixed path.
     - low
     - CI installs and checks what it uses, and the path is found from the installed ngspice.
     - .ci/run installs make and g++, checks ngspice, verilator, iverilog, vvp and signoff, all used, and
       benches/cosim/build.sh finds the scripts beside the installed ngspice. Met: .ci/run passed on a fresh
       clone with an empty HOME.

Review of the revised sampler and centring
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 16
     - With sixteen unit pairs steered between the ring pairs at the StrongARM's input, every pair switches
       fully on the ring's ±1.6 V. Codes 0 to 7 then cross at 0° to 7.7°, codes 9 to 16 at 82° to 90°, and code
       8 gives no sign between 13° and 77°. A middle 45° into a quadrant leaves the loop 0.9 of L or more off.
     - high
     - The weighted sum is formed on held values at a swing where it stays linear. On the ring's own tt
       waveforms a linear sum steps by 3.4° to 7.8°, so weights shaped as tangent steps give at most 6°.
     - Row sampler_step on the two indices that bracket the middle of the locking range at 1.4 GHz: met
       after case 24 at tt, ss_hot and ff_cold (2.27°, 3.51° and 3.01°, ``make sampler``). The largest step
       over all 128 indices at 500 and 700 MHz is not measured (pending as sampler_every_code).
   * - 17
     - Parked at its crossing, the sampler sees 13 to 34 mV one LSB away. The StrongARM needs 412 ps at 10 mV
       but sclk stays high for only 357 ps at 1.4 GHz, so the latch keeps the previous decision, which was taken
       180° earlier on the inverted signal.
     - high
     - The StrongARM decides on a held value with most of a cycle, and only resolved decisions reach the logic.
     - Row sampler_wrong, every kept read at DAC codes 1.2° (one LSB) or more from either crossing: 0 of 67
       at tt, 0 of 72 at ss_hot and 0 of 61 at ff_cold (``make sampler``, 1.4 GHz). Met.
   * - 18
     - The residual detuning came to 0.52 to 0.70 of L. A search on the sign alone keeps the lower of the two
       bracketing codes, a full 6° step or 0.21 of L, and 113 to 252 ps of latch aperture that drifts by 15 %
       moves the crossing by 0.15 to 0.33 of L.
     - high
     - The sampling instant is the track-and-hold edge, which drifts by at most 10 ps. A last test with the
       DAC moved by half a phase step keeps the nearer code. The budget is 0.35 of 0.5.
     - Model row drift_detune with the sampler's measured crossing drift. Pending: no model yet.
   * - 19
     - At band 8 the DAC reaches +11.7 % above code 32 at tt, but only +9.1 % and -11.7 % at ss_hot, where its
       gain falls to 0.34 % a code. With the input 5 % above the band after refinement the upper lock edge lies
       beyond code 63, centring parks 0.12 of L off, and a cold lock heated by 6 % rails the DAC and changes
       band while still locked.
     - high
     - The DAC reaches at least -14 % and +14 % at every band and corner, and refinement parks the DAC at the
       code that the last count predicts.
     - Lockmap prints the reach of every band, and the model's drift rows also run at clocks midway between
       band centres. Pending: no lockmap bench and no model yet. On the present ring (case 21) the DAC reaches
       -12.5 % and +9.8 % at band 8 at tt (``make ring``), still short (dac_reach).
   * - 20
     - Trim takes 108 decisions once the half-step decisions are counted, each waiting 5 τ with τ up to 72 ns
       hot, so trim ends near 47 µs against 40.
     - medium
     - Waits scale with the step, from 4.2 τ for the MSB down to 1.4 τ. Trim takes 20 µs and ready rises at
       28.5 µs.
     - Model row trim_time. Pending: the trim logic and the model are not built yet.

Temperature extremes of each corner
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 21
     - The bias current rises from 16.3 µA at -40 °C to 24.4 µA at 125 °C at tt, half as much again, and the
       ring follows it. At fixed codes f0 rises by 17.5 % at band 15 (806 to 947 MHz) and by 44.6 % at band 0
       (283 to 409 MHz), against 6 % in the drift budget. The DAC's ±14 % cannot take that up, so a ramp after
       calibration rails the DAC and forces a new band, and drift_lock fails at every corner.
     - high
     - The bias sums a beta multiplier's current with a gate-source voltage copied onto a resistor, to a
       slope of +3.5 % at tt. The ring's band code switches capacitance alone, since with the band current
       switched too the band ends still pulled apart by 12 to 14 % with the corrected bias: the slope follows
       the tail's current density.
     - Row ring_drift: the end-band bench (``make endbands``) prints f0 at DAC 32 at -40 and 125 °C at bands 0,
       8 and 15 and the largest change; the bias bench (``make bias``) prints the current at both ends. Met at
       tt, ss_hot and ff_cold: 3.33, 3.52 and 5.35 % (schematic); the current rises 3.5, 1.8 and 5.5 %.
   * - 22
     - Since f0 rises with temperature, this ring's extremes are slow and cold, and fast and hot, rather than
       the locked corners. At ss, 1.71 V, -40 °C band 15 at DAC 32 runs at 624 MHz, under 700, and band 0 under
       270 MHz. At ff, 1.89 V, 125 °C band 0 at DAC 32 runs at 560 MHz, over 500. The end-band rows hold at the
       three locked corners and miss at these crossings.
     - high
     - Once case 21 is fixed, the end-band rows are also held at -40 and 125 °C at every corner, so CI covers
       the crossings.
     - endband_high and endband_low take the slowest band 15 and fastest band 0 of the corner's own
       temperature, -40 and 125 °C (one bench, ``make endbands``). Met at tt, ss_hot and ff_cold: band 15 at
       least 903.0, 728.2 and 1112.8 MHz, band 0 at most 363.7, 273.4 and 481.9 MHz (schematic).
   * - 23
     - The drift ramp spans -40 to 125 °C at every process corner, but each block bench ran a corner at one
       temperature. At ss, 1.71 V, -40 °C the rx gives no clock at 1.4 GHz: its pair swings 0.38 V, the first
       stage of the self-biased buffer only 0.43 V, and inj_p stays between 1.33 and 1.74 V. phase_buf's
       untrimmed duty reaches 55.7 % there, while the dividers work at all six points.
     - high
     - The rx is redesigned for gain at slow and cold, and every block bench's own rows also hold at -40 and
       125 °C at every corner.
     - rx, phase_buf, div8, sampler and end-band rows with at = {temp = [-40, 125]}. The end-band and ring
       drift rows and the sampler's drift now run at both temperatures. With the corrected bias (case 21) the
       rx at ss, 1.71 V, -40 °C gives a clock again, duty 57.6 % on inj_p and 54.4 % on sclk (``signoff sim
       benches/design.toml rx --corner ss_hot --at temp=-40``, schematic). Pending: the rx redesign and the
       other blocks' rows come with the corner work.

Found in the sampler work
-------------------------

The sampler bench, scratch decks built from the loop bench's reduced deck, and the closed loop at tt gave four
more findings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 24
     - Sixteen codes a quadrant cannot step by 6° or less. The ring's o1 to o2 spacing of 89.2° to 91.0° over
       tt, ss_hot, ff_cold and 1.0 GHz sets the mean step at up to 5.69°. Weights shaped code by code reach
       5.79° to 5.88° at best with real values, integer unit counts up to 20 a pair 6.04°, and the unit
       mismatch of an 8-unit group is worth about 1°. Linear weights measured 7.94° and 6.94° at tt.
     - high
     - A fifth code bit, 128 indices of about 2.8°, with linear weights 32 - code and code.
     - Row sampler_step at tt, ss_hot and ff_cold. Met at tt, ss_hot and ff_cold: 2.27°, 3.51° and
       3.01° (``make sampler``, 1.4 GHz). The largest step over all 128 indices is pending
       (sampler_every_code).
   * - 25
     - The track-and-hold's instant lay 148 ps ahead of the sclk edge at -40 °C and 82 ps at 125 °C (tt): its
       top plates were held at 1.31 V by pfets at low overdrive, and its standard bottom switches reached
       67 kΩ at -40 °C where the ring crosses. It also kept 9 ps of the previous sample after a 60° phase step,
       and the closed loop's decisions flipped 2 DAC codes apart rising and falling.
     - high
     - Top plates reset to vss by nfets that open on the falling edge of sclk, held nodes precharged to vdd
       each cycle, lvt bottom switches.
     - Row sampler_edge_drift at tt, ss_hot and ff_cold, and the loop bench. The instant moved 2.1 ps
       (tt) and 3.7 ps (ff_cold) from -40 to 125 °C in scratch decks of the first ring. With the bias and
       ring corrected for temperature (case 21) the band stays fixed, and the row reads 17.0 ps at tt,
       14.6 ps at ss_hot and 6.6 ps at ff_cold (``make sampler``); the part of the sampler's own
       instant, its bottom switches' lag and its comparator in that is not yet split. Pending. The closed
       loop locks at all three corners.
   * - 26
     - The ring's own phase at zero detuning moves against the sclk edge over temperature, which the drift
       budget does not count: 10 to 35 ps at ff_cold, 1.4 GHz with hold capacitors of 0.2 to 4.5 fF, whose top
       plates swing by about 1.45 V each cycle at tap-delayed times, and 96 ps at ss, 1.0 GHz with no sampler
       at all. The crossing against zero detuning drifts by that much more than the instant does.
     - high
     - To come with the model: the ring's centre drift enters the drift budget and the model's drift rows,
       and the hold capacitors' swing is kept off the ring nodes.
     - Row sampler_drift (against zero detuning) and the bench's centre_drift_ps. With the first ring and
       bias the zero-detuning phase moved 25.0 ps at tt and 29.9 ps at ff_cold. With the ring at one current
       density and the corrected bias (case 21) it moves 0.7 ps at tt, 38.0 ps at ss_hot and 1.2 ps at
       ff_cold, and the row reads 13.5, 21.6 and 9.2 ps (``make sampler``). Pending; sampler_drift has
       had its three attempts.
   * - 27
     - With the clock stopped, sclk rests high and keeps the hold capacitors on the ring, which then runs
       about 25 MHz slower than when clocked. The loop bench's free-running search put the centre 12 DAC codes
       off at ss_hot, beyond the locking range, with 4.5 fF capacitors and the larger lvt switches.
     - high
     - Hold capacitors of 2.25 fF with switches half as wide, so the instant's rc holds and the pull halves.
       The search with the injection held and the clock running comes with inj_en.
     - Sampler and loop benches at ss_hot: band 15, centre 22, 0 of 72 wrong reads, and the closed loop
       locks (DAC 18 to 19, ``make loop CORNER=ss_hot``). Met. The search with the injection held and the
       clock running is pending (injection_hold).
