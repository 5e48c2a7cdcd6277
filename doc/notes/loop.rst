Closed loop
===========

The closed-loop bench (benches/loop.py) runs the whole analog top level, beiquad_analog, on transistors with
the logic co-simulated through d_cosim and Verilator. The band, DAC and sampler phase lines reach the analog
blocks through kit buffers (sky130_fd_sc_hd__buf_2). The trim and detector lines, which the logic holds still
during the run, are driven straight from their dac_bridge. clk, ck_ref8, samp_q and det_q reach the logic
through kit buffers and adc_bridges. Each phase carries the clock devices of four strongarm cells and 20 fF of
wire, copied from the strongarm cell at run time so that the load follows the cell.

Before the closed loop the bench finds its own operating point at the corner it is given, with nothing typed
in. Every open-loop run is the closed loop's deck: the whole beiquad_analog with its dividers and detector,
the same phase loads and the kit buffers that take clk, ck_ref8, samp_q and det_q into the logic, with the
code lines driven from sources in place of the logic: band, DAC and phase index through the same kit buffers as
the logic drives them, trims, detector and inj_en straight, as the closed loop holds them.

1. Band and zero detuning. Free-running runs hold inj_en low with the forwarded clock running, so the
   sampler and its hold capacitors switch as they do in the logic's own count. The first runs band 8 at DAC
   32 for 90 ns and ends on an input edge. Every node of the analog top at that instant starts the later runs
   (.ic), with the clock sources standing as they did there. On the present ring the receiver's and the
   injection divider's coupling nodes come within 3 mV of their end values by 60 ns and f0 within 0.1 % by
   40 ns (tt, schematic), so the run fails where band 8's f0 differs by more than 0.2 % between its windows
   from 40 and 65 ns (settle_drift_pct). The zero runs then go straight to the band that band 8's f0
   predicts with a 7.5 % step: two runs side by side take two DAC codes 18 apart, and the zero-detuning code
   is where f0 meets fin/2 on the line through them. The neighbours of that band are estimated a band step
   away, the step taken between band 8 and the band measured, and where one lies nearer fin/2 its own zero
   runs follow. The held injection still pulls the free ring at the beat with fin/2, so each frequency is a
   mean over whole beat periods. A code or band step settles in about 8 ns, and every step waits 10 ns.
2. Phase index. With injection on at the zero-detuning code rounded, a sweep reads every eighth phase index
   after 30 ns (the injection gates' bias and the locked phase settle within 0.1 deg in about 25 ns at tt),
   and it ends on an input edge where every node is taken again to start the later locked runs. Two runs
   side by side then read every index between those where the decision changes, beside a third that locks
   the ring at the preset. Each index is held 4.5 output cycles and read after 2.5. This gives the two pairs
   of neighbouring indices between which the decision changes (transition_gap). Of the pair where the
   decision falls as the index rises, the bench keeps the index whose crossing lies beyond the sweep's code
   seen from the preset: the one reading 0 where the DAC climbs from below (tt and ff_cold), the one reading 1
   where it falls from above (ss_hot). A preset 8 codes from the sweep's code then lies at least 8 codes from
   that index's crossing.
3. Crossing code. One run starts 9 codes from the sweep's code on the preset's side, jumps to 2 codes from
   it and steps one code at a time to 3 codes past it, holding the kept index, which must flip from 0 to 1 as
   the ring speeds up. A locked ring follows a single code step within 0.2 deg in about 6 ns at tt, and each
   step waits 8 ns. A last run holds the DAC at the lower code of the flip and steps the forwarded clock in
   quarters of a code's detuning, from 1/8 below it to 13/8 above. Every read is placed at the DAC code where
   the DAC steps give the same phase of the ring against the sampler's clock edge, and the crossing code is
   the middle of the highest placed code reading 0 and the lowest reading 1 (crossing_resolution_codes gives
   the gap).
4. Locking range. The ring's locked phase at the codes of the crossing run gives L in codes by a least
   squares fit of sin 2(theta0 - theta) = (code - zero detuning) / L. The residual detuning printed is the
   crossing code less the zero-detuning code over L.

The closed loop runs on transistors at every corner. It starts from every node of the preset run's end,
with the forwarded clock delayed so that the ring's first edges lie 30 deg after its locked phase there, and
it runs beside the crossing code's two runs, which the verdict needs only at its end. It enters acquisition
(the wrapper's entry 1) with the kept phase index and the DAC at the preset. The wrapper raises a bench-only
flag 13 logic clocks (104 output cycles) after the lock flag, and ngspice stops there, or at a cap of 170
logic clocks (1943 ns at 1.4 GHz). The bench prints loop.locked as the plan defines it, which also reads 0
where the preset lies less than 8 codes from the crossing code measured, with the DAC trace, the lock time
from the entry, the CPU of the closed loop (ngspice's own analysis time) and of the open-loop runs, and the
wall and CPU time of every stage. The specification's two runs (a settling run on the model and reference
cycles on transistors) are not used, since no corner's closed loop takes 30 minutes of one core.

The logic's acquisition gear updates the DAC every two logic clocks on the majority of its kept samples, and
an entry no longer restarts the count windows, which run from the wrapper's hand-back of the clock four
logic clocks before the entry. The lock flag still waits for two agreeing 32-clock windows, so the closed
loop cannot end before about 80 logic clocks (914 ns at 1.4 GHz).

The behavioural loop (``make loop-behavioural``, benches/loop_behavioural.sp) closes the same co-simulated
logic round an Adler ring in the phase domain and a sampler that reads the sign of the ring's phase, at 1.0
and 1.4 GHz in one deck, each capped at 170 logic clocks. From preset 24 with the crossing at 32.4 it locked
1295.8 ns after the entry at 1.0 GHz and 925.5 ns after it at 1.4 GHz, the DAC ending at 32 (model).

Verdict on cases that must fail
-------------------------------

The verdict was tried on cases that must read 0 (tests/test_loop_bench.py and tests/test_loop_verdict.py). The
random-sampler trace of tests/cases (the behavioural loop with a seeded coin for a sampler, preset 24, crossing
32.4) reads 0: its last two turning points average 27.50, 4.90 codes from the crossing. Regenerated in a
scratch folder with the logic's acquisition gear, the coin moves the DAC between 23 and 29 and again ends at
27.50 and reads 0, while the behavioural sampler reads 1 (33.5, model). A stuck code (the trace stays at the
preset) reads 0 with no turning point, a DAC that steps away from the crossing from either side reads 0 on its
mean end code, and a lock-flag drop of 50 ps inside one output cycle of the last 100 reads 0.


Attempts at loop_lock_typical
-----------------------------

Each attempt is a closed-loop run at tt, 1.4 GHz.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sampler
     - Run
     - Outcome
   * - 1
     - strongarm on o1p and o2n, clock gated by ph0
     - the loop deck cut to 1.1 µs (band 11, centre DAC 26, preset 22)
     - no slip, 2.7° peak to peak, but the DAC walked down from 22 to 11, no lock flag: locked = 0
   * - 2
     - o2p and o2n with about 80 ps more on the sampler's sclk, in a scratch copy of the netlists
     - the same 1.1 µs deck
     - the DAC rose past the centre to 33 with no lock flag: locked = 0
   * - 3, first run
     - track-and-hold sampler, phase index 27 found open loop (flip 2 DAC codes above the centre)
     - ``make loop`` with the run capped at 1.1 µs
     - DAC 28 to 30, lock flag at 999.6 ns, run cut at 1100 ns before the flag had held 100 cycles:
       locked = 0. The cap was raised to 1.3 µs.
   * - 3
     - as above
     - ``make loop`` (band 11, centre DAC 32, preset 28, phase index 27)
     - no slip, output phase 0.22° peak to peak over the last 100 cycles, DAC 28 to 30 with the lock flag at
       999.6 ns, stopped at 1148 ns: locked = 1. The row is met.
   * - 4
     - sampler with the reworked track-and-hold and a 5-bit phase code (sampler notes), phase index 31
       (flip half a code below the centre)
     - ``make loop`` (band 11, centre DAC 35, preset 31), in the whole run of ``.ci/run``
     - no slip, 0.22° peak to peak, DAC 31 up to 34, down to 31 and back to 33 with the lock flag at
       999.6 ns, stopped at 1148.2 ns: locked = 1. The row is met.
   * - 5
     - as in 4, on the temperature-corrected bias and the ring at one current density (ring_core and bias
       notes), phase index 30 (flip 2 codes above the centre)
     - ``make loop`` (band 12, centre DAC 30, preset 26), in the whole run of ``.ci/run``
     - no slip, 0.20° peak to peak, DAC 26 to 29 with the lock flag at 1079.8 ns, stopped at 1228.3 ns:
       locked = 1. The row is met. At ss_hot (band 15, centre 22, index 31) DAC 18 to 19, flag at 900.0 ns;
       at ff_cold (band 8, centre 32, index 28) DAC 28 to 29, flag at 908.0 ns; both locked.

   * - 6
     - as in 5, on a redesigned ring installed during this work (band current switched with the capacitors,
       capacitive injection divider), the bench of this section with the preset at least 8 codes from the crossing
     - ``signoff sim signoff/beiquad.toml loop --corner tt`` (band 10, zero detuning 29.31, phase index 13,
       crossing between DAC 29 and 30, preset 21)
     - no slip, 0.53° peak to peak, DAC 21 up to 28, down to 27 and back to 28 with the lock flag 834 ns after
       the entry, stopped at 1066 ns. Its turning points average 27.5, 2.0 codes below the crossing: locked = 0.
   * - 7
     - the sampler and ring of the whole CI run at 19:00, phase-code lines through kit buffers in the open-loop
       runs too
     - ``signoff sim signoff/beiquad.toml loop --corner tt``, the bench with its runs side by side (band 9, zero
       detuning 31.25, phase index 23, crossing code 32.154, L 13.21 codes, preset 23)
     - no slip, 1.51° peak to peak, DAC 23 up to 32 and down to 31 with the lock flag 925 ns after the entry,
       stopped at 1150.7 ns. Its turning points average 31.5, 0.65 codes below the crossing: locked = 1.

In attempt 3 the loop settled about 1.5 codes below the centre, while the open-loop bracket put index 27's
flip 2 codes above it, 4° of output phase apart. The deck was not the cause. A bracket of index 27 on the
whole analog top (every block, the detector and all six divider stages, codes from sources) at tt, band 11,
flipped between DAC 33 and 35 as the reduced deck does, and so did two more runs that locked in the other
lock state. In the closed loop the DAC went 28, 29, 30, 31, 32 and back down to 29 before the lock flag:
rising, the decisions flipped between 31 and 32, and falling between 29 and 30. The sampler's decision at a
given phase depended on the direction from which the phase arrived, by about 2 codes, because its
track-and-hold kept part of the previous sample. With the reworked track-and-hold of attempt 4 the DAC turns
at 34 and 31 round a flip that the open-loop bracket puts at 34.5, and the lock flag rises with the DAC at
33. A run with index 32 (flip at 35.5), before the bracket's steps were put in order, turned at 36 and 33. The reduced deck now carries
the first divider stage on sclk and on ph0, so that those nets carry the whole IP's clock loads.

At the other corners the same bench, with the sampler of attempt 4, found band 15, centre 23 and phase index 33
at ss_hot, and band 9, centre 31 and index 33 at ff_cold. At ss_hot the loop moved the DAC from 19 to 22 and
locked (flag at 900.0 ns, 0.38° peak to peak), and at ff_cold from 27 to 32 (flag at 907.8 ns, 0.22° peak to
peak), locked = 1 at both. With attempt 3's sampler the loop held lock at ff_cold but its DAC stayed at the
preset, 4 codes below the open-loop flip.

CPU time of attempt 4 on one core, in the whole run of ``.ci/run``: 561 s for the open-loop runs (up to four
side by side) and 1286 s for the closed loop at tt, 1.12 s per simulated ns; 490 s and 1101 s at ss_hot; 613 s
and 1648 s at ff_cold. Every
corner's closed loop now fits the 30 minutes of one core that it may take. Attempt 3 took 1699 s at tt,
1123 s at ss_hot and 1939 s at ff_cold for the closed loop, on a more loaded machine.

Runs at the three corners
-------------------------

``signoff sim signoff/beiquad.toml loop --corner C`` at 1.4 GHz, each corner in its own copy of the tree with
one ngspice run at a time (BEIQUAD_LOOP_JOBS=1), schematic netlists, with the logic before its acquisition
gear (tracking gear every 8 logic clocks, windows restarted at the entry).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff_cold
   * - band, zero-detuning code, DAC gain
     - 10, 34.84, 4.22 MHz a code
     - 7, 31.51, 4.34 MHz a code
   * - phase index, crossing code (resolution), L
     - 25, 36.079 (0.16), 17.35 codes
     - 26, 33.251 (0.27), 26.12 codes
   * - residual detuning
     - 0.071 of L
     - 0.067 of L
   * - preset, DAC trace
     - 27, up to 37 and back to 36
     - 24, up to 35 and back to 34
   * - mean of the last two turning points
     - 36.5 (0.42 from the crossing)
     - 34.5 (1.25 from the crossing)
   * - lock flag after the entry, output phase over the last 100 cycles
     - 1017 ns, 0.35 deg peak to peak, no slip
     - 1108 ns, 0.21 deg peak to peak, no slip
   * - loop.locked
     - 1
     - 1
   * - CPU: open-loop runs, closed loop
     - 533 s, 930 s (run stopped at 1241 ns)
     - 592 s, 1365 s (run stopped at 1337 ns)

With the acquisition gear merged, the same bench ran again at tt and ff_cold, and ss_hot ran with the logic
before the gear, all three side by side on a machine shared with other runs (schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (gear)
     - ss_hot (before the gear)
     - ff_cold (gear)
   * - band, zero-detuning code, phase index
     - 10, 34.85, 25
     - 13, 30.14, 20
     - 7, 31.51, 26
   * - crossing code (resolution), L, residual detuning
     - 36.081 (0.16), 17.36 codes, 0.071 of L
     - 28.849 (0.24), 11.41 codes, -0.113 of L
     - 34.063 (0.13), 26.12 codes, 0.098 of L
   * - preset, DAC trace
     - 27, up to 37, then between 35 and 37
     - 38, down to 28 and back to 29
     - 24, up to 35, then between 32 and 35
   * - mean of the last two turning points
     - 35.5
     - 28.5
     - 34.5
   * - lock flag after the entry, run stopped at
     - 788 ns, 1016 ns
     - 1017 ns, 1246 ns
     - 834 ns, 1062 ns
   * - output phase over the last 100 cycles
     - 0.20 deg, no slip
     - 0.91 deg, no slip
     - 0.20 deg, no slip
   * - loop.locked
     - 1
     - 1
     - 1
   * - CPU: open-loop runs, closed loop
     - 1049 s, 1276 s
     - 1093 s, 1492 s
     - 1128 s, 1612 s

The gear brings the lock flag 230 ns and 274 ns earlier and ends the runs about 20 % sooner in simulated time.
The CPU of these three runs is not comparable with the table above: on the shared machine the same 90 ns
settling run took 191 s at tt against 64 s alone. The gear's dither spans three codes round the crossing.

The open-loop runs took 906 s of CPU at tt before these cuts (settling 145 s, bands 88, zero detuning 145,
first sweep beside the preset run 193, fine sweeps 98, crossing 237), against 533 s after them (settling 64,
zero detuning 75, first sweep 117, fine sweeps beside the preset run 113, crossing 164). The two corners
read 3420 s of CPU in all, 57 core-minutes for two of the three, so the bench stays above its 70
core-minutes.


Earlier runs of the same bench on the ring before its 7.8 % band steps: with the sampler before the e8
retiming it read locked = 1 at tt (index 23, crossing 32.154, L 13.21, DAC 23 up to 32 and back to 31; 1617 s of
wall time, 2095 s of CPU) and at ff_cold (index 26, crossing 30.959; reference cycles from 30 to 31 with 2.74°
peak to peak), while at ss_hot that sampler's kept decision read 1 at every index in earlier scratch runs. With
the e8 retiming and no code-line capacitors it read 1 at tt and ss_hot and 0 at ff_cold, where the reference
cycles crossed the DAC's step from 31 to 32 (below).

Failures met
------------

The first run of the shortened settling run at ss_hot stopped with 8 edges in a 15 ns window: band 8 runs
at about 508 MHz there, under the 9 edges the frequency needs. The windows are now 25 ns long and the run 90
ns, and ss_hot read 507.98 and 507.87 MHz in them.

Every step of the DAC between 31 and 32 kicks the output phase for a few cycles by much more than the other
steps. On the ring before its 7.8 % band steps it was 10.5° up and 10.8° down against 3.4° to 3.6° (tt closed
loop), and 15.5° at ff_cold, where one output cycle came 62 ps short. All six code lines change there, and dac5,
whose line carries the largest switches, crosses 26 ps after the other five through the same kit buffer. The
reference cycles at ff_cold with the sampler's e8 retiming dithered across that step (crossing 31.57) and read 0
on the phase peak to peak alone. On the present ring the step still kicks 7.6° against 2.6° to 3.2° (tt closed
loop), so a loop that settles at 31 or 32 takes a phase hit each time its code crosses there. The fix lies with
the ring's DAC (equal edge times on every bit, or the upper bits thermometer-coded) and is open.

The first whole deck ran at 4.5 s of CPU per ns of simulated time. About 900 BSIM4 devices needed 4 Newton
iterations a step, and 300 of them sat in kit buffers on code lines that never move. KLU, reltol of 2e-3
with vntol of 0.1 mV, the step limit at 50 steps a cycle of the forwarded clock, the sixteen strongarm clock
loads merged into four, and the held lines driven from their bridges brought it to 1.2 to 1.5 s per ns.

Device bypass (``option bypass=1``) saved another 15 %, but it made the DC operating point unreliable. At
ss_hot the gmin stepping ended at a point that is no solution of the bias cell (vbn 0.574 V against 0.776 V),
and the ring ran at 250 MHz in band 15 where it runs at 760 MHz from a correct start. Bypass is off, and every
run prints vbn from a plain operating point and fails when the transient starts more than 2 mV away from it.

The first sampler decided 60° to 95° of output phase after sclk, 125 ps of it its gated clock and the rest
the strongarm's own aperture, and it could only pick a fixed pair on a 45° grid. In attempts 1 and 2 the DAC
walked away from the centre. The sampler was rebuilt as a track-and-hold opened by sclk with a phase code
(sampler notes).

Reading the two bracketing indices one after another in a single run disagreed with the sweep, because a
decision of an early sampler version depended on the code before it. Each bracketing index now has a run of
its own, and the comparator's precharge was strengthened so that a decision no longer remembers the last.

In the first run of attempt 3 the lock flag rose at 999.6 ns, after the two 32-clock windows had agreed and the
DAC had reversed, and the 1.1 µs cap cut the run before the flag had held 100 output cycles.

At ss_hot with the sampler of attempt 4 the bench stopped on index 97, whose reads changed twice over the DAC
steps. Band 15's locking range there spans only about 3 codes either side of the centre, the bracket stepped
0, 1, 3, 6, -1, -3, -6, and the jump from 6 codes above the centre to 1 below left the ring out of lock at the
next read. The steps now run in order, and a step whose ring is not locked gives no read.

The open-loop runs of the first versions started from the operating point, where the receiver's coupling
capacitors and the ring's injection gate bias stand as they do with no clock. With the clock running they settle
over about 100 ns (vinj from 0.98 V to 1.075 V on the ring of attempt 5), and f0 moved 4 % with them, about 12
DAC codes, so a short run saw its zero-detuning code and its crossing move while it read them. The bench now runs
150 ns once and starts every later run from every node of the analog top at the end of it, taken on an input
edge so that the clock sources stand as they do at time zero, and the locked runs likewise from the end of the
first locked run, since raising inj_en steps the injection gates' bias again.

With inj_en low the forwarded clock still pulls the free ring: on the ring installed during this work its period
was modulated at the beat with fin/2 by 0.7 % at band 9 and 1.5 % at band 11. A mean over a few cycles was then
off by a few tenths of a percent, a code or more, and a check that the period held steady within a window failed
on the beat alone. Frequencies are now means over whole beat periods.

The phase sweep held each index 2.25 output cycles and read it after 1.25, but a new index reaches the kept
decision up to two cycles later, so every transition read one index late (design review case 33). Every index
is now held 4.5 cycles and read after 2.5.

In attempt 6 the closed loop dithered between DAC 27 and 28 and flagged lock there, while the open-loop runs of
the same deck put index 13's flip between 29 and 30. The ring's phase against the input at each code agreed to
0.2° between the two runs, and so did its phase against the sampler's clock edge, but the decisions did not. The
open-loop runs drove the band, DAC and phase-code lines from ideal sources, the closed loop through kit buffers.
An open-loop run with the lines through the same buffers flipped index 13 between 27 and 28, as the closed loop
did. The sampler kicks its phase-code lines every cycle, and through a buffer's output resistance the kick moves
its crossing by about 3°. The open-loop runs now drive those lines through the same buffers, and the sampler
notes carry the fault.

