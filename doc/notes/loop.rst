Closed loop
===========

The closed-loop bench (benches/loop.py) runs the whole analog top level, beiquad_analog, on transistors with
the logic co-simulated through d_cosim and Verilator. Codes reach the analog blocks through kit buffers
(sky130_fd_sc_hd__buf_2), and clk, ck_ref8, samp_q and det_q reach the logic through kit buffers and
adc_bridges. Each phase carries the clock devices of four strongarm cells and 20 fF of wire, copied from the
strongarm cell at run time so that the load follows the cell.

Before the closed loop, the bench finds its own operating point at the corner it is given. Free-running runs
at band 8 and its neighbours pick the band whose f0 at DAC 32 lies nearest half the forwarded clock, and two
more runs at DAC 16 and 48 give the DAC code at zero detuning (the centre). An open-loop run at the centre
code, 200 ns long, gives the ring's locked phase against the input. The closed loop then starts with the
preset DAC 4 codes below the centre, the ring's outputs set by .ic to output phase zero, and the forwarded
clock delayed so that the ring starts 30° from its locked phase.

Failures met
------------

The first whole deck ran at 4.5 s of CPU per ns of simulated time, so the 2.2 µs run would have taken close
to three hours. About 900 BSIM4 devices needed 4 Newton iterations a step, and 300 of them sit in the kit
buffers that carry mostly static codes. KLU, reltol of 2e-3 with vntol of 0.1 mV, the step limit raised
from 10 to 14 ps (50 steps a cycle of 1.4 GHz), and the sixteen strongarm clock loads merged into four
brought it to about 2.2 s per ns.

Device bypass (``option bypass=1``) saved another 15 %, but it made the DC operating point unreliable. At
ss_hot the gmin stepping ended at a point that is no solution of the bias cell (vbn 0.574 V against 0.776 V,
with the enable's inverter output at 0.77 V although en was high). The bias then needed about 270 ns to
recover, and the ring ran at 250 MHz in band 15 where it runs at 760 MHz from a correct start. The same
happened at ff_cold, and at tt with the sampler on o1p and o2n, where the ring did not start within 45 ns.
Bypass is off, and every run prints vbn from a plain operating point and fails when the transient starts
more than 2 mV away from it.
The open-loop phase run was first 80 ns long, and its last 20 output cycles still drifted by 6°. The
locked phase settles over about 100 ns, so the run is now 200 ns long and is judged on its last 20 cycles.

The sampler was first gated by ph90, chosen from the ring's phases without the buffers. phase_buf delays
each phase by about 350 ps, close to 90° at 700 MHz, which put the buffered ph90 edge on top of the sampled
sclk edge. ph0 is used instead, and its buffered edge rises about a quarter period before the sampled edge.

The sampler was first wired to the o1p, o1n pair, whose crossing lies 5° from the middle of the locking range
at the sclk edge. The strongarm decides about 125 ps after sclk rises (the gated clock's own delay), which
moves the effective crossing by about 30°, so the loop would have settled near the lower edge of the locking
range. The o1p, o2n pair, 15° to 20° from the middle after that delay, is used until the centring step and
the sampler mux exist.

Attempts at loop_lock_typical
-----------------------------

The row is not met yet. Each attempt is a closed-loop run at tt, 1.4 GHz, entered at acquisition 4 DAC
codes below the centre that the bench finds by itself.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sampler wiring
     - Run
     - Outcome
   * - 1
     - o1p, o2n gated by ph0
     - the loop deck of benches/loop.py cut to 1.1 µs (band 11, centre DAC 26, preset 22); the 2.2 µs run is
       part of every ``signoff run``
     - no slip, output phase 2.7° peak to peak over the last 100 cycles, no runt, but the DAC walked down one
       code per update from 22 to 11 and no lock flag rose, so loop.locked is 0
   * - 2
     - o2p, o2n gated by ph0, with two more inverters (about 80 ps) on the sampler's sclk input, in a scratch
       copy of the netlists only
     - the same 1.1 µs deck, started 31.8° from the locked phase
     - no slip, 2.7° peak to peak, no runt; the DAC now rose from 22 through the centre and was still rising at
       33 when the run ended, with no lock flag, so loop.locked is 0 and the crossing lies above the centre

Open-loop runs at band 11 with the forwarded clock at 1.4 GHz and the DAC held at 6, 12, 18, 24, 30, 36 and 42
show why. The sampler on o1p and o2n read a fast ring at every code, and samplers added on o1p, o1n and on
o1p, o2p agree at the codes where the ring holds a steady phase (30 and up). The sampled phase there lies
between 135° and 180° of the ring, about 60° to 95° after the sclk edge, while the design assumed a sampling
instant at the sclk edge. The gated clock's own delay is 125 ps (31°), which leaves 100 to 250 ps to the strongarm's
own sampling instant. That is plausible for a strongarm whose clock to q is 412 ps at 10 mV, but it was not
measured on its own. Below code 30 the
open-loop decisions also change from cycle to cycle. The fix needs parts not built yet:
the samp_sel mux to pick the pair nearest the measured sampling instant, and the centring step with an
offset trim that covers about 25° of phase. A mV offset trim of ±35 mV moves the crossing by under 3° on
the ring's steep edges, so the trim must act on time (for example the gated clock's delay) or on a
differential pair of much smaller swing.
