Measurement code
================

The measurement code turns ngspice raw files into the figures the benches print.
``benches/waveform.py`` holds the raw file reader and the edge and phase measurements that
the benches share, ``benches/loop_verdict.py`` the loop bench's verdict and its command line,
and ``benches/phase_index.py`` the band, zero-detuning and phase index arithmetic of the loop
and sampler benches. They are product code and are imported by the bench scripts with
``benches/`` on the path. Every function raises ``MeasureError`` on input it cannot read, and
the command line exits non-zero on it, so a broken run never yields a figure.

Raw files
---------

``read_raw(path)`` reads one plot of an ngspice raw file, binary (``set filetype=binary``)
or ASCII, real or complex. A file holding several plots must be read with ``plot=N`` or
through ``read_raw_plots``. The file is refused when it is missing or empty, when a header
count or the variable table is malformed, when fewer data bytes or value fields are present
than the header promises, when unreadable bytes follow the data, when any value is not
finite, or when time runs backwards.

Vectors are looked up by ``Raw.find``. A node may be given as ``ph0`` or ``v(ph0)`` and is
matched case-insensitively against voltage vectors stored either way. A vector below a
subcircuit path (``v(xip.xbuf.ph0)``) is taken only when no top-level node has that name
and only one path ends in it. Two different paths are an error, and currents are never
matched. The command line reports on stderr every node it read from a path.

Edges, codes and phase
----------------------

Crossing times are linearly interpolated between samples. A differential pair is judged
on the difference crossing zero. Buses are passed MSB first and sampled at the given times
against vdd/2.

The phase of a divide-by-two is taken at every rising output edge against the rising input
edges. Each input cycle counts 180 output degrees, a positive phase means the output edge
follows the input edge, and the series is unwrapped by counting input edges, so a missing
or extra output cycle appears as a step of 360 degrees. Output edges before the first or
after the last input edge are dropped.

A cycle slip is a move of the unwrapped phase by 180 output degrees or more away from its
lock state, which then follows the slip. A slow drift therefore counts one slip for each
input cycle it gains or loses, while a wander of less than 180 degrees about one state
counts none. Over the final window the state starts at the window's first phase. Over the
whole run it starts at the lock state (final phase modulo 180 degrees) nearest to the first
phase, because a start more than 90 degrees from a state belongs to the neighbouring one.

Loop verdict
------------

``python3 benches/loop_verdict.py loop RAW --fin HZ --vdd V --preset-dac N --crossing-code C --direction up``
reads ``inp``, ``inn``, ``ph0``, ``lock``, ``done`` and ``dac5`` to ``dac0``. The crossing code is the DAC
code, a fraction, at which the chosen phase index's kept decision flips, measured by the loop bench in the same
deck. ``--direction up`` says that the preset lies below it, ``down`` above it. The forwarded clock measured
from ``inp`` and ``inn`` must lie within 2 % of ``--fin``, and ``ph0`` and ``lock`` must stay below 1.25 times
``--vdd``, otherwise the run is refused.

The DAC trace is the code at the first output edge and every later change to a code held for 2 ns or more,
since the six bits switch a few picoseconds apart and pass through codes that are never meant. Its turning
points are the codes at which it changes direction, and then the code it ends at: the logic flags lock at a
reversal, and its tracking gear then keeps the code within the same LSB, so the last code is the far side of the
last turn. After the flag the DAC moves only 1/64 code an update, so the turning points are those of
acquisition.

``loop.locked`` is 1 when all of these hold, and 0 otherwise with each missing condition printed on stderr:

- no cycle slip over the last 100 output cycles (101 rising edges of ``ph0``),
- output phase against the input under 10 degrees peak to peak over them,
- lock flag above vdd/2 at every sample between those edges,
- the preset at least 8 codes from the crossing code on the side that ``--direction`` gives,
- the DAC trace starting at the preset,
- at least two turning points, the last two averaging within 1.5 codes of the crossing code,
- an acquisition entry (``done`` rising).

A record with fewer than 101 output edges gives 0. The behavioural loop with a seeded coin for its sampler
reads 0 (``tests/cases/random_sampler_trace.csv``, and 40 seeds of 40 in a scratch run), because its DAC wanders
round the preset and turns there, while the old verdict, which asked only that the code had moved towards the
centre, read 1 for it.

.. list-table:: Printed figures
   :header-rows: 1

   * - figure
     - meaning
   * - ``locked``
     - verdict above
   * - ``slips``
     - cycle slips in the last 100 output cycles
   * - ``slips_total``
     - cycle slips over the whole record
   * - ``phase_pp_deg``
     - output phase peak to peak in the last 100 output cycles
   * - ``dac_start``, ``dac_end``
     - DAC code at the first output edge and at the end
   * - ``dac_end_mean``
     - mean of the DAC trace's last two turning points
   * - ``turning_points``
     - number of turning points
   * - ``lock_time_ns``
     - first time the lock flag exceeds vdd/2, from the acquisition entry (``done`` rising)
   * - ``phase_start_deg``
     - mean phase of the first 4 output cycles less the mean of the last 100, folded into
       -90 to 90 degrees

Figures that cannot be formed (no lock flag, too few output edges, fewer than two turning points) print as
``nan``, and the verdict is then 0. The DAC trace goes to stderr as ``dac_trace`` (codes) and ``dac_trace_ns``
(their times), since signoff judges every line of the form name = number. ``trace_verdict`` applies the same verdict to a text trace of one line an
output cycle (time, phase, DAC code, lock flag), as the behavioural loop's traces in ``tests/cases`` are kept.

Operating point of the loop bench
---------------------------------

The arithmetic behind the loop bench's open-loop figures lives in ``benches/loop_verdict.py`` and
``benches/phase_index.py`` with their tests:
``window_frequencies`` (mean frequency over the last cycles of each window, refused where the period changes by
more than 0.2 % within it), ``band_guess`` and ``nearest_band`` (nearest by ratio), ``zero_detuning`` (the code
where f0 meets fin/2 on the line through two codes, and the gain), ``transitions_between`` and
``transition_gap`` (the pairs of neighbouring indices where a sweep's decision changes), ``flip_code`` and
``crossing_from_phases`` (the code of one index's flip from DAC steps, then with clock steps placed at the DAC
code of the same phase of the ring against the sampler's clock edge), ``nearest_flip``, ``residual_detuning``,
``same_state``,
``clock_for_offset`` (the clock that detunes the ring as a DAC move would), ``adler_phase`` and
``locking_range`` (L in codes fitted by least squares to the locked phase at several codes, with
sin 2(theta0 - theta) = (code - zero detuning) / L), and ``preset_code``.

Tests
-----

``tests/test_waveform.py``, ``tests/test_loop_verdict.py``, ``tests/test_phase_index.py`` and
``tests/test_spicedeck.py`` run in a few seconds. Raw files come from the decks in
``tests/cases`` (``pulse.cir`` for the reader, ``loop_ideal.cir`` for the command line on an
ideal divider with known phase, entry, lock time and codes) and from a writer in
``tests/conftest.py`` that builds loop records with a chosen phase history. Raw files are
ignored by git, so the decks are kept and rerun rather than their output.

Failures met
------------

Counting slips from the first phase of the run missed a real slip. When acquisition started
30 degrees from lock and the phase then stepped by one input cycle, its distance from the
first phase stayed under 180 degrees. The whole-run count now starts from the final lock
state nearest to the first phase.

The written test records first placed each falling output edge one input period after the
rising one. A slip that shortened a cycle then collapsed the low phase and removed an edge.
The writer now puts each falling edge halfway between two rising edges, as a real divider
does.
