Design review
=============

The plan was reviewed twice before design work, each time by reading the requirements and the plan and working
concrete cases by hand. The first review found eight faults, which the plan carries fixed. The second found four
more cases. After the first closed loop on transistors the netlists, benches and waveforms were reviewed again
(cases 9 to 15), the revised sampler and centring were worked through by hand (cases 16 to 20), and the block
benches were run at the temperature extremes of each process corner (cases 21 to 23). The sampler's rework
gave cases 24 to 27, and a review of the loop at three corners and of the revised plan gave cases 28
to 45. The tables keep each finding with its failing case, its severity, the fix, and the test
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
     - The model's drift rows and the logic bench's zero-detuning check. Centring by the lock edges gave way to
       zero detuning found by counting (case 37). The logic bench meets it (``make logic``, model), and the
       model's drift rows are met at every corner (``make model-bench``, whole CI run of 9d57bc8, model). The rx's three identical buffers are built. Loaded with the ring's injection inputs and the sampler's clock input,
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
       cases 10 and 34). Pending with cases 32 and 45: in the first attempts the loop held lock without slips, but the sampler's crossing lay
       far from the middle of the locking range, so the DAC walked away from its preset (design notes of the
       closed loop, and case 9).
   * - 4
     - An input between two band centres locks in both bands, both count 128, and the residue can be a full step.
     - medium
     - Band refinement with the DAC parked half a step above 32 and one more decision.
     - Logic bench case with the input midway between two band centres. Met (``make logic``, model): the
       32-clock count at DAC 32 picks the nearer band and two 128-clock counts set the DAC.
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
     - Trim rows over mismatch with all four spacings printed. The trim logic is built and meets its cases in
       the logic bench (``make logic``, model); the trim bench is to come (pending).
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
     - Model row drift_detune with the sampler's measured crossing drift. Met at every corner in the whole CI
       run of 9d57bc8: 0.411 at tt, 0.359 at ss_hot and 0.208 at ff_cold (``make model-bench``, model).
   * - 19
     - At band 8 the DAC reaches +11.7 % above code 32 at tt, but only +9.1 % and -11.7 % at ss_hot, where its
       gain falls to 0.34 % a code. With the input 5 % above the band after refinement the upper lock edge lies
       beyond code 63, centring parks 0.12 of L off, and a cold lock heated by 6 % rails the DAC and changes
       band while still locked.
     - high
     - The DAC reaches at least -14 % and +14 % at every band and corner, and refinement parks the DAC at the
       code that the last count predicts.
     - Lockmap prints the reach of every band, and the model's drift rows also run at clocks midway between
       band centres. Pending: no lockmap bench yet; the model's drift rows, midway clocks included, are met at
       every corner (``make model-bench``, whole CI run of 9d57bc8). The end-band rows
       dac_reach_up and dac_reach_down judge bands 0 and 15 (case 43).
   * - 20
     - Trim takes 108 decisions once the half-step decisions are counted, each waiting 5 τ with τ up to 72 ns
       hot, so trim ends near 47 µs against 40.
     - medium
     - Waits scale with the step, from 4.2 τ for the MSB down to 1.4 τ. Trim takes 20 µs and ready rises at
       28.5 µs.
     - Model row trim_time. The logic bench reaches ready at 35.5 us at 1.0 GHz (``make logic``, model); the
       model's row reads 35.55 / 35.54 / 35.23 us at tt / ss_hot / ff_cold (``make model-bench``, whole CI run of
       9d57bc8, model). Met.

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

Review of the loop at three corners
-----------------------------------

The landed loop, sampler, ring, bias and bench code were read again as netlists and scripts, and parts were run
again: the end-band bench at every corner, a ring deck at ss_hot with probes on the tails and injection gates,
m= against repeated instances, the behavioural loop with a random sampler over 20 seeds, the tests with single
changes applied to copies of the bench code, and the bench costs recomputed from measured rates. A later
review of the revised plan worked small models of the counter and the acquisition loop (cases 41 to 45).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 28
     - The band code switched capacitance alone, so its steps were uneven (4 % at band 0, 11 % at band 15), and
       the band that the specification describes, capacitors and tail-current segments switched together, was
       not built.
     - high
     - Tail-current segments switched with the capacitors, sized for about equal steps of at most 7.8 %, with
       f0 at fixed codes still within 6 % from -40 to 125 °C at every band.
     - Row band_step (end-band bench, every band at the corner's temperature) with ring_drift. Met at the second attempt: a lower band ratio with a 10 fF capacitor unit and band segments on 1.2 um fingers gives steps of at most 6.74 / 7.06 / 6.33 % at tt / ss_hot / ff_cold, and ring_drift 4.54 / 3.97 / 4.96 % (``make endbands``, whole CI run, schematic).
   * - 29
     - The ring had no margin for drawing. Band 15 at DAC 32 ran at 728 MHz at ss_hot; at 0.8 of that once
       extracted, and with L, the upper lock edge at DAC 63 lies near 680 MHz. A fixed 40 fF a node stood where
       the layout's capacitance will be, and band 0 at ff_cold ran at 482 MHz against 500.
     - high
     - Wire loads estimated from a floorplan of the drawn cell and the fixed capacitor cut by that amount; the
       tuning ratio widened until both end-band rows hold with the ring nodes' wire load doubled.
     - Rows endband_high_doubled and endband_low_doubled with the ring nodes' wire load doubled, and the floorplan table in the ring_core notes. Met at tt, ss_hot and ff_cold: band 15 at least 751.8 MHz and band 0 at most 452.8 MHz with the load doubled (``make endbands``, whole CI run, schematic). Band 15 at DAC 32 runs at 795.2 MHz at ss_hot, under the plan's 880 MHz, since holding that would put the highest f0 near 1.46 GHz at ff_cold and leave no room on the 7.8 % step.
   * - 30
     - The tails and the injection source sat in triode at ss. The tail averaged 0.27 V (0.08 V at its lowest)
       and the injection source 62 to 80 mV, so the source gave 43 to 60 % of its mirrored current and the tail
       current swung 237 to 575 µA each cycle. L followed the tail's common mode rather than the bias.
     - high
     - At least 0.3 V across every tail, injection and DAC current source at ss, 1.71 V, -40 and 125 °C.
     - Row ring_headroom at ss, 1.71 V, -40 and 125 °C, judged on the locked run's settled end. Met at the second attempt: 0.338 V at ss_hot with 12 um pull-ups, a stiffer tail diode and wider DAC switches (``make endbands CORNER=ss_hot``, whole CI run, schematic).
   * - 31
     - The injection gates swung above the supply, 0.36 to 2.18 V at ff, 1.89 V, 125 °C, through 200 fF onto a
       gate biased at 0.6 vdd. The rx bench hid it by loading inj_p with ideal sources.
     - high
     - Gate swing held inside the supply, and the rx bench loaded with the ring's own injection inputs.
     - Row injection_gate_swing at ff, 1.89 V, both temperatures; the rx bench loads inj_p and inj_n with the ring core itself. Met: 1.64 V at most (``make endbands CORNER=ff_cold``, whole CI run, schematic).
   * - 32
     - The loop verdict could not fail for a sampler that decides nothing. Its preset lay 4 codes inside a
       locking range about 28 codes wide, and a random sampler in the behavioural loop raised the lock flag in
       20 of 20 seeds. On transistors the loop steered, but to the wrong place: at tt the DAC dithered round
       code 29 while the crossing measured open loop lay at 32.
     - high
     - The preset lies at least 8 codes from the crossing code measured at that corner in the same deck, from
       below at tt and ff_cold and from above at ss_hot, and locked also needs the DAC to reach that crossing
       code (case 45). The bench prints the DAC trace.
     - loop_lock_typical and loop_lock with the revised verdict; pytest cases in which a random-sampler trace of the behavioural loop reads 0, and settling runs of the model with a random sampler (8 of 8 seeds read 0 at the tt and at the ss_hot figures). Met at tt, ss_hot and ff_cold in the whole CI run (schematic): at tt the closed loop on transistors entered at DAC 27, the DAC's last two turning points average 36.5 against the crossing code 36.18, 0.37° peak to peak; at ss_hot and ff_cold the model settling run ends at a mean of 29.5 and 33.5 against crossing codes 29.02 and 33.26, and ten logic clocks on transistors started there hold with 2.87° and 1.28° peak to peak and no slip (``make loop``).
   * - 33
     - The phase sweep held each index for 2.25 output cycles and read it after 1.25, but a new index reaches
       the kept decision up to two cycles later, so every transition read one index late. At 1.4 GHz, tt the
       judged pair (indices 30 and 31) crossed at +1.98° and +4.25°, both on one side of zero detuning.
     - high
     - Each index held at least 4.5 output cycles and read after 2.5, and the sampler bench fails unless the
       judged pair's crossings lie on opposite sides of zero detuning.
     - The loop bench's sweep holds each index 4.5 output cycles and reads after 2.5; the sampler bench exits with an error unless its pair brackets zero detuning. Met at tt, ss_hot and ff_cold in the sampler bench and the loop bench (whole CI run).
   * - 34
     - The closed loop's run was capped at 1300 ns whatever the clock, while its timing scales with the logic
       clock (fin/16). A run at 1.0 GHz could not hold the flag for 100 cycles before the cap.
     - medium
     - The cap counted in logic clocks and scaled with the input clock, and the reason printed when a run ends
       unfinished.
     - The behavioural loop (``make loop-behavioural``) runs at 1.0 and 1.4 GHz with the cap in logic clocks (170), locking 1295.8 and 925.5 ns after the entry (model). Met.
   * - 35
     - The tests did not reach the arithmetic behind the rows. With min changed to max in the end-band pick, the
       zero-detuning sign flipped, the centre code's gain scaled by 16, the sampling or sel edge swapped, or the
       lock window halved or its spread doubled, every test still passed.
     - medium
     - That arithmetic moved out of the benches' main functions into functions with known-answer tests that
       catch each of these changes.
     - pytest: known-answer tests in the end-band, loop, sampler and model benches, each shown to fail with the listed single changes applied to a copy. Met.
   * - 36
     - CI could not fit its budget. The first bench budgets added up to about 500 core-minutes with trim's ten
       samples, the faults' reruns and the ripple row at every corner, and the measured rates were worse.
     - high
     - A CPU budget for each bench summing to 200 core-minutes, each new bench's CPU measured at one corner
       before the next is built, and leaner methods for lockmap, trim, the model and agreement.
     - Every bench prints its CPU time; the README gives each bench's share in the whole CI run of 9d57bc8 (32.9 minutes on 8 cores and 148 core-minutes). Pending: the loop bench (83.1 core-minutes against 50) and the model bench (40.8 against 30) are over their shares (loop_budget, model_budget).
   * - 37
     - A 6-bit DAC cannot reach both lock edges, so centring by a search of the edges parks off centre. At band
       8, tt the ring holds lock from -5.4 % to +15.8 % of f0 round code 32 against a reach of +9.8 %.
     - high
     - Zero detuning is found by counting with the injection held: a 32-clock count predicts the code from the
       nominal DAC gain, and two 128-clock counts correct it; the sampler's phase search runs there.
     - The logic's zero-detuning counts and the logic bench's start cases (zero-detuning code within 2 codes of the model's). Met in the logic bench (``make logic``, model).
   * - 38
     - The residual-detuning budget took 10 ps of crossing drift, but the crossing moved 21.6 ps at ss_hot and
       the ring's zero-detuning phase alone 38 ps, so the terms sum to 0.43 to 0.51 of the 0.5 allowed.
     - high
     - The model takes the crossing's drift at each corner from that corner's own block runs, so drift_detune
       judges the real figure. The sampler's drift rows stay open.
     - The model bench measures the crossing's drift at each corner in its own sampler runs: 27.19 ps at tt, 14.62 ps at ss_hot and 9.29 ps at ff_cold (``make model-bench``, whole CI run of 9d57bc8, schematic block runs), and drift_detune reads 0.411, 0.359 and 0.208 with it (model). Met.
   * - 39
     - The agreement figure as first defined depended on where the step fell. The locked ring settles in about
       three output cycles, and a pointwise largest difference moved between 8 and 47 % with the step's timing
       alone.
     - medium
     - Codes held through the window, each step applied at an input edge in both runs, and the cycle-averaged
       output phase compared from the second output cycle on.
     - To come with the agreement bench.
   * - 40
     - The planted XNOR-resistor fault could not be caught. The filter's DC gain is one, so half the resistance
       leaves every settled average as it was.
     - medium
     - A slip with a DC effect in its place: the detector's fourth spacing pair wired as (ph270, ph90), its catch
       confirmed at tt first.
     - To come with the trim bench: the detector pair fault is listed as a part not built.
   * - 41
     - The first CPU table could not be met at measured rates. The 32 free-running runs alone cost the lockmap
       21 core-minutes, its edges 120 to 500, the model's two ramps a corner 16 to 29, and ripple over 1 µs of
       whole deck 14 to 18 a corner.
     - high
     - Lockmap edges from L fitted to the locked phase at two detunings, one ramp a clock, ripple from two static
       runs, both agreement steps in one run, the injection fault aimed at a model row at tt, and the specification's
       two runs where a corner's closed loop passes 30 minutes.
     - The loop bench runs the specification's two runs at ss_hot and ff_cold (met, case 32). The lockmap, ripple and agreement benches and the injection fault are to come. Pending.
   * - 42
     - The logic has no time reference, so trim's waits are clock counts. Sized for the slowest clock they make
       trim too long at 1.4 GHz; sized for the fastest (87.5 MHz) they last 1.4 times longer at 1.0 GHz, and
       ready came at about 42 µs against 40.
     - high
     - Waits counted for 87.5 MHz and scaled to the step, and the second swap state's search started from the
       first one's code, four codes either side.
     - Model trim_time at 1.0, 1.2 and 1.4 GHz, and the logic bench's start cases (ready within 40 us). Met in the logic bench (35.5 us at 1.0 GHz) and in the model at every corner: 35.55 us at tt, 35.54 us at ss_hot and 35.23 us at ff_cold (``make model-bench``, whole CI run of 9d57bc8).
   * - 43
     - Steps of at most 6.7 % give a tuning ratio of 2.65, but band 15 must reach about 880 MHz at ss_hot for
       drawing while band 0, which spreads 1.76 between ss_hot and ff_cold, stays under 500 MHz; that needs 3.1.
       And ±14 % of reach with an LSB of L/16 at L = 6.6 % cannot fit in 31 codes.
     - high
     - Steps up to 7.8 %, a DAC reach of ±14.5 % with an LSB of about 0.45 % (at most L/14 at the smallest L), and
       segments weighted against the compression of the DAC's upper half.
     - Rows band_step, dac_reach_up and dac_reach_down. Met at the second attempt: the DAC reaches at least +15.56 % and -17.96 % from code 32 at every band, corner and temperature measured, with a 2 um unit and switches twice as wide (``make endbands``, whole CI run, schematic). Its LSB is 0.50 to 0.68 %, above the plan's 0.47 %, since the reach at band 15, hot sets the DAC's size.
   * - 44
     - One 128-clock count does not land within 1.5 LSB. The counter's synchronised samples make each count good
       to ±1, rounding adds 0.5, and a 15 % gain error on the first correction leaves up to 2.8 LSB.
     - high
     - Two 128-clock counts after the 32-clock one, each followed by a correction; band-search windows of 8, 8,
       16 and 16 clocks and the lock flag at the first reversal after the phase search keep lock near 8.5 µs.
     - The logic bench's start case midway between two band centres and the zero-detuning check through the ZCODE register. Met (``make logic``, model); the model's lock_time reads 8.86 / 8.85 / 8.54 us at tt / ss_hot / ff_cold (``make model-bench``, whole CI run of 9d57bc8, model).
   * - 45
     - The first revised verdict judged the mean DAC code over the last 100 cycles, but after the flag the
       tracking gear moves the DAC 1/64 code an update, so it judged only the code at the first reversal, and a
       clean loop would fail about one run in eight on the crossing's ±0.5-code measurement.
     - medium
     - The verdict judges the mean of the DAC's last two turning points within 1.5 codes of the crossing code
       measured in the same deck.
     - loop_lock_typical and loop_lock; pytest known-answer cases of the turning-point mean. Met at tt, ss_hot and ff_cold (case 32).

Lesser findings of the same reviews: the band bank's off capacitors floated their bottom plates below ground and
forward-biased the switch junctions (met: each off capacitor's bottom plate is tied to its node, and the plates stay between 0.45 and 1.85 V (ring notes)); some DAC switch comments gave a wrong reason (met with the DAC's redesign); the sampler's
multiplied devices carried one unit's mismatch in a mismatch run (met: mult= beside m= on the sampler's multiplied devices, with identical figures at tt); vbn carried a wire load in two
blocks (met: vbn's wire load is counted once, in the bias block); the behavioural loop wired a 6-bit phase code into the 7-bit wrapper (met: the behavioural loop uses the wrapper's 7-bit phase code); the README's lock
time said after the acquisition entry but was measured from time zero (met: the loop bench times the lock from the acquisition entry); with the injection held the hold
capacitors still switch at the injection rate, so the zero-detuning count is checked at codes round zero
detuning (pending as sampler_hold_pull: the hold capacitors pull the held ring by about 1.4 % at tt in the ring bench's stand-in).

Later reviews
-------------

After the model and logic landed, their netlists, benches and runs were reviewed again (cases 46 to 59), and
the plan revised after case 59 was reviewed once more (cases 60 to 64). Case 65 came from a review of the sampler's
device voltages.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 46
     - The duty trim could not reach 50 ± 1.5 %. The ring pair swung 0.50 to 1.78 V into phase_buf's first
       inverter, whose threshold is fixed, so the untrimmed duty in lock was 57 to 77 % over corners, while the
       crossing of o1p and o1n sat at 50.0 %.
     - high
     - phase_buf takes its phase from the crossing of its ring pair through a differential first stage (ports
       inp and inn), with five-bit trims sized for mismatch and skew.
     - Row duty_untrimmed (end-band bench). Schematic ring: 1.17 / 0.84 / 2.05 % at tt / ss_hot / ff_cold
       (phase buffer notes). Extracted ring: 1.78 % at ff_cold, met; nan at tt and ss_hot, whose 1.4 GHz runs
       do not hold lock (whole CI run of 12d2eab, extracted). Pending.
   * - 47
     - Band 15's margin for drawing was not real: the doubled-wire-load row added 13 fF to a node of about
       225 fF, and an extracted ring runs at 0.45 to 0.8 of its schematic.
     - high
     - The ring core is drawn and extracted first, every bench simulates the extracted ring, and the bands
       are tuned on it against a margin row with each node's extracted capacitance raised by 15 %.
     - ``signoff run signoff/ring_core.toml``: DRC clean in Magic and KLayout, LVS match, ringlock met at tt,
       ss_hot and ff_cold, the layout fault caught (SIGNOFF PASS, whole CI run of 12d2eab, extracted). Every bench
       of beiquad.toml simulates the extracted ring. Row endband_margin reads 633.6 MHz at ss_hot, attempt 1,
       pending.
   * - 48
     - The injection pair worked in triode and conducted from tail 2 into tail 1 for 17 % of the cycle, so the
       tails' own waveform set the injection.
     - high
     - A pmos injection pair from its own source, with gate and coupling bias from replica branches, held in
       saturation over the cycle; an own row on the least Vds - Vdsat.
     - Row injection_saturation: 0.223 V at tt and 0.239 V at ff_cold, met; nan at ss_hot, whose 1.4 GHz runs
       do not hold lock (whole CI run of 12d2eab, extracted). Pending.
   * - 49
     - The DAC's major carry at 31 to 32, where the loop works, moved the output phase 3.6° at tt and 5.2° at
       ss_hot within one cycle.
     - medium
     - The upper two bits drive three equal thermometer segments; an own row holds every carry's step.
     - Row dac_step_phase: 6.62° at ff_cold, nan at tt and ss_hot, where the ring has not settled from one carry
       before the next (whole CI run of 12d2eab, extracted); 1.33 / 0.60 / 1.03° on the schematic ring (ring core
       notes). Pending.
   * - 50
     - The fitted locking range was the slope of the locked phase in the middle, not the lock edges, while lock
       held far wider, so one L misplaced the edges.
     - high
     - The model's locking curve takes two figures a band, the range that the middle's slope gives and the lock
       edges with their centre; fit_lock_range is half the width between the edges, fitted to the ring's slips
       past them in the model bench's sweeps.
     - Row fit_lock_range: 9.75 % at tt (125 °C; 15.06 % at -40 °C), met; 9.97 % at ff_cold (``make
       model-bench`` at c78eb90, schematic block runs). On the extracted ring 3.94 % at tt, lock edges -3.74 /
       +4.14 % at 125 °C (whole CI run of 12d2eab, extracted block runs), attempt 3, pending. The injection fault
       aimed at it is pending (fault_injection_gate).
   * - 51
     - The loop at ss_hot and ff_cold was judged by the two-run split, which the project's own closed-loop
       times did not allow, and the short run's verdict passed a DAC that never moved.
     - high
     - The closed loop on transistors at every corner, with the acquisition gear and leaner open-loop runs;
       measurement tests in which a stuck DAC and a step away from the crossing read 0.
     - Rows loop_lock_typical and loop_lock; pytest cases test_loop_dac_that_never_turns and
       test_loop_preset_distance_and_side read 0. On the schematic ring locked = 1 at tt, ss_hot and
       ff_cold (loop notes). On the extracted ring the bench stops at every corner, because the ring does not
       hold lock at the preset 8 codes from the crossing (whole CI run of 12d2eab, extracted). Pending.
   * - 52
     - The CPU table of 200 core-minutes could not hold the benches still to be built.
     - high
     - A table of 230 core-minutes (case 60).
     - The CPU table of 230 core-minutes (case 60), each bench's share and CI's total in the README.
   * - 53
     - The sampler's crossing drift had two measurements that disagreed, the sampler bench's and the model
       bench's.
     - high
     - The sampler's rows read the model bench's sweeps, the crossing that the model takes against zero
       detuning's locked phase and against the sclk edge; the sampler bench is a make target.
     - Rows sampler_step, sampler_wrong, sampler_drift and sampler_edge_drift from the model bench: 6.53°, 0,
       20.36 ps and 1.78 ps at tt, 2.72°, 0, 10.47 ps and 26.08 ps at ff_cold (c78eb90, schematic block runs).
       Pending: sampler_step (tt), sampler_drift (tt, ff_cold) and sampler_edge_drift (ff_cold), the drift rows
       at their second attempt. On the extracted ring at tt: 3.73°, 1, 57.11 ps and 2.40 ps (whole CI run of 12d2eab);
       the bench stops at ss_hot, where the ring holds no lock at its first sweep's 2.5 %, and at ff_cold,
       where no index flips in both sweeps of a run, so every model row there is pending.
   * - 54
     - Two corrections at the nominal DAC gain of 0.46 % a code leave up to 2.55 LSB of zero-detuning error
       when the ring's gain is 0.50 to 0.68 %.
     - medium
     - The second correction uses the secant gain between the two 128-clock counts, divided one bit a clock
       and clamped to half and twice the nominal.
     - Logic bench cases dac_gain_50 and dac_gain_68, swept over a band: largest error 0.70 and 0.71 codes
       (``make logic``, model, commit d09fde7). Met. The nominal gain from the extracted ring is to come.
   * - 55
     - The logic did not meet 175 MHz at ss_100C_1v60 with a 5 % derate.
     - high
     - The arithmetic that acts once a decision split into registered stages that finish inside a filter
       wait or a count's pipeline; ``make sta`` with Yosys and OpenSTA on the kit's slow Liberty.
     - ``make sta``: +0.161 ns worst pre-layout setup slack (commit 12d2eab; +0.069 ns at d09fde7), from -5.03 ns at commit 43f4dd4. Met before
       layout; the flow rows stay pending until the OpenROAD flow runs.
   * - 56
     - trim_owed, set by a loss during trim, was not cleared when a trim from acquisition ended, so a later
       loss under hold re-trimmed a held link.
     - high
     - trim_owed cleared when lock is flagged from acquisition and when any trim ends.
     - Logic bench case hold_after_recalibration; the slip is caught on a copy by
       ``make logic-faults`` (logic_hold_retrim). Met.
   * - 57
     - The logic bench missed one-flop synchronisers, a rail rule of 32 updates and a missing swap state.
     - medium
     - The bench checks the synchronisers' two-clock lag, counts 64 outward updates to the rail flag, gives
       the comparator an offset of 3 degrees, and checks inj_en low and the DAC parked out of band.
     - ``make logic-faults`` catches logic_one_flop_synchroniser (synchronisers), logic_rail_after_63
       (rail_in_acquisition), logic_missing_swap_state (every start case), logic_injection_at_rail_fail
       (rail_in_acquisition) and logic_dac_not_parked (above_every_band, below_every_band, no_clock,
       clock_lost), each on a copy (model). Met.
   * - 58
     - The trim model had no filter, so the logic's waits were never tested.
     - medium
     - The trim path filters the detector's level with the measured time constant and adds the comparator's
       measured offset before the swap's sign.
     - Model trim_time 37.48 µs at tt with a 54.9 ns filter and a threshold within 0.26 mV of zero, 37.01 µs at
       ff_cold with 41.0 ns and -0.52 mV, met (``make model-bench`` at c78eb90, model); 33.48 µs at tt on the
       extracted ring's block runs (whole CI run of 12d2eab); ss_hot and ff_cold pending with the model bench's stops.
   * - 59
     - drift_detune was the worst of three fixed clocks, not of the band, and the ramps ran upward only.
     - low
     - The midway clock is the one whose fitted residual through a ramp is worst, ramped both ways.
     - 1334 MHz at tt and 1013 MHz at ff_cold; drift_lost 0 and drift_detune 0.183 (tt, on the way down) and
       0.166 (ff_cold) over the four ramps (``make model-bench`` at c78eb90, model). On the extracted ring
       drift_detune reads 0.502 at tt (1336 MHz on the way down, L 3.94 %; whole CI run of 12d2eab), pending.
   * - 60
     - The CPU table of 199 core-minutes could not close once the closed loop ran on transistors at every
       corner.
     - high
     - A table of 230 core-minutes, count windows that run from before the acquisition entry, open-loop runs
       of about 300 s a corner, and the second of two side-by-side issues judged on the merged run.
     - The whole CI run of 12d2eab: time and core-minutes in the README. The end-band bench (14.2 core-minutes
       against 8) and the model bench at tt alone (21.5, about 64 for three corners against 45) are over their shares,
       and the loop bench's closed loop is not reached on the extracted ring; pending endbands_budget,
       model_budget and loop_budget.
   * - 61
     - With every trim wait sized for the slowest filter plus 20 % ready came at 39.4 µs at 1.0 GHz, and
       pipelining would add about 1.8 µs.
     - high
     - Later steps of a search wait fewer time constants; the comparator's offset is measured once for the
       duties and once for the spacings, so the other searches run once.
     - Logic bench: ready at 33.60 µs at 1.0 GHz with the 3 degree offset and the pipelined RTL (``make
       logic``, model, commit d09fde7). Met in the logic bench; the model's trim_time is to come.
   * - 62
     - Residual detuning had two definitions, from zero detuning and from the centre of the lock edges.
     - high
     - Measured from zero detuning over L taken as half the width between the edges.
     - drift_detune as in case 59, which measures it from zero detuning. Built; the row is pending on the
       extracted ring.
   * - 63
     - The DAC-step row could not be measured at one clock, since a band's lock spans only 11 to 17 codes.
     - medium
     - Each carry locked with the forwarded clock at twice f0 at the carry's lower code.
     - Row dac_step_phase as in case 49.
   * - 64
     - Pending parts that no issue had built: start-up at every code, wire loads counted twice, the
       comparator offset in the model, the model deck's fixed start phase, the sampler's index memory and the
       sampler and receiver items over temperature.
     - high
     - Each item given to a part: the buffers, start-up and wire loads with the ring core, the model's items
       and the index memory with the logic and model, the sampler and receiver over temperature later.
     - Row ring_startup met at tt, ss_hot and ff_cold and both temperature extremes (whole CI run of 12d2eab, extracted),
       and ``make ring-startup`` recorded in the ring core notes (pending ring_startup for the slow bands'
       settling); wire loads of sclk and clk counted once; the model's comparator offset and start phase
       built; the index memory met in the logic's phase search and pending on transistors; the sampler and
       receiver items stay pending for their own work.
   * - 65
     - The sampler's track-and-hold drives its 1.8 V devices to 2.3 to 2.4 V every cycle.
     - high
     - A half-rate track-and-hold whose held nodes are the top plates, with dummy plates, the fourth mend after three left out (sampler notes).
     - Row sampler_device_voltage, sampler stress bench: 1.94 / 1.88 / 2.08 V; met at tt and ss_hot, pending at ff_cold.
