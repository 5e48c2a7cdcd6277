Closed loop
===========

The closed-loop bench (benches/loop.py) runs the whole analog top level, beiquad_analog, on transistors with
the logic co-simulated through d_cosim and Verilator. The band, DAC and sampler phase lines reach the analog
blocks through kit buffers (sky130_fd_sc_hd__buf_2). The trim and detector lines, which the logic holds still
during the run, are driven straight from their dac_bridge. clk, ck_ref8, samp_q and det_q reach the logic
through kit buffers and adc_bridges. Each phase carries the clock devices of four strongarm cells and 20 fF of
wire, copied from the strongarm cell at run time so that the load follows the cell.

Before the closed loop the bench finds its own operating point at the corner it is given, with nothing typed
in. Free-running runs of a reduced deck (bias, rx, ring_core, the four phase_buf and the sampler, cut from
beiquad_analog at run time) pick the band whose f0 at DAC 32 lies nearest half the forwarded clock, and two
more at DAC 16 and 48 give the centre code, where f0 is half the forwarded clock. At the centre code a sweep
steps the sampler's phase index through all 64 values and reads the kept decision of each. The two indices on
either side of each transition are then held one per run while the DAC steps 1, 3 and 6 codes either side of
the centre, which shows which transition turns 0 into 1 as the ring speeds up. Of its two indices, the one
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

The loop settles about 1.5 codes below the centre, while the open-loop bracket put index 27's flip 2 codes
above it. The reduced deck lacks the dividers and the detector, whose loads on sclk and on the phases move
the sampling instant and the kept decision's timing a little. The difference is 4° of output phase, less than
one phase step.

At the other corners the same bench found band 14, centre 39 and phase index 25 at ss_hot, and band 9, centre
27 and index 27 at ff_cold. At ss_hot the loop moved the DAC from 35 to 40 and locked (flag at 900 ns,
locked = 1). At ff_cold it held lock with the flag at 999 ns and 0.22° peak to peak, but the DAC ended at its
preset of 23, so locked = 0: the open-loop bracket put index 27's flip half a code below the centre, and the
closed loop settles about 4 codes lower, as at tt. Including the dividers and the detector in the open-loop
deck, or a phase search in the logic that runs on the whole IP, would remove that offset.

CPU time of the run above, on one core: 364 s for the open-loop runs (up to four side by side) and 1699 s
for the closed loop, 1.48 s per simulated ns. The first run of attempt 3 took 1357 s for 1100 ns (1.23 s per
ns) on a less loaded machine. At ss_hot the closed loop took 1123 s for 1049 ns, and at ff_cold 1939 s for
1148 ns, over the 30 minutes of one core that the closed loop may take at a corner.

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
