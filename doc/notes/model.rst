Behavioural model
=================

Design
------

The model is one ngspice deck per run. The ring is a phase-domain Adler oscillator for division by two,
written in Verilog-A and compiled by OpenVAF (``model/beiquad_ring.va``). The phase and duty path of the
four buffered phases and the detector are a second Verilog-A module (``model/beiquad_trim.va``). The logic
runs through d_cosim and Verilator from the project's co-simulation wrapper, entered from reset (entry 0).
Its clock and ck_ref8 come from two XSPICE controlled digital oscillators (d_osc), steered by the ring's
frequency and by the forwarded clock's, so the analog solver follows the slow phase and takes a time point
at each clock edge, not fifty a cycle. ``model/deck.py`` writes the deck, ``model/blocks.py`` runs and
reads the block decks on transistors, ``model/fit.py`` turns them into parameters, and ``model/bench.py``
is the ``model`` bench, which does all of it at one corner.

Ring
~~~~

θ is the ring's lead in output radians over half the forwarded clock's phase. With injection on,

.. math::

   \frac{d\theta}{dt} = 2\pi f_0 \left(\Delta - c - L\,p(\theta)\right), \qquad
   p(\theta) = \frac{\sin 2\theta - b \sin 6\theta}{1 + b}, \qquad
   \Delta = 1 - \frac{f_{in}}{2 f_0}

where f0 is the free-running frequency at the band and DAC code, c the detuning at the centre of the lock edges
and L half the width between them. The pull p is Adler's sin 2θ bent by a third harmonic: it peaks at 1 at
θ = 45°, so the ring locks for |Δ - c| < L exactly, and its slope in the middle is that of an Adler ring of
range Lm, the range that the slope of the locked phase in the middle gives (b = (1 - s) / (3 + s) with
s = Lm / L, held between 0.3 and 1.45). The measured ring's locked phase is steeper in the middle than an Adler
ring's with the same edges (s below 1), and one figure cannot give both. The ring locks at fin/2 in one of two
states 180° apart. While injection is held the ring runs at f0 and θ relaxes in 10 ns to the deck's start phase
(zero unless a deck sets it), because only the ring's frequency is observed then and an unbounded phase would
loosen the solver's tolerance on it.

f0 is the table of the 16 bands at DAC 32 times the DAC law 1 + g1 (d - 32) + g2 (d - 32)², with g1 and g2
fitted at bands 0, 8 and 15 and taken linearly between them. f0 moves with die temperature by a relative
slope fitted at the same three bands, g1 by its own slope, L and Lm by relative slopes and c by an absolute one,
each linear from the corner's temperature. Residual detuning (the ramps' ``ratio``) is Δ / L, measured from
zero detuning.

Sampler
~~~~~~~

samp_q reads 1 while sin(θ - α) > 0, where α is the crossing of the phase index that the logic drives:

.. math::

   \alpha = \alpha_0 + s\,(p - p_0) + \pi f_{in}\,\tau\,(T - T_0)

α0 is the crossing of index p0 measured at the corner, s the signed step of one index, and τ the crossing's
drift in seconds a degree C, so that a drift in picoseconds turns into more phase at a faster clock. The
decision is kept on the falling edge of clk and passes the logic's own synchroniser.

Trim path
~~~~~~~~~

Each buffered edge lies at its ideal phase (90° apart, falling edges 180° after rising edges) plus its
untrimmed error plus a step times the code's distance from 16. The detector's level for selections 0 to 3
is the duty error of ph0 to ph270 (falling less rising edge, less 180°), and for selections 4 to 7 the mean
of the rising and falling spacings from ph0 to ph90, ph90 to ph180, ph180 to ph270 and ph270 to ph0, less
90°. That level passes a first-order filter with the detectors' measured time constant, as the XOR and XNOR
averages pass their RC filters, so the logic's waits after a change of selection or code are exercised. det_swap
then turns the filtered level round but not the comparator's own offset, which is added in degrees of duty
(half as many degrees of spacing, since a spacing reads half the filters' swing). det_q reads 1 when the level
is positive, which is the logic's convention (the XOR average above the XNOR's with det_swap low). The
wrapper carries every bit of each 5-bit trim code.

Parameters and how each is measured
-----------------------------------

Every parameter comes from block runs at the bench's own corner, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, with the corner's temperature changed to -40 and 125 °C where a slope is needed.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
   * - f0 of bands 0 to 15 at DAC 32
     - one free-running ring, injection held, with its own bias and the top level's loads on every node (a
       phase_buf at the middle code driving four sampler clock inputs and 20 fF, a stand-in for the
       sampler's track-and-hold input, 6 fF of wire), run at each code in turn in one ngspice session a
       temperature, so that the kit is read once, at least 20 ns and 14 cycles a run; f0 is where a fit of
       f - b exp(-t / τ) to the periods over pairs of cycles after 2 ns tends, since the ring starts 3 % fast
       and settles with τ of 4 to 6 ns. The step limit gives 50 steps a cycle of the ring as expected from
       band 8 with a margin of two, and a run whose ring proves faster is run again
   * - clocked over loaded ratio
     - f0 of the sampler runs' band with the clock running at 0.8 of twice f0 and injection held, in the loop
       bench's reduced deck (bias, rx, ring, four phase_buf, the sampler and the first divider stages), over the
       same band in the runs above; the whole table is scaled by it, since the logic counts with the clock
       running. The clock pulls vinj down at the start, so the frequency is where a fit of f - b exp(-t / τ)
       over 50 ns tends
   * - g1, g2 at bands 0, 8, 15
     - DAC 0 and 63 at each band, the quadratic through code 32
   * - f0 slopes, DAC gain slope
     - bands 0, 8 and 15 at DAC 32 and band 8 at DAC 0 and 63, at -40 and 125 °C
   * - Lm and its slope
     - reduced deck locked at the band nearest 700 MHz, DAC 32, after 50 ns with injection held, the
       forwarded clock swept from -1.15 to +1.15 of a first range and back over 24 output cycles each way, once
       for each phase index, at -40 and at 125 °C (the first range from two detuning steps at the corner's
       temperature); the ring's lead against detuning, the up and down sweeps averaged so the sweep's lag
       cancels, fitted to sin 2(θ - θ0) = (Δ - c) / Lm over the middle 0.85 of a first range either side
   * - L, c and their slopes
     - the same runs: after the last index's sweeps the clock goes up to +3.5 first ranges and down to -3.5,
       16 output cycles for each 2.35 first ranges, so the ring slips past both edges and relocks. Each pass of
       the phase through the point where the model's pull changes fastest (θ = -45° plus whole half turns going
       up, +45° less them going down, θ taken as the lead less θ0, with 30° of hysteresis) is timed. The model's
       phase equation, integrated over the clock's own detuning from its static phase at the start of that part,
       gives the same passes for a pair of edges, and the edges are the pair whose passes match the measured
       ones best in count and time (each missing or extra pass counts as ten output cycles), on a grid refined
       three times between the detunings that held lock in the middle and those that the clock reached. At
       least one pass is needed past each edge. L is half the width between the edges and c their centre
   * - α0, p0, s, τ
     - the same sweeps: at -40 °C four indices two apart about the coarse change, at 125 °C the index that
       crossed nearest zero detuning at -40 °C. The kept decision of an index flips
       once each way, and the mean of the two flip detunings gives its crossing, since the sweep's lag (the
       ring's settling and the sampler's two cycles of history) delays both flips alike. Where a flip lies past
       the end of a sweep, the other flip less the run's lag, taken from an index that flips both ways, stands
       in. A flip's detuning is turned into θ by the curve above. The step and its sign are the least-squares
       slope of crossing against index over the indices of each run that flipped both ways (or crossed, where
       fewer than two flipped both ways), averaged over the two runs. The crossing that the model takes is that
       of the index at 125 °C, at -40 °C from the nearest index that crossed, moved by the step. The
       coarse run at the corner's temperature (16 indices 8 apart at one clock), moved by the lead that the
       run's own detuning gives, picks the middle index at -40 °C
   * - trim steps, untrimmed errors
     - the band-8 free-running ring's buffered phases at the middle code give the edges' errors; three more
       phase_buf on every node, at the lowest and highest codes, give the step a code of tu (rising edge) and
       td (falling edge)

.. list-table::
   :header-rows: 0

   * - detector residual at each selection
     - eight quad_det cells, one at each selection with the swap low and the comparator's clock held, on
       four phases at 700 MHz 90° apart from pulse sources behind 50 ohm and two inverters; the XOR less XNOR
       average over three whole cycles after 4 ns, against the same duty or spacing taken from the phases' own
       edges (about 0.15° of reading spread between step limits; five cycles gave the same residuals within
       0.015° at the three corners)
   * - detector filter time constant
     - a ninth quad_det in the same run with both filters started at 0 V: over the three whole cycles, the
       integral of the XOR (XNOR) output less the filter's voltage over the filter's rise, the mean of both
   * - comparator offset
     - the detector's StrongARM alone at its middle offset code, clocked at 250 MHz, its inputs about vdd/2
       stepped from -8 to +8 mV apart and back in 32 steps each way, one step a clock while the clock is low;
       the threshold is the mean of the steps where the decision turns going up and going down. A threshold
       Vt reads as a level -180 Vt / vdd degrees of duty. No mismatch sample is drawn, so this is the cell's
       systematic offset at the corner

The locking range is fitted at one band and taken for all.

The flip of an index in one sweep is the single change of its kept decision that the fewest reads disagree
with, placed midway between the reads either side, so reads that chatter about the crossing are taken where
the majority changes; where several changes tie, the flip lies midway between the first and the last. A
decision with more than two reads against its best single change holds no crossing, and the bench stops with
the index, the sweep and its reads. A sweep whose best change falls at its start or end holds its flip past
the end, and the other flip less the run's lag stands in as above. A kept decision counts as wrong
(sampler_wrong_decisions) where it reads the other way at one LSB (1.2°) or more of locked phase from its
sweep's flip. A sweep reads up to its slips, which can lie past the lock edges fitted from it, where the fit
gives no locked phase; such a read is judged as if it sat on the nearer edge, farther from every flip than any
read inside.

Figures
-------

Every figure below the block runs' is a model figure, from model runs of the bench at its corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
   * - ``lock_time_us``, ``trim_time_us``
     - from reset (entry 0) at the corner's temperature, forwarded clock 1.0, 1.2 and 1.4 GHz, 60 µs each; the
       first rise of lock and of ready, worst of the three
   * - ``track_bw_khz``
     - the 1.2 GHz start repeated, the forwarded clock stepped at 60 µs by the change of f0 that 4 DAC codes
       give at the band and code then in use, run to 130 µs; t63 from the DAC's codes, each first reach of
       the old code plus j taken as j - 1/2 of the move, the move being the mean code over the last quarter
       less the code at the step; bandwidth 1/(2π t63)
   * - ``drift_lost``
     - from reset at -40 °C, ready checked before 60 µs, then a ramp to 125 °C at 10 °C/ms, at 1.0 and 1.4 GHz
       and at the midway clock, and from reset at 125 °C down to -40 °C at the midway clock; drops of the lock
       flag plus band changes after ready, summed over the four ramps. The midway clock is the sum of two
       neighbouring bands' f0 at DAC 32 and -40 °C, within 1.0 to 1.4 GHz, whose fitted residual is worst: for
       either band and either start, the index crossing nearest zero detuning at the start, followed through
       the ramp by the fitted curve, crossing and drift, plus half the DAC LSB at the code that holds it,
       over L
   * - ``drift_detune_ratio``
     - the same ramps: the largest |Δ| / L during the ramp, L taken at the die temperature of the moment

Results
-------

The figures below come from ``model/bench.py`` at commit c78eb90, run by ``signoff sim`` at tt and ff_cold with
one job, on the present netlists (the schematic ring core before the changes of the ring and layout branches).
The block-run figures are schematic, the rest model. At ss_hot the bench stops in its -40 °C sweep (Failures met).

.. list-table:: Locking curve and crossing, band nearest 700 MHz at DAC 32 (band 10 at tt, 7 at ff_cold)
   :header-rows: 1

   * - Figure
     - tt, -40 °C
     - tt, 125 °C
     - ff_cold, -40 °C
     - ff_cold, 125 °C
   * - lock edges (lower / upper)
     - -12.88 / +17.25 %
     - -8.94 / +10.56 %
     - -14.52 / +17.40 %
     - -9.26 / +10.67 %
   * - half the width between them
     - 15.06 %
     - 9.75 %
     - 15.96 %
     - 9.97 %
   * - range that the middle's slope gives (Lm)
     - 7.18 %
     - 5.65 %
     - 8.54 %
     - 6.37 %
   * - passes past the edges, rms mismatch of the model ring's
     - 4, 0.19 cycles
     - 8, 0.09 cycles
     - 9, 0.22 cycles
     - 14, 0.28 cycles
   * - crossing against zero detuning's locked phase / after the falling sclk edge
     - +0.18° / -72.75°
     - +5.19° / -73.19°
     - -2.08° / -75.72°
     - -4.71° / -69.16°

.. list-table:: Rows and other figures
   :header-rows: 1

   * - Figure
     - tt
     - ff_cold
   * - fit_lock_range_pct (row fit_lock_range at tt, at least 6.6 %)
     - 9.75
     - 9.97
   * - sampler_step_deg (row sampler_step, at most 6°)
     - 6.53 (indices 26 and 28)
     - 2.72 (26 to 32)
   * - sampler_wrong_decisions (row sampler_wrong, 0)
     - 0
     - 0
   * - sampler_drift_ps / sampler_edge_drift_ps (rows sampler_drift and sampler_edge_drift, at most 10 ps)
     - 20.36 / 1.78
     - 10.47 / 26.08
   * - detector filter time constant; comparator threshold (offset)
     - 54.92 ns; 0.000 mV (0.000°)
     - 40.97 ns; -0.516 mV (+0.049°)
   * - lock_time_us / trim_time_us (1.0 GHz, the worst)
     - 8.89 / 37.48
     - 8.42 / 37.01
   * - track_bw_khz
     - 8.78
     - 10.17
   * - midway clock
     - 1334 MHz (bands 9 and 10)
     - 1013 MHz (bands 1 and 2)
   * - drift_lost
     - 0
     - 0
   * - drift_detune_ratio, 1.0 GHz up / midway up / 1.4 GHz up / midway down
     - 0.114 / 0.137 / 0.139 / 0.183
     - 0.094 / 0.072 / 0.166 / 0.072

The comparator's threshold is read on a staircase of 0.52 mV steps, so 0.000 mV at tt means within 0.26 mV.

The lock edges lie much further out than the middle's slope says, most of all at -40 °C, where the locked phase
flattens past the middle. At 125 °C the scratch runs that held the forwarded clock at one detuning for 200 ns
(model notes above) held lock at +10 % and lost it at -8 %, while the fitted lower edge lies at -8.94 %: the
edges come from the model ring's phase equation fitted to the slips of a sweep, not from held runs, and the
lower one may read up to a percent wide. Residual detuning is now taken over L from the edges, so
drift_detune reads lower than with the middle's range. The index step at -40 °C comes from two indices two
apart, the upper one flipping only in the falling sweep and moved by the other's lag; the 125 °C sweep reads one
index and gives no step. The sampler bench read 5.06° at tt, 27 °C for the pair that brackets zero detuning. The
crossing moves 5.0° against zero detuning's locked phase from -40 to 125 °C (20.4 ps at 700 MHz), while against
the sclk edge it moves 0.44° (1.8 ps): zero detuning's locked phase moves against the sclk edge by about as much
as the crossing does, the other way.

Run time
~~~~~~~~

The bench prints the CPU of each part as it ends (cpu_<part>_s) and its total (cpu_s), also when it stops. A
ramp costs one analog time point at every edge of clk and ck_ref8, so a ramp costs about 80 s at tt at low load
whatever the analog model does. The runs below shared the machine with other benches (load 4 to 8 on its 8
cores), which raised the CPU of the same deck by up to 1.9 times: the bench of 4714750 read 786 s at tt at low load and 1367 s in a run beside those below, and its coarse run 90 s and 159 s.

.. list-table:: CPU in s, one job
   :header-rows: 1

   * - Part
     - 4714750 at tt, same load
     - c78eb90 at tt
     - c78eb90 at ff_cold
   * - free runs at the corner's temperature (24 codes)
     - 119
     - 108
     - 127
   * - detector, its filter and the comparator
     - 52
     - 62
     - 108
   * - free runs at the other temperature ends
     - 44
     - 49
     - 25
   * - coarse run
     - 159
     - 161
     - 230
   * - fine run (4714750) and sweeps at -40 °C
     - 154 + 211
     - 438
     - 363
   * - sweeps at 125 °C
     - 209
     - 264
     - 157
   * - block runs
     - 949
     - 1085
     - 1013
   * - starts, tracking step, ramps (three before, four now)
     - 418
     - 515
     - 362
   * - total
     - 1367
     - 1600
     - 1375

Beside the older bench at the same load, the bench at c78eb90 took 1.17 times its CPU at tt. Taken against the
older bench's 791 s at tt in the whole CI run of 9d57bc8, that is about 925 s at tt, and with ff_cold's 926 s
then, about 1080 s there: some 48 core-minutes over the three corners against the plan's 45, with the fine run
gone, the cold sweeps at four indices, the hot sweep at one, the edges' sweep and the fourth ramp. Sweeps of 20
output cycles with 12 to the edges' reach cut the block runs at tt to 697 s at a lower load (run of adda1c9),
but read one wrong decision in a sweep at tt and only one slip past each edge at -40 °C, so the bench keeps 24
and 16. The pending item model_budget holds the figures.

Failures met
------------

d_cosim cuts the analog step back to the time of the logic's answer when that answer comes later than its
output delay within the step, and drops every input still queued in the step, expecting them to come again.
Digital events do not come again. With a delay of 10 ps and steps of several ns, a samp_q change a
picosecond after a rising edge of clk was lost: at 1.2 GHz the logic read 0 for the rest of the run and the
tracking gear walked the DAC up one code every 6.8 µs while the ring ran ahead of the crossing. Later, in a
ramp, each time the drifting phases of clk and ck_ref8 brought a ck_ref8 edge just after a clk edge, the
count lost edges and the logic flagged a loss of lock (at 0.16, 1.73 and 2.36 ms of one run). The step is
now limited to the d_cosim delay (5 ns), so the step is never cut back, and the decisions change on the
falling edge of clk, away from the logic's own edges. The logic's outputs reach the ring 5 ns after its
clock edge.

With a step limit of 2 µs the first step alone put the logic's start 20 ns late, and the controlled
oscillators' edges moved: the lock flag rose 17 µs later than with a limit of 20 ns.

With the codes at zero before the logic's first step, the ring has no locked point at the operating point,
and the Newton iteration gave up in gmin and source stepping. The deck holds θ at zero for the operating
point.

The first band table fitted log f0 with one term a band bit, from six bands. The band bank's binary
capacitors do not add in log f0, and the fit missed by 5 %; every band is now run.

The first coarse run was taken at twice the ring's frequency with its own loads alone. With the sampler's
track-and-hold clocked the ring ran 3.1 % slower, the coarse run sat 8° below zero detuning, and the sweeps
missed the crossing of the index picked. The coarse run now measures that frequency first, and the pick is
moved by the lead its detuning gives.

The frequency with injection held was first read over the first 14 cycles, with the clock at twice the
ring's frequency. Near zero detuning the switching track-and-hold pulled the ring towards half the clock,
and the clock, coupled into the held injection gates, pulled vinj down by 0.12 V at the start, from which
the ring's frequency recovered over some 40 ns (629 to 707 MHz at band 12, -40 °C). Read that early, the
reference sat 2 % low, and the fitted centre of the locking range came out at -2.5 % of f0. The held part
now runs the clock at 0.8 of twice the ring's frequency for 50 ns, and the held frequency is where a fit of
f - b exp(-t / τ) to its periods over pairs of cycles tends (τ came out 26 ns at tt, 27 °C, and 13 ns at
-40 °C). At band 12, tt it is 720.2 MHz against 723.1 MHz for the ring with its own loads alone.

Six B-sources computing the trim path cost half the run time of the deck; the same arithmetic in Verilog-A
costs little.

Four free-running rings in one deck cost 20 to 25 s of CPU at tt, against 3 to 4 s for each ring in a deck
of its own: the deck steps at every edge of every ring and solves four times the matrix at each step, with
more Newton iterations. Each ring now runs alone, with the step limit sized by its own expected frequency
(50 steps a cycle with a margin of two), which halves the cost of the low bands against a limit sized for
1.4 GHz and moves f0 by under 0.03 %. Reading the kit took about 0.7 s of each run, so the runs at one
temperature follow one another in one session, the codes set by altered sources.

At ss_hot, 125 °C the kept decision of an index did not flip once in a sweep but changed back: index 18
read 1, then 0 for six reads, then 1 again in the rising sweep, and index 22 read 1, 0 for fifteen reads and
1 again. The first bench dropped such a sweep without a word and stopped later on a missing lag. The bench
now reads a flip as the change that the fewest reads disagree with and stops on more than two disagreeing
reads, naming the index, the sweep and its reads.

With the sampler reworked for ss_hot, the crossing moved by several indices between 125 and -40 °C there:
at -40 °C index 18, picked at 125 °C, read 1 through both of its sweeps, and only index 22 crossed. A bench
that swept two indices at -40 °C and one at 125 °C, to save 35 s of CPU, lost the step of an index at that
corner, so both temperature ends took two indices again and the step came from whichever end crossed both.

On the redesigned ring core the sweeps at tt and ss_hot saw no index flip in both of their sweeps. The coarse
run places the change of the kept decision only within eight indices, and the pair was picked from the
middle of them. At tt, -40 °C index 27 flipped only at the end of the rising sweep and index 31 never, since
the crossing lay some five indices below the pick. A fine run then stepped the indices one at a time over six
either side of the coarse change, up and back, at the coarse run's clock. Stepped up alone from 24 at tt,
every index read 0, although the coarse run had read 1 at 24 coming from 16 at the same lead of the ring: the
kept decision keeps some memory of the indices before. The change was therefore read going up and coming
down, and the pair centred midway between the two, until four indices in the cold sweeps took the fine run's
place (below).

At ff_cold the coarse run stopped with a timestep too small on a phase code line at the clock edge after a
code step. Each code line carries a 50 fF MIM capacitor inside the sampler, and the ideal sources stepped it
in 50 ps. With the steps over 200 ps the coarse, fine and sweep runs at ff_cold run through.

The sweep at tt, -40 °C still stops with a timestep too small at a clock edge some 30 ns after the last code
step (pair 23 and 27, 211.2 ns). It stops at the same instant whether the code lines are driven from ideal
sources, through the kit buffers of the closed loop or through 1 kΩ, and the node that ngspice names moves
from a code line to a DAC line, so the drive of the code lines is not the cause. The bench stops there with
ngspice's message.

Cause of that stop: with ngspice's default trapezoidal error tolerance (trtol 7) the step control lets the
run reach the clock edge at 211 to 212 ns with too long a step and then fails to converge however short it
makes the step. A tighter reltol, a 1 GΩ shunt on every node and ten times the default gmin all stopped there
too (ten times the gmin ran a shortened copy of the deck through, but the bench's own run stopped at 212.3 ns).
Gear's method and a trtol of 1 both run the whole sweep; Gear reads the free ring's frequency 0.04 % low
against the trapezoidal runs that give the free-running table, a trtol of 1 agrees with them within 1e-5 for a
fifth more CPU. Every sampler run of the model bench (the coarse run and the sweeps) now uses a trtol of 1.

At ss_hot, -40 °C the crossing moved some three indices from the pair picked at 125 °C: index 25 flipped in
both sweeps at a lead 9° above the lock's centre, while index 21 read 1 through the whole rising sweep and
changed only in the falling sweep, at the same read as index 25. Moved by the other index's lag, that one flip
gave index 21 the same crossing as index 25, and the fit stopped on two indices crossing at one phase. The
bench now takes the step of an index from the runs in which both indices flipped in both sweeps (at ss_hot the
125 °C run), and a run's first crossing from an index that flipped in both sweeps, less the step where that is
the second index.

The fitted locking range misses its 6.6 % floor at tt: 5.83 % at 125 °C and 7.29 % at -40 °C (whole CI run of
9d57bc8, band 10), against 17.2 codes in the loop bench's fit over DAC codes, about 10.6 % with the free-running
DAC gain. Scratch runs of this bench's sampler deck (``blocks.sampler_run``, tt, band 10, DAC 32, phase index
24), each with the forwarded clock held at one detuning from the sweep's held frequency for 200 ns, show where
the difference lies. At 27 °C the locked lead moved 14.4° for each 3 % of detuning between -3 and +3 %, 4.8° a
percent, which an Adler ring gives at an L of 6.0 %; the fits at -40 and 125 °C taken at 27 °C give 6.7 %. At
125 °C the ring held lock at -6, +6, +8 and +10 % and lost it at -8 and -10 %, so its lock edges lie some 8.4 %
either side of a centre near +2.4 %, while its lead over that span moved 93°, more than the 90° of an Adler ring.
The ring's locked phase is steeper in the middle than an Adler oscillator with those edges, and the sweep's
fit follows the middle, where the loop works and where the DAC LSB's phase step is set. A DAC code moves the
locked phase by 1.74° in the loop bench, less than the free-running DAC gain and the sweep's slope predict
(3.0°), so its fit over codes reads a wider range. Those runs are not part of CI. The model now takes the
middle's slope and the lock edges as two figures, and the row reads the edges (below).

Sweeps reaching three first ranges either side in 20 output cycles held lock at tt, -40 °C up to +17.7 % of
detuning and slipped once past each edge (run of b1556bf): the edges lie much further out than the middle's
slope says at -40 °C. A fit of whole slips' durations, which needs two whole slips past each edge, could not run
there. The fit now integrates the model ring through the whole part past the edges, from its static phase at
the start, and matches the time and count of its passes to the ring's, so the first slip, any later ones and
the relock all count. A scratch fit of those runs' waveforms in that way gave edges at -12.4 / +16.9 % at
-40 °C and -8.4 / +10.1 % at 125 °C, the passes matched within 0.14 output cycles rms.

Without the fine run, three indices four apart about the coarse change at tt, -40 °C (25, 29 and 33) left two
of them without a flip in sweeps reaching 0.85 of the first range, since the coarse change sat 4.5 indices above
the crossing at zero detuning, and an index there moves the crossing by some 0.018 of detuning. With the sweeps
reaching 1.15 of the first range (the lock edges leave room for it, and the Adler fit of the middle keeps to
0.85 of it) index 29 still did not flip. The cold sweeps now take four indices two apart, so that two lie within
reach wherever the crossing sits between the coarse indices.

The comparator's run with a step limit of 100 ps read decisions beside its threshold the wrong way; 20 ps reads
the same threshold as 10 ps for half the CPU.

At ss_hot (run of dc4d5f2, the same bench as c78eb90) the bench stops after 701 s of CPU in its -40 °C sweep:
the ring slipped twice past the lower edge and never past the upper one within +3.5 first ranges, and of the
indices 17 to 23, picked by the coarse run at the corner's 125 °C, only 23 flipped, in the falling sweep alone.
The crossing moves several indices between 125 and -40 °C there (above), and the upper edge at -40 °C lies
beyond the reach sized by the middle's range at 125 °C. The sweeps past the edges and the cold indices must
reach further at ss_hot; until then every model row at ss_hot fails and is on signoff/pending.

A trap met while looking into that stop: run outside the sign-off's settings (no ``ngbehavior=hsa``), ngspice
picks a kit device's model bin by its whole width, so the benches' sampler clock load, one device with four
times the strongarm's width and fingers, took a bin whose fit does not hold for its 0.8 µm fingers and failed
the model check with a negative saturation velocity at -40 and 125 °C. Under the sign-off's settings the bin is
taken per finger and the deck runs. All 85 device sizes of the netlists in spice/, each alone, pass the model
check at tt, ss and ff and at -40, 27 and 125 °C in ngspice's default mode.
