# beiquad

beiquad is a quadrature clock generator for the receive side of a die-to-die link, on SKY130 at 1.8 V from
-40 to 125 °C. The link forwards a differential clock of 1.0 to 1.4 GHz. beiquad divides it by two in an
injection-locked two-stage differential ring and drives four phases at 500 to 700 MHz into quarter-rate
samplers. Logic clocked by the 0° phase divided by eight picks the ring's band, tracks temperature drift with a
6-bit current DAC, and trims duty cycle and quadrature.

The ring's two stages run 90° apart, so the second harmonics on their tail nodes sit in antiphase. The clock is
therefore injected differentially: one device modulates the first stage's tail from inj_p, the other the
second stage's tail from inj_n.

```
               +-- inj_p --> tail 1 --+                 +--> phase_buf x4 --> ph0 ph90 ph180 ph270
 ckin_p/n --> rx                     ring_core (o1p o2p o1n o2n)     |
               +-- inj_n --> tail 2 --+     ^ band dac   |           +--> quad_det --det_q--+
               +-- sclk --> sampler (o1, o2 weighted) -- | -----samp_q-------------------+  |
               +-- sclk --> div8 --ck_ref8--> counter    |                               v  v
                                     ph0 --> div8 --clk-----------------------------> logic
               bias (PTAT + CTAT, res_high_po) --> rx, ring_core, DAC        band dac trim sel <--+
```

## Results

Figures are *schematic* (transistor decks of the hand-written netlists in spice/, with junction areas and
wire loads estimated from a floorplan, no layout) or *model* (the behavioural loop of model/, or the logic
bench's nominal model of the ring). The ring core is now drawn, and every bench simulates its *extracted*
netlist (capacitance only, fingers merged), so the schematic figures below that involve the ring core are of the
ring before it was drawn and before its pmos injection pair, until the benches run again on the drawn ring; the
ringlock row is extracted. Unless a row names another run, a figure comes
from the whole run of `.ci/run` on a fresh clone of commit fab3a5e (the netlists and benches of this version),
which runs each bench through `signoff run` at tt, ss_hot and ff_cold; `make NAME CORNER=...` reruns one bench
at one corner. Every bench prints its CPU time.

| Block | Figure | Value | Run | Kind |
|---|---|---|---|---|
| whole IP | closed loop at 1.4 GHz, tt: closed on transistors, entered at acquisition at least 8 codes below the crossing code with a 30° output phase error (row loop_lock_typical, at least 1): loop.locked | 1 | `make loop` (band 10, phase index 25, preset 27) | schematic |
| whole IP | loop at ss_hot and ff_cold: the model settling run fitted to that corner's open-loop runs, entered 8 codes from the crossing (from above at ss_hot, below at ff_cold), and ten logic clocks on transistors started at its end code (row loop_lock, at least 1): loop.locked | 1 (tt), 1 (ss_hot), 1 (ff_cold) | `make loop CORNER=ss_hot`, `CORNER=ff_cold` | model and schematic |
| whole IP | band / zero-detuning code (free-running, injection held, clock running) / crossing code of the kept decision with injection on / L in codes / residual detuning over L | 10 / 34.88 / 36.18 / 17.2 / 0.076 (tt); 13 / 30.16 / 29.02 / 11.25 / -0.101 (ss_hot); 7 / 31.52 / 33.26 / 26.1 / 0.067 (ff_cold) | `make loop`, open-loop runs in the closed loop's deck | schematic |
| whole IP | tt, closed loop on transistors: DAC trace from the entry; mean of its last two turning points; lock flag after the entry; output phase over the last 100 cycles; slips there | 27 up to 37, then 36; 36.5; 1017 ns; 0.37° peak to peak; 0 | `make loop` | schematic |
| whole IP | ss_hot / ff_cold: settling run's DAC trace and mean of its last two turning points; reference cycles' DAC codes, output phase peak to peak, slips, largest distance from the crossing code | 38 down to 29, then 30, mean 29.5; 30 and 29, 2.87°, 0, 0.98 codes / 25 up to 34, then 33, mean 33.5; 33 and 34, 1.28°, 0, 0.74 codes | `make loop CORNER=...` | model (settling), schematic (reference cycles) |
| whole IP | sampler's kept decision over the 128 phase indices at zero detuning: indices between its two changes (row sampler_sweep, 63 to 65) | 64 at each corner | `make loop` | schematic |
| logic | failed checks / cases / clean calibration failure out of band / unknown output bits after reset (rows logic_bench, logic_cases, calibration_fails_cleanly, logic_reset) | 0 / 18 / 1 / 0 | `make logic` (Verilator and Icarus, nominal model of the ring) | model |
| logic | reset to lock flag / to ready at 1.0 GHz, logic bench | 8.7 / 35.5 us | `make logic` | model |
| whole IP | reset to lock flag / to end of trim, worst of 1.0, 1.2 and 1.4 GHz (rows lock_time, at most 10 us, and trim_time, at most 40 us), the trim path with the detector's filter (54.9 ns at tt) and the comparator's measured offset | 8.89 / 37.48 us (tt), 8.42 / 37.01 us (ff_cold) | `make model-bench` at c78eb90 | model |
| whole IP | tracking bandwidth, 1/(2 pi t63) for a 4-LSB step (row track_bandwidth, at most 200 kHz) | 8.78 kHz (tt), 10.17 kHz (ff_cold) | `make model-bench` at c78eb90 | model |
| whole IP | losses of lock and band changes / largest residual detuning from zero detuning over L (half the width between the lock edges), through -40 to 125 °C at 10 °C/ms upward at 1.0 GHz, 1.4 GHz and the clock midway between band centres where the fitted residual is worst, and downward at that clock (rows drift_lock, 0, and drift_detune, at most 0.5) | 0 / 0.183 (tt, midway at 1334 MHz, on the ramp down), 0 / 0.166 (ff_cold, at 1.4 GHz; midway at 1013 MHz) | `make model-bench` at c78eb90 | model |
| ring_core | half the width between the lock edges at 125 / -40 °C, fitted to the ring's slips past them in the model bench's sweeps (row fit_lock_range at tt, at least 6.6 %); edges; range that the middle's slope gives | 9.75 / 15.06 % (tt, met); -8.94 and +10.56 / -12.88 and +17.25 %; 5.65 / 7.18 %; ff_cold 9.97 / 15.96 % | `make model-bench` at c78eb90 (block runs) | schematic |
| ring_core | locked phase against detuning with the forwarded clock held at one detuning, band 10, DAC 32: slope at 27 °C; detunings that hold lock at 125 °C | 4.8° a percent (an Adler L of 6.0 %); -6 % to +10 % held, -8 % lost (tt) | scratch runs of the model bench's sampler deck (model notes), not in CI | schematic |
| ring_core | slowest band 15 at DAC 32 over the corner's temperature, -40 and 125 °C (row endband_high, at least 700) | 911.1 / 795.2 / 1063.1 MHz (tt / ss_hot / ff_cold) | `make endbands` | schematic |
| ring_core | fastest band 0 at DAC 32, as above (row endband_low, at most 500) | 369.6 / 296.1 / 469.2 MHz | `make endbands` | schematic |
| ring_core | the same with the ring nodes' wire load doubled (rows endband_high_doubled, endband_low_doubled) | 862.6 / 751.8 / 1008.2 MHz and 357.2 / 286.7 / 452.8 MHz | `make endbands` | schematic |
| ring_core | largest change of f0 at DAC 32 from -40 to 125 °C, bands 0, 4, 8, 12 and 15 (row ring_drift, at most 6 %) | 4.54 / 3.97 / 4.96 % | `make endbands` | schematic |
| ring_core | largest band step at DAC 32 (row band_step, at most 7.8 %) | 6.74 / 7.06 / 6.33 % | `make endbands` | schematic |
| ring_core | DAC reach from code 32, least over bands 0 and 15 and the three temperatures, up / down (rows dac_reach_up, dac_reach_down, at least 14.5 %) | 16.24 / 18.82 %, 16.71 / 19.49 %, 15.56 / 17.96 % | `make endbands` | schematic |
| ring_core | lowest current-source voltage at ss, 1.71 V, -40 and 125 °C, free-running and locked (row ring_headroom, at least 0.3 V) | 0.338 V (ss_hot); 0.414 V (tt) and 0.474 V (ff_cold) at their own process | `make endbands CORNER=ss_hot` | schematic |
| ring_core | highest injection-gate voltage at ff, 1.89 V, both temperatures (row injection_gate_swing, at most vdd) | 1.64 V | `make endbands CORNER=ff_cold` | schematic |
| ring_core | highest forwarded clock held in lock at band 15 over the DAC span (row lock_high_drawn, at least 1400 MHz), with f0 there | 2005.3 / 1669.8 / 2454.9 MHz, f0 1002.7 / 831.8 / 1222.8 MHz (tt / ss_hot / ff_cold) | `signoff sim signoff/ring_core.toml ringlock --corner ...`, commit 38c374d | extracted |
| ring_core | drawn block: area; DRC (Magic and KLayout); LVS; layout fault; wiring on o1p / o1n / o2p / o2n | 180.8 x 307.0 um (55513 um2); clean; match; caught by LVS; 60.6 / 63.8 / 62.4 / 63.6 fF | `signoff run signoff/ring_core.toml`, commit 38c374d | extracted |
| ring_core | highest f0, band 15, DAC 63, over the corners and temperatures of the end-band runs | 1315.3 MHz (ff_cold, -40 °C) | `make endbands CORNER=ff_cold` | schematic |
| ring_core | one-sided locking range at band 8, DAC 32, bisected, at 27 / 125 °C | 12.50 / 9.38 % (tt, centre -1.95 % at 27 °C) | `make ring`, before the DAC's dump devices | schematic |
| ring_core | output phase moved within one cycle by a DAC step through kit buffers, 31 to 32 / other single steps | 3.6 / at most 1.2° (tt), 5.2 / 1.5° (ss_hot), 2.8 / 1.5° (ff_cold) | scratch deck of ring, rx, bias and phase loads (ring notes); no bench yet | schematic |
| sampler | step between the crossings of neighbouring phase indices near zero detuning, from the model bench's sweeps at -40 °C (row sampler_step, at most 6°) | 6.53° (tt, missed), 2.72° (ff_cold) | `make model-bench` at c78eb90 (block runs) | schematic |
| sampler | kept decisions wrong or unresolved one LSB or more from their sweep's flip, every sweep at -40 and 125 °C (row sampler_wrong, 0) | 0 (tt, ff_cold) | `make model-bench` at c78eb90 (block runs) | schematic |
| sampler | drift from -40 to 125 °C of the crossing that the model takes, against zero detuning's locked phase / against the sclk edge (rows sampler_drift and sampler_edge_drift, at most 10 ps) | 20.36 / 1.78 ps (tt), 10.47 / 26.08 ps (ff_cold) | `make model-bench` at c78eb90 (block runs) | schematic |
| rx | inj_p duty, rise / fall, delay, sclk ahead of inj_p, loaded by the earlier ring core | 50.3 %, 95 / 61 ps, 269 ps, 7.5 ps | `make rx`, 1.4 GHz, tt | schematic |
| bias | reference current at tt / ss_hot / ff_cold; change from -40 to 125 °C | 21.63 / 19.40 / 24.48 uA; +5.8 / +4.1 / +7.9 % | `make bias` | schematic |
| phase_buf | delay rising / falling, duty at code 16; trim a code, rising and falling; input capacitance | 390 / 400 ps, 50.7 %; 0.64 and 0.63 deg of 700 MHz; 1.76 fF | `make phase_buf`, 700 MHz, tt, run of f69f32f | schematic |
| phase_buf | largest deviation of the four buffered duties from 50 % at mid codes, locked at 1.4 GHz, over the corner's temperature, -40 and 125 °C (row duty_untrimmed, at most 4 %) | 1.17 / 0.84 / 2.05 % (tt / ss_hot / ff_cold) | `make endbands`, run of f69f32f | schematic |
| strongarm | input offset at code 8, offset trim step; clock to q at 10 mV | -0.40 mV, 4.27 mV; 432 ps | `make strongarm`, clocked at 87.5 MHz, tt | schematic |
| tspc_div2 | three in a chain: ratio, power | 8, 0.20 mW | `make div8`, 1.6 GHz, tt | schematic |
| quad_det | XOR and XNOR averages at 90° spacing; decisions at 89.1° and 91.0° in both swap states | 0.835 and 0.835 V; correct | `make quad_det`, 700 MHz, tt | schematic |

The ring bench's locking range comes from a run on this version's ring before the DAC's dump devices, and
the DAC-step row from a scratch deck described in the ring core notes; ``make ring`` and ``make rx`` feed no
row and are not part of CI. The rx row is of the earlier ring core as its load, and the strongarm, divider and
detector rows are of earlier runs, before the wire loads of their clock inputs moved to the nets' owners. `make plots` draws doc/plots/tuning_tt.png (f0 against the DAC code at bands 0 and 15 from the
end-band bench at tt) and lock_tt.png (the closed loop at tt) from the runs under build/signoff; the committed
plots are of the whole CI run above.

### CPU in the whole CI run

| Bench | tt | ss_hot | ff_cold | Core-minutes | Plan's budget |
|---|---|---|---|---|---|
| loop | 2396 s (open loop, closed loop on transistors beside the crossing runs) | 1149 s (open loop, model settling, 219 s of reference cycles) | 1442 s (311 s of reference cycles) | 83.1 | 50 |
| sampler | not in CI since its rows are read from the model bench (`make sampler`) | | | | |
| endbands | 109 s | 91 s | 89 s | 4.8 | 8 |
| model | 791 s (507 s of block runs, 284 s of model runs); at c78eb90, on a shared machine beside the older bench's 1367 s, 1600 s (1085 s, 515 s), about 925 s at the CI run's load | 732 s (458 s, 274 s); at dc4d5f2 the bench stops after 701 s in its -40 °C sweep | 926 s (631 s, 295 s); at c78eb90, shared machine, 1375 s (1013 s, 362 s) | 40.8; about 48 at c78eb90 | 45 |
| logic, and its rerun under the integrator fault | 31 s + 39 s | | | 1.2 | 2 |
| ringlock (ring_core configuration, `signoff sim` at each corner on the drawn ring of 38c374d, not the whole CI run; DRC, LVS and extraction add about 15 s) | 54 s | 65 s | 63 s | 3.3 | 8 |

The whole run of `.ci/run` on a fresh clone of commit 9d57bc8 (CI=true, an empty HOME) took 32 minutes 52 s on
this machine's 8 cores and 148 core-minutes of CPU (8737 s user, 152 s system), ending in `SIGNOFF OPEN` with
24 of the 41 specification items met and every failure on the pending list, inside the 45 minutes and the 200
core-minutes. The loop bench at tt sets the time: its open-loop runs go up to three side by side and the closed
loop starts once the phase index is known. The model bench now runs whole at every corner. The loop and model
benches are over their shares (signoff/pending, loop_budget and model_budget); the loop bench read 2061 s at tt
in the run of fab3a5e on the same netlists and decks. After that run
only documents and the wording of pending reasons changed, and `.ci/run` on a fresh clone of 668d245 gave the same
figures to the last digit in 38 minutes 54 s and 181 core-minutes (10718 s user, 169 s system; loop 2884 / 1572 /
1753 s, model 961 / 912 / 1081 s, sampler 434 / 371 / 344 s, endbands 154 / 113 / 116 s): the same decks took a
fifth to two fifths more CPU in that run, so CI's margin to its 200 core-minutes is some 20 core-minutes.

## Sign-off

Sign-off is the `signoff` command, which this project needs installed but does not contain. It reads
signoff/beiquad.toml, which includes the locked limits in signoff/beiquad.limits.toml, runs the benches at the
corners tt, ss_hot and ff_cold, and ends with one verdict line. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing row is on the list in signoff/pending, which CI prints and which holds
every row, block, bench and fault of the specification not met or not built yet, each with its reason.

## Set-up and use

On a fresh machine with the tools below, two commands do all the set-up:

| command | what it does |
|---|---|
| `make loop` | builds the co-simulated logic and runs the loop bench at tt: open-loop runs in the closed loop's deck, up to three side by side, then the closed loop on transistors once the phase index is known, with the crossing code measured beside it (about 24 minutes of wall time and 32 of CPU); `CORNER=ss_hot` or `ff_cold` runs the same open-loop runs, then the settling run on the model fitted to them and ten logic clocks on transistors started in lock (about 17 minutes) |
| `make test` | installs the Python packages, runs the tests of the measurement code, then the logic bench around its model of the ring in Verilator and Icarus, with the reset test |

`make endbands` runs the bench behind the project's own end-band rows, `make model-bench` the model bench (which
also gives the sampler's rows), `make logic` the logic bench, and `make ring`, `make sampler`, `make rx` and the
other block names a block bench that feeds no row, through the design-time configuration benches/design.toml. Each runs at tt (`CORNER=ss_hot` for
another corner). `make loop-open` stops the loop bench after its open-loop runs, `make loop-behavioural` closes
the loop around behavioural stand-ins at 1.0 and 1.4 GHz in about a second, `make layout` draws the ring core,
`make extracted` extracts it and merges each device's fingers into the netlist that every bench simulates, `make
layout-plot` redraws its plot, `make model` compiles the model's Verilog-A, and `make signoff` runs the whole
sign-off. CI runs `.ci/run`, which installs its packages, builds from source, runs `make test` and then `signoff
run` on every configuration in signoff/. Its time and CPU are under Results. With 127 core-minutes, a 2-core
machine needs a little over an hour, inside CI's 120-minute limit.

| tool | used for |
|---|---|
| signoff | sign-off, and `signoff sim` for single benches |
| ngspice 45 with XSPICE d_cosim | every analog bench |
| Verilator 5 with g++ | the logic inside ngspice, and the logic bench |
| OpenVAF | the model's Verilog-A ring and trim path, built by `make model` |
| Icarus Verilog | the logic bench again and its reset test, where an unknown output can show |
| Python 3 with NumPy and pytest | bench scripts, measurements and their tests |
| SKY130 (sky130A under $PDK_ROOT) | devices, and the kit buffers between logic and analog |

## Repository

| folder | contents |
|---|---|
| spice/ | one block a file, and beiquad_analog.sp, the analog top level that the benches include |
| benches/ | one bench a file behind the rows, design.toml with the block benches that feed none, spicedeck.py with the deck pieces and the ngspice runner that several benches share, waveform.py with the raw file reader and the edge and phase measurements, phase_index.py with the band, zero-detuning and phase index arithmetic that the loop and sampler benches share, loop_verdict.py with the loop bench's verdict and its command line, and the co-simulation wrapper |
| rtl/, tb/ | the logic in SystemVerilog and its bench |
| model/ | the behavioural model: Verilog-A ring and trim path, deck writer, block runs, fit and figures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, logic reference, design notes and plots |
| tests/ | pytest for the measurement code, with the inputs it writes in tests/cases/ |
