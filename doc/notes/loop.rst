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
   32 for 150 ns, long enough for the coupling capacitors of the receiver and of the ring's injection gates
   to settle from the operating point, and it ends on an input edge. Every node of the analog top at that
   instant starts the later free-running and locked runs (.ic), with the clock sources standing as they did
   there. Three runs side by side then take the three bands round the one that band 8's f0 predicts, and the
   one whose f0 at DAC 32 lies nearest half the forwarded clock is kept. Two more runs side by side take two DAC
   codes twelve apart round the code that a gain of 0.4 % a code predicts, and the zero-detuning code is where
   f0 meets fin/2 on the line through them (repeated round the new estimate if it falls outside them). The held
   injection still pulls the free ring, so its period is modulated at the beat with fin/2, by up to 1.5 % on
   the present ring. Each frequency is therefore a mean over whole beat periods, each step held long enough for
   one, and the two codes lie far enough either side of zero detuning for a short beat, where the pull moves
   both alike.
2. Phase index. With injection on at the zero-detuning code rounded, a sweep reads every eighth phase index.
   Raising inj_en steps the injection gates' bias, which recovers over about 40 ns, so this sweep reads only
   after 60 ns, and it ends on an input edge where every node of the analog top is taken again to start the
   later locked runs. Two runs side by side then read every index between those where the decision changes.
   Each index is held 4.5 output cycles and read after 2.5, because a new index reaches the kept decision up to
   two cycles later. This gives the two pairs of neighbouring indices between which the decision changes, half
   a turn apart (transition_gap). On the sampler as built a faster ring reads 1 at the transition where the
   decision falls as the index rises. Of its two indices the bench keeps the one whose crossing lies beyond the
   sweep's code seen from the preset: the index that reads 0 there where the DAC climbs from below (tt and
   ff_cold), the one that reads 1 where it falls from above (ss_hot). A preset 8 codes from the sweep's code
   then lies at least 8 codes from that index's crossing, so the closed loop can start before the crossing is
   measured.
3. Crossing code. One run starts 9 codes from zero detuning on the preset's side, jumps to 3 codes from it and
   steps one code at a time through it to 3 codes past it, holding the kept index, which must flip from 0 to
   1 as the ring speeds up within those codes. A last run holds the DAC at the lower code of its flip and steps
   the forwarded clock in quarters of a code's detuning, from 1/8 below it to 13/8 above. A clock step does not
   move the ring against the sampler's clock edge exactly as the DAC step it stands for (on the ring of attempt
   6 the clock steps up to 9/8 of a code all read 0 where DAC 30 read 1), so every read, of the DAC steps and of
   the clock steps, is placed at the DAC code where the DAC steps give the same phase of the ring against the
   clock edge. The crossing code is the middle of the highest placed code reading 0 and the lowest reading 1,
   and the gap between them is printed with it. The two runs can place the flip up to about a tenth of a code
   apart (a clock step placed at 32.10 read 0 where DAC 32 read 1 on the ring of 17:30), and where they overlap
   by up to half a code the crossing is the middle of the overlap.
4. Locking range. The ring's locked phase at the seven codes of the crossing run gives L in codes by a least
   squares fit of sin 2(theta0 - theta) = (code - zero detuning) / L. The residual detuning printed is the
   crossing code less the zero-detuning code over L.

At tt the closed loop runs on transistors. Beside the first sweep a run locks the ring at the preset, 8 codes
from the sweep's code, for 60 ns and ten output cycles and ends on an input edge. The closed loop starts from
every node at that instant, with the forwarded clock delayed so that the ring's first edges lie 30° after its
locked phase there, and it runs beside the crossing code's two runs, which the verdict needs only at its end.
It enters acquisition (the wrapper's entry 1) with the kept phase index and the DAC at the preset. inj_en comes
from the wrapper. The wrapper raises a bench-only flag 13 logic clocks (104 output cycles) after the lock flag,
and ngspice stops there (``stop when``), or at a cap of 170 logic clocks (1943 ns at 1.4 GHz, 2720 ns at
1.0 GHz). A run that ends unfinished says which condition it did not reach. The bench prints loop.locked as the
plan defines it (measurement notes), which also reads 0 where the preset lies less than 8 codes from the
crossing code measured, the DAC trace, the figures above, the lock time from the entry, and the wall and CPU
time of every stage.

At ss_hot and ff_cold the closed loop on transistors would take the corner past 30 minutes of one core, so the
specification's two runs stand in its place after the same open-loop runs.

* The model settling run (model/settling.py) is the model deck of the model bench with its ring fitted to the
  corner's open-loop runs: f0 linear in the DAC code through fin/2 at the zero-detuning code with the measured
  gain, the locking range L about zero detuning, and the kept index crossing at the ring's locked phase at the
  crossing code. The logic is co-simulated and entered at acquisition with the DAC preset 8 codes from the
  crossing code (from below at ff_cold, from above at ss_hot), the ring 30° behind its locked phase there when
  the logic raises inj_en. The run is judged by loop.locked up to the wrapper's finish flag, as a transistor
  run that stops there.
* The transistor reference cycles are the closed loop's deck entered at acquisition at the code the settling run
  ended on, from the locked sweep's nodes with the forwarded clock delayed so that the ring starts at its locked
  phase at that code. Over the ten logic clocks after the entry no cycle may slip, the output phase must move
  less than 10° peak to peak, and every DAC code must lie within 1.5 codes of the crossing code.

loop.locked at these corners is 1 only when both runs pass. Each run's figures are printed under its name
(settling_ for the model, reference_ for the transistors) with its DAC trace. With a sampler that reads a seeded
random coin in place of the ring's phase, the settling run at the figures of the earlier tt run below (crossing
32.15, L 13.2 codes) read 0 in eight of eight seeds. Its DAC ended 5.7 to 12.7 codes from the crossing, and one
seed slipped 14 cycles. At the figures of the ss_hot run below, from above, eight of eight seeds read 0 too, the
DAC ending 7.3 to 10.3 codes from the crossing.
A reference run at ff_cold started at DAC 34, three codes above the crossing code of 30.96, moved the DAC to 33
and read 0 (3.04 codes from the crossing, no slip, 2.81° peak to peak; transistors, scratch run from the bench's
own functions with the open-loop figures of the earlier ff_cold run below).

The behavioural loop (``make loop-behavioural``, benches/loop_behavioural.sp) closes the same co-simulated
logic round an Adler ring in the phase domain and a sampler that reads the sign of the ring's phase, at 1.0
and 1.4 GHz in one deck, each capped at 170 logic clocks. From preset 24 with the crossing at 32.4 it locked
1295.8 ns after the entry at 1.0 GHz and 925.5 ns after it at 1.4 GHz, the DAC ending at 32 (model).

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

The bench as described above at 1.4 GHz, on the ring with 7.8 % band steps and the sampler whose decision is
taken over as e8 falls, with 50 fF on its code lines (ring and sampler notes). Netlists are schematic; the
settling run is the model fitted to the transistor runs. ff_cold and ss_hot ran one ngspice at a time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff_cold
     - ss_hot
   * - band, zero-detuning code, DAC gain
     - 10, 34.91, 4.16 MHz a code
     - 7, 31.56, 4.31 MHz a code
     - 13, 30.25, 4.25 MHz a code
   * - phase index, crossing code, L
     - 25, 36.240, 17.24 codes
     - 26, 33.257, 25.98 codes
     - 20, 29.196, 11.22 codes
   * - residual detuning
     - 0.077 of L
     - 0.065 of L
     - -0.094 of L
   * - closed loop (transistors) or model settling run
     - transistors: preset 27, DAC 27 up to 37 and back to 36, mean 36.5, 0.78° peak to peak, flag 1017 ns
       after the entry
     - model: preset 25, DAC 25 up to 34 and back to 33, mean 33.5, 0.01° peak to peak
     - model: preset 38, DAC 38 down to 29 and back to 30, mean 29.5, 0.25° peak to peak
   * - transistor reference cycles
     - none (the closed loop runs on transistors)
     - from DAC 33: DAC 33 and 34, no slip, 2.05° peak to peak, at most 0.74 codes from the crossing
     - from DAC 30: DAC 30 and 29, no slip, 3.61° peak to peak, at most 0.80 codes from the crossing
   * - loop.locked
     - 1
     - 1
     - 1
   * - wall time, CPU
     - 1428 s, 1893 s (closed loop 1006 s)
     - 1176 s, 1174 s
     - 997 s, 996 s

At tt the closed loop started 7 minutes after the bench, with at most three runs side by side: 150 s for the
settling run, 35 s (103 s of CPU) for the bands, 62 s (123) for zero detuning, 115 s (180) for the first sweep
beside the preset run, 56 s (113) for the fine sweeps and 1010 s (1226) for the closed loop beside the crossing
runs. At ff_cold the stages took 169 s of CPU settling, 68 s bands, 143 s zero detuning, 152 s first sweep,
126 s fine sweeps, 243 s crossing code, under a second for the model settling run and 272 s for the reference
cycles; ss_hot 157, 98, 139, 124, 103, 211, 0 and 163 s. The three corners took 4063 s of CPU in all.

Earlier runs of the same bench on the ring before its 7.8 % band steps: with the sampler before the e8
retiming it read locked = 1 at tt (index 23, crossing 32.154, L 13.21, DAC 23 up to 32 and back to 31; 1617 s of
wall time, 2095 s of CPU) and at ff_cold (index 26, crossing 30.959; reference cycles from 30 to 31 with 2.74°
peak to peak), while at ss_hot that sampler's kept decision read 1 at every index in earlier scratch runs. With
the e8 retiming and no code-line capacitors it read 1 at tt and ss_hot and 0 at ff_cold, where the reference
cycles crossed the DAC's step from 31 to 32 (below).

Failures met
------------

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

