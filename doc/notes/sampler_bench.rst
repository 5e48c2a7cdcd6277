Sampler bench
=============

The sampler bench (``benches/sampler.py``, ``make sampler``) runs the sampler on the ring's own nodes in the
reduced deck of the loop bench: bias, rx injecting the ring at the row's forwarded clock, ring_core, the four
phase_buf with the same phase loads, and the sampler, with sclk from rx and sel from ph180 as at the top
level. The band and the centre DAC code come from short free-running runs at the corner.

At the centre code a sweep reads the kept decision of all 64 phase indices. The decision must change twice,
half a turn apart (transition_gap). The two indices on either side of the transition at which a faster ring
reads 1 are then held, one per run, while the DAC steps from 6 codes below the centre to 6 above, six output
cycles a step. Each step moves the locked ring about 1.2 degrees against sclk, so the runs present sampling
phases across about 15 degrees round the middle of the locking range, with the product's own sclk and sel.
The crossing of an index is the middle of the two steps whose majority reads 0 and 1 (``benches/crossing.py``),
measured from the sampling phase at zero detuning, which is interpolated at the fractional centre code. The
bench prints:

- step_centre_deg, the step between the two crossings,
- wrong_decisions, every kept read of the two steps either side of each crossing that is not 0 below it and 1
  above it, unresolved reads included, out of judged_decisions,
- drift_ps, the move of the nearer crossing, against zero detuning, between runs at -40 and 125 C at the
  corner's process and supply, each with its own band and centre search,
- cpu_s, its own CPU time.

The crossings of all 64 indices at 1.0 and 1.4 GHz, and from them the largest step over the whole turn and the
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
