Sampler bench
=============

The sampler's rows are read from the model bench's locked sweeps (model notes), so the crossing's drift has one
definition and one measurement; this bench is a make target of benches/design.toml and its figures below are
kept as a record.

The sampler bench (``benches/sampler.py``, ``make sampler``) runs the sampler on the ring's own nodes in the
reduced deck of the loop bench: bias, rx injecting the ring at the row's forwarded clock, ring_core, the four
phase_buf with the same phase loads, the sampler, and the first divider stages on sclk and ph0, with sclk from
rx and sel from ph180 as at the top level. Every figure is schematic.

Zero detuning
-------------

Free-running runs with the forwarded clock stopped find the band and the DAC code of zero detuning. Band 8 runs
first at DAC 32, then the band guessed from it and its neighbour on the side of the target, stepped in one run.
At the band whose f0 lies nearest half the forwarded clock, f0 is taken six codes either side of the code that
the nominal DAC gain predicts, and zero detuning is interpolated between them. The pair of codes moves until
the estimate lies within a code of them. Each step is read over its last four periods. The ring's f0 settles to
0.1 % only about 25 ns after its start by .ic or after a DAC step, so the first step is read from 30 ns and every
later one 20 ns after its code changes. A step whose period still changes by more than 0.2 % between the halves
of its window stops the bench. The runs that only pick the band read from 12 ns and 6 ns after each step, and
allow 2 %.

The locked runs hold the DAC at the code nearest zero detuning and set the forwarded clock so that the ring is
detuned as the fractional code would detune it. A clock step worth a fraction of a code then moves the locked
ring's phase against sclk, which is finer than a DAC step and needs no DAC settling. Each locked run waits
25 ns for lock before its first step.

Crossings
---------

Every phase is taken against the falling sclk edge that opens the track-and-hold, as the ring's o1 pair's
upward crossing after that edge. The sampling phase is its negative, so a ring that leads further is sampled
later in its own cycle. A phase index is held at least 4.5 output cycles and read after 2.5. A clock step is
held 4.75 output cycles, its ring phase is the mean over the last two, and its one kept read comes after 3.5,
once the ring has moved and settled.

The pair is searched at zero detuning. Eight indices round index 19 are read in one run, and the two
neighbours at which the kept decision goes from 1 to 0 as the index rises form the pair. There the lower index
reads 1, so its crossing lies below zero detuning, because a faster ring reads 1. A window that reads one value
throughout is followed by the next window on the side of the change, and one that holds the change from 0 to 1
by the window half a turn away. Where crossings out of order give several changes within a window, each change
from 1 to 0 brackets zero detuning; the first is taken and the bench says so. Two clock steps half a code
either side of zero detuning end the search run and give the ring's phase a code there, which turns the steps
below from degrees into codes (1.1 to 3.2 degrees a code have been seen).

One run then steps the clock for each index of the pair, eight steps of 0.75 degree from 0.45 degree on the far
side of zero detuning to 4.8 degrees on its own side, the upper index first. The crossing is the middle of the two
neighbouring steps between which the decisions change from 0 to 1 with the fewest steps reading the other way, so
that one wrong decision is counted and does not lose the crossing. The run's last step sits at zero detuning, and
the crossing is measured from that step's sampling phase. Where both crossings lie on one side of zero
detuning, or an index reads one value at all its steps, the pair moves one index that way and the new index is
run, twice at most. The bench then fails, with the crossings printed, unless the pair's crossings lie on opposite
sides of zero detuning.

The bench prints:

- band, centre_dac and zero_detuning_code at the corner's temperature,
- crossing_nXX_deg for each index of the pair, from zero detuning, and its resolution,
- step_centre_deg, the step between the two crossings (row sampler_step),
- wrong_decisions, every kept read of the steps 1.2 degrees (one LSB) or more from its index's crossing that is
  not 0 below it and 1 above it, unresolved reads included, out of judged_decisions (row sampler_wrong),
- pair_brackets_zero, 1 where the crossings lie on opposite sides of zero detuning,
- drift_ps, the move of the crossing nearer zero detuning, against zero detuning, between -40 and 125 °C at the
  corner's process and supply, with the band and the sampler's code fixed (row sampler_drift),
- edge_drift_ps, the move of the same crossing against the sclk edge (row sampler_edge_drift), and
  centre_drift_ps, the move of zero detuning against that edge,
- cpu_s, its own CPU time.

For the drift, each temperature searches its own zero detuning at the fixed band, then one run steps the clock
for the index alone, eleven steps of 0.75 degree centred on the crossing's offset at the corner's temperature,
and zero detuning last. Where every step reads one value the steps move by their span and run again. At ss_hot
(125 °C) and ff_cold (-40 °C) the corner's own temperature reads the pair's run.

The ring locks in either of two states half an output cycle apart. The kept decision is the same in both,
because ph180 then clocks the flip-flop one sclk edge later, so phases of runs that locked differently are
compared in one state.

Figures
-------

All at 1.4 GHz, schematic, from ``make sampler`` with ``CORNER=tt``, ``ss_hot`` and ``ff_cold`` on the redesigned
ring (band capacitors and tail segments switched together, injection through a capacitive divider). Crossings
are from zero detuning, each to within half its resolution; drifts are from -40 to 125 °C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, zero detuning
     - Pair, crossings (deg)
     - Step (deg)
     - Wrong reads
     - Drift / edge drift / zero detuning's drift (ps)
     - CPU (s)
   * - tt
     - 9, DAC 34.94
     - 18, 19: -4.28, +0.78
     - 5.06
     - 0 of 15
     - 8.13 / 0.05 / 8.19
     - 366
   * - ss_hot
     - 12, DAC 27.51
     - 19, 20: -1.39, +0.57
     - 1.96
     - 0 of 14
     - not measured: at -40 °C the ring holds no lock at zero detuning
     - 315
   * - ff_cold
     - 6, DAC 33.00
     - 21, 22: -0.62, +4.70
     - 5.32
     - 0 of 11
     - 8.60 / 3.47 / 5.13
     - 367

At ss_hot the search read indices 20 and 21 as the pair, both crossing above zero detuning, and the bench moved
it to 19 and 20. The three corners took 1048 s, 17.5 core-minutes against the budget of 15. The redesigned ring
costs about 0.65 s of CPU a simulated ns in the locked runs against 0.55 before, and each run that sets zero
detuning spends 50 ns waiting for the free ring to settle.

The row sampler_sweep, that the kept decision changes twice over the 128 indices half a turn apart at zero
detuning, reads the loop bench's transition_gap, which comes from its phase search in the closed loop's deck.
With every index held 4.5 output cycles, a sweep of all 128 indices in this bench would cost 823 ns of deck,
more than the bench's whole budget at one corner.

The crossings of all 128 indices at 1.0 and 1.4 GHz, the largest step over the whole turn and their order, are
not measured and stay on the pending list.

Design failures found
---------------------

The earlier phase sweep held each index 2.25 output cycles and read it after 1.25, but a new index reaches the
kept decision up to two output cycles later: the next instant, the retiming flip-flop one instant after it,
then sel. Every transition therefore read one index late, and the pair judged at 1.4 GHz, tt (indices 30 and
31) crossed at +1.98 and +4.25 degrees, both on one side of zero detuning. The pair is now searched with each
index held 4.5 cycles, measured, and judged by the side each crossing lies on.

At the operating point rx drives inj_p and inj_n near vdd, so once the clock runs the injection coupling
capacitors' mean lies about 0.8 V from its running value. In lock that pulled vinj from 1.08 to 0.77 V, and the
ring's locked phase crept by 15 degrees over the first 150 ns (tt, band 12, DAC 30), about 4 degrees of it after
the 40 ns that the earlier bench allowed before its first read. The locked runs now start both nodes at
mid-supply (.ic), and the ring then lies within half a degree of its final phase after 14 ns. A few tenths of a
degree still creep over the next tens of ns, so each run reads zero detuning last.

With the clock running and injection held, the same coupling moves vinj by 0.1 to 0.2 V for about 100 ns after
the start, and the free-running ring's period drifted by 4 % in 35 ns (band 8, DAC 32, tt), either way
depending on the start. Zero detuning is therefore taken with the clock stopped, where vinj stays at its bias,
within 10 mV of where it settles in lock.

With only inj_p and inj_n started at mid-supply, the locked ring still crept by about 7 degrees against sclk over
the first 60 ns: rx's input coupling and its self-biased buffers started from the operating point with the
forwarded clock at one level and settled over about 10 ns each. Starting both clock sources at their mean puts
rx's input pair at balance in the operating point, and the ring then lay within 0.3 degree of its final phase
against sclk after 14 ns.

A crossing was first taken where the steps read 0 below and 1 above with exactly one change round the cycle.
At 125 °C (ring of the redesigned netlists, tt) the first clock step, 15 ns after the start, read 1 far below the
crossing and the whole drift figure was lost. The crossing is now the change with the fewest steps against it,
and every locked run waits 25 ns before its first step.

The steps first read one sel edge in a window of one output period. A stepped clock's period differs from the
nominal by up to a percent, so at -40 °C a window held no sel edge and the bench stopped; the steps now last 4.75
cycles and read from 3.5.

Steps of 1.0 degree placed each crossing to about half a degree either way, and the step between the pair's
crossings read 6.16 degrees at tt against 5.06 with steps of 0.75 degree and 5.68 with 0.85 degree, on either
side of the 6-degree limit. The pair and the drift use steps of 0.75 degree.

The sampler's decision depends on its sampling history. In scratch decks of the first track-and-hold at tt,
1.4 GHz with sclk from a second rx, a held sclk phase read 1 about 2 degrees below the phase at which a sweep of
1 degree an output cycle flipped. A search that moves the phase every cycle lands degrees away from the steady
crossing, so every step here is held and read only after it has settled.

The rx swallows an input pulse after a low shorter than about 270 ps at 1.4 GHz, and with its input stopped its
ac coupling drifts until sclk toggles by itself about every 4.5 ns. A search of the sampling phase with sclk from
a second rx met both and was dropped.

The first run of clock steps at tt reached the other lock state, 180 degrees from the DAC steps of the same
index, and the bench read its crossing at -176.9 degrees. The ring starts by .ic about 90 degrees from both
states, so a 0.1 % change of the first clock period decides the state. Phases are now compared in one state.

At ss_hot, -40 °C the ring needs DAC 80 at band 15 for 700 MHz, so the drift's search raised a bench error that
ended the whole bench. A failed search at either temperature now leaves only the drift figures unprinted.

The earlier bench spent 844, 802 and 1055 s of CPU at tt, ss_hot and ff_cold, 45 core-minutes against its
budget of 15: the sweep of all 128 indices, a probe of the transition indices four codes either side, nine DAC
steps of six cycles for each of the pair, eleven clock steps of six cycles after 8 ns each, and six free-running
runs of 24 ns with three more at each temperature. The sweep now belongs to the loop bench, the probe is gone,
the pair and the drift take one run of clock steps each, and the corner's own temperature reuses the pair's run.
On the ring before its redesign a setting of this bench with steps of 0.7 and 0.8 degree took 332, 239 and
241 s (13.5 core-minutes, scratch runs).

