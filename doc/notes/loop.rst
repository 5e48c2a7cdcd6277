Closed loop
===========

The closed-loop bench (benches/loop.py) runs the whole analog top level, beiquad_analog, on transistors with
the logic co-simulated through d_cosim and Verilator. The band, DAC and sampler phase lines reach the analog
blocks through kit buffers (sky130_fd_sc_hd__buf_2). The trim and detector lines, which the logic holds still
during the run, are driven straight from their dac_bridge. clk, ck_ref8, samp_q and det_q reach the logic
through kit buffers and adc_bridges. Each phase carries the clock devices of four strongarm cells and 20 fF of
wire, copied from the strongarm cell at run time so that the load follows the cell.

Before the closed loop the bench finds its own operating point at the corner it is given, with nothing typed
in. Free-running runs of a reduced deck (bias, rx, ring_core, the four phase_buf, the sampler and the first
stage of each divider, cut from beiquad_analog at run time) pick the band whose f0 at DAC 32 lies nearest
half the forwarded clock, and two more at DAC 16 and 48 give the centre code, where f0 is half the forwarded
clock. At the centre code a sweep steps the sampler's phase index through all 128 values and reads the kept
decision of each. The two indices on either side of each transition are then held one per run while the DAC
steps in order through 6, 3 and 1 codes below the centre, the centre, and 1, 3 and 6 codes above it, which
shows which transition turns 0 into 1 as the ring speeds up. A step at which the ring's phase moves by more
than 5° within its window holds no lock and its reads are left out. Of its two indices, the one
whose flip lies nearer the centre is used. The same sweep gives the ring's locked phase, from which the
forwarded clock's delay is set so that the ring starts 30° from it.

The closed loop then enters acquisition from DAC = centre - 4 with that phase index, the ring's nodes set by
.ic. The co-simulation wrapper raises a bench-only flag 13 logic clocks (104 output cycles) after the lock
flag, and ngspice stops there (``stop when``), or at 1.3 µs at the latest. The bench prints loop.locked as the
plan defines it, the figures that explain it, and the CPU time of its open-loop and closed-loop runs.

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

Failures met
------------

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
