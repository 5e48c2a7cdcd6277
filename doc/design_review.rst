Design review
=============

The plan was reviewed twice before design work, each time by reading the requirements and the plan and working
concrete cases by hand. The first review found eight faults, which the plan carries fixed. The second found four
more cases. The table keeps each finding with its failing case, its severity, the fix, and the test or run that
covers it. Status is *met* where that test or run exists and passes, *pending* where it is listed in
signoff/pending, and *to come* where it arrives with the part it guards.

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
       three identical buffers are built and show 0 ps skew between sclk and inj_p at tt (rx bench).
   * - 2
     - The DAC span counted the temperature drift once, so a ramp across the range after locking at one end rails
       the DAC near 85 °C and forces a new band.
     - high
     - Span of ±13 % from code 32, LSB 0.41 % and at most L/16, L at least 6.6 %, drift held to 6 % by the bias.
     - Lockmap span and drift per band, model rows drift_lock and drift_detune. Pending. The ring bench gives
       0.40 % a code and a span of -13.2 % to +11.8 % from code 32 at band 8 (schematic, tt), and L of 9.6 %.
   * - 3
     - Lock confirmation over two 64-clock windows did not fit the loop run, so loop.locked was 0 at every corner.
     - high
     - Free-running counter with 32-clock windows, confirmation during acquisition, loop bench entered at acquisition
       and run for 2.2 µs.
     - Loop bench, rows loop_lock_typical and loop_lock, entered at acquisition and run for 2.2 µs. Pending:
       the loop holds lock without slips, but the sampler's crossing lies far from the middle of the
       locking range, so the DAC walks away from its preset (first attempt, design notes of the closed loop).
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
     - Rows sampler_gate_runts and sampler_gate_pulses (sampler bench, gate leads of 600 to 100 ps) at every
       corner (met). The loop bench counted no runt in its 1.1 µs run at tt but 79 in the 2.2 µs run, once the
       DAC had run to 0 and the gate's timing had moved; not yet explained (pending with loop_lock_typical).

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
     - Rows endband_high and endband_low (end-band bench) at every corner: band 15 at DAC 32 gives 920, 759 and
       1055 MHz and band 0 at DAC 32 gives 346, 308 and 396 MHz at tt, ss_hot and ff_cold. Met. Lockmap rows
       pending. The highest f0 seen, band 15 at DAC 63 at ff_cold, is about 1.14 GHz, so clk stays under
       175 MHz.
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
     - Rows sampler_gate_runts and sampler_gate_pulses at every corner, with gate leads from inside the previous
       sclk pulse (600 to 436 ps) to 100 ps. Met. The closed loop's runt count is not yet 0 (see finding 8).
