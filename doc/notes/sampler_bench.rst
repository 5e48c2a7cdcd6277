Sampler bench
=============

The sampler bench (``benches/sampler.py``, ``make sampler``) runs the sampler on the ring's own nodes in the
reduced deck of the loop bench: bias, rx injecting the ring at the row's forwarded clock, ring_core, the four
phase_buf with the same phase loads, the sampler, and the first divider stages on sclk and ph0, with sclk
from rx and sel from ph180 as at the top level. The band and the centre DAC code come from short free-running runs at the corner.

At the centre code a sweep reads the kept decision of all 128 phase indices. The decision must change twice,
half a turn apart (transition_gap). The two indices on either side of the transition at which a faster ring
reads 1 are then held, one per run, while the DAC steps from 4 codes below the centre to 4 above, six output
cycles a step. Each step moves the locked ring about 1.9 degrees against sclk at tt (1.3 at ss_hot), so the
runs present sampling phases across about 15 degrees round the middle of the locking range, with the product's own sclk and sel.
The two steps whose majority reads 0 and 1 bracket the crossing (``benches/crossing.py``). A further run holds
the lower code of the bracket and lowers the forwarded clock in steps of a quarter of a code's detuning, from
three steps before the lower code to three past the next, each held as long as a DAC step, which places the
crossing to about half a degree. The crossing is measured from the
sampling phase at zero detuning, which is interpolated at the fractional centre code. The bench prints:

- step_centre_deg, the step between the two crossings,
- wrong_decisions, every kept read of the DAC steps 1.2 degrees (one LSB) or more from a crossing that is not
  0 below it and 1 above it, unresolved reads included, out of judged_decisions,
- drift_ps, the move of the nearer crossing, against zero detuning, between runs at -40 and 125 C at the
  corner's process and supply, with the band and the sampler's code fixed as after calibration: each searches
  its own centre DAC code, runs single codes from two below to three above the code that bracketed the
  crossing at the corner's temperature (a coarse run and a run of single codes where that holds no single
  flip), and then the clock steps,
- edge_drift_ps, the move of the same crossing against the sclk edge, and centre_drift_ps, the move of the
  zero-detuning phase against that edge,
- cpu_s, its own CPU time.

The ring locks in either of two states half an output cycle apart, and which one a run reaches depends on
small differences of its start. The kept decision is the same in both, because ph180 then clocks the
flip-flop one sclk edge later, so each run's ring phase is moved into the lock state of the run it is
compared with.

The crossings of all 128 indices at 1.0 and 1.4 GHz, and from them the largest step over the whole turn and the
monotonic order, are not measured. A search of the sampling phase index by index was tried, with sclk from a
second rx fed by a bench clock whose phase a co-simulated controller set, and it was dropped for the two
reasons below. These figures stay on the pending list.

Design failures found
---------------------

The sampler's decision depends on its sampling history. In scratch decks at tt, 1.4 GHz (band 11, DAC 32,
index 0) with sclk from a second rx, a held sclk phase read 1 about 2 degrees below the phase at which a sweep
of 1 degree an output cycle flipped, and with the clock spacing varied between 0.88 and 1.14 periods before
each read, the decisions of one index were not monotonic in phase. The top-plate reset leaves part of the
previous sample on the held nodes, and the reference vcm takes a charge each cycle that depends on the
sampled voltages. In lock the sampling phase is steady and the history settles, which is why the bench above
holds each DAC step for several cycles and reads only after it has settled. A search that moves the phase
every cycle lands degrees away from the steady crossing.

The rx swallows an input pulse after a low shorter than about 270 ps at 1.4 GHz, and with its input stopped its
ac coupling drifts until sclk toggles by itself about every 4.5 ns. The second rx of the search met both.

A search of all 64 crossings to 0.2 degrees at two clocks took about 1,450 s of CPU at one corner before any
settling that the history above needs, over the bench's budget of 20 minutes.

The first run of clock steps at tt (index 27, band 11, DAC 34) reached the other lock state, 180 degrees from
the DAC steps of the same index, and the bench read its crossing at -176.9 degrees and 63 wrong decisions of
117. The ring starts by .ic about 90 degrees from both states, so a 0.1 % change of the first clock period
decides the state. Ring phases are now moved into the reference run's state before they are compared.

With DAC steps alone the crossing was known to the middle of a 1.2 degree gap, so a step between two
crossings read up to 1.2 degrees high or low against a limit of 6 degrees and a nominal 5.6. The clock steps
inside the bracketing code took that to about 0.3 degrees.

At ff_cold the clock steps of index 36 (band 10, DAC 28) read 1 throughout. The DAC run had read 0 at that
code with the ring at 92.4 degrees, but the first clock step, meant to sit one step short of it, placed the
ring at 92.1 degrees, already past the crossing. The clock steps then started three steps short of the lower
code and ended three past the next, later a whole code (eight steps of an eighth), and now three steps of a
quarter of a code, which takes the clock run from 25 steps to 11 for the CPU budget of CI. The DAC steps
span 4 codes each way in place of 6, since a code moves the present ring 1.9 degrees against 1.2 before.

At tt, -40 °C the coarse run read 0 at the ring's 147.0 degrees and 1 at 143.3, but the run of single codes
that followed placed the ring at 146.3 degrees at the same lower code and read 1 at every step. A code's
phase depends on the codes before it by up to a degree within the settling the bench allows. The run of
single codes now reaches one code past each end of the coarse bracket.

At ss_hot, -40 °C the ring needs DAC 80 at band 15 for 700 MHz, so the drift's band search raised a bench
error that ended the whole bench, and the whole run of ``.ci/run`` counted the step, wrong-decision and sweep
figures of that corner as not measured. A failed search at either temperature now leaves only the drift
figures unprinted.

With the temperature-corrected ring, the probe at ss_hot (band 15, DAC 22) read index 95 as 1, 0 and 1 at DAC
offsets -4, 0 and +4, and the bench stopped, in the whole run of ``.ci/run`` and again in ``make sampler
CORNER=ss_hot``; index 96 read 1, 1 and 0. The cause is not settled. The read at +4 was the probe run's
first, and four codes move the ring about 5 degrees there, nearly two index steps; if the crossings of 95 and
96, either side of a quadrant boundary, are out of order at ss_hot, the every-code sweep on the pending list
would show it. Index 95 sits on the other transition from the one the bench uses, whose two indices read
cleanly. An index whose probe reads change more
than once is now left out of the pick and named on the bench's error output. The probe also holds each index
five output cycles and skips the first two and a half, since a new index reaches the kept decision up to two
output cycles later (the next instant, the retiming flip-flop one instant after it, then sel); with three
cycles and 1.25 skipped, a read could still belong to the index before.
