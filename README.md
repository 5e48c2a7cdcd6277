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
bench's nominal model of the ring). Nothing is extracted yet. Unless a row names another run, a figure comes
from the whole run of `.ci/run` on a fresh clone of commit 651c16a (the netlists and benches of this
version), which runs each bench through `signoff run` at tt, ss_hot and ff_cold; `make NAME CORNER=...`
reruns one bench at one corner. Every bench prints its CPU time.

| Block | Figure | Value | Run | Kind |
|---|---|---|---|---|
| whole IP | closed loop at 1.4 GHz entered at acquisition 8 codes below the crossing code with a 30° output phase error (row loop_lock_typical, at least 1): loop.locked | 1 | `make loop` (band 9, phase index 23, preset 24) | schematic |
| whole IP | zero-detuning code (free-running, injection held, clock running) / crossing code of the kept decision with injection on / L in codes / residual detuning over L | 31.25 / 32.15 / 13.2 / 0.068 | `make loop`, open-loop runs in the closed loop's deck | schematic |
| whole IP | DAC trace from the entry; mean of its last two turning points; lock flag after the entry; output phase over the last 100 cycles; slips there | 24 up to 32, then 31; 31.5; 834 ns; 1.5° peak to peak; 0 | `make loop` | schematic |
| whole IP | sampler's kept decision over the 128 phase indices at zero detuning: indices between its two changes (row sampler_sweep, 63 to 65) | 64 at tt | `make loop` | schematic |
| whole IP | loop bench at ss_hot and ff_cold (row loop_lock) | not run: the closed loop on transistors passes 30 minutes of one core, and the specification's two runs that stand in its place are not built | `make loop CORNER=ss_hot` | - |
| logic | failed checks / cases / clean calibration failure out of band / unknown output bits after reset (rows logic_bench, logic_cases, calibration_fails_cleanly, logic_reset) | 0 / 18 / 1 / 0 | `make logic` (Verilator and Icarus, nominal model of the ring) | model |
| logic | reset to lock flag / to ready at 1.0 GHz, logic bench | 8.7 / 35.5 us | `make logic` | model |
| whole IP | reset to lock flag, worst of 1.0, 1.2 and 1.4 GHz (row lock_time, at most 10 us) | 8.66 us (tt), 8.43 us (ff_cold); the bench stops at ss_hot | `make model-bench` | model |
| whole IP | reset to end of trim, worst of the three (row trim_time, at most 40 us) | 35.35 us (tt), 35.12 us (ff_cold) | `make model-bench` | model |
| whole IP | tracking bandwidth, 1/(2 pi t63) for a 4-LSB step (row track_bandwidth, at most 200 kHz) | 8.75 kHz (tt), 8.82 kHz (ff_cold) | `make model-bench` | model |
| whole IP | losses of lock and band changes through -40 to 125 °C at 10 °C/ms, upward, at 1.0 GHz, 1.4 GHz and midway between band centres (row drift_lock, 0) | 0 (tt), 0 (ff_cold) | `make model-bench` | model |
| whole IP | largest residual detuning over L through those ramps (row drift_detune, at most 0.5) | 0.198 (tt), 0.295 (ff_cold) | `make model-bench` | model |
| ring_core | one-sided locking range fitted to the locked phase at 125 / -40 °C (row fit_lock_range at tt, at least 6.6 %) | 4.52 / 5.63 % (tt); 5.51 / 7.00 % (ff_cold) | `make model-bench` (block runs) | schematic |
| ring_core | sampler crossing drift over the ramp, as the model takes it | 18.2 ps (tt), 6.0 ps (ff_cold) | `make model-bench` (block runs) | schematic |
| ring_core | f0 at band 0 / 8 / 15, DAC 0, 32 and 63, tt, injection held, top-level loads | 301.8, 374.4, 441.6 / 533.2, 655.6, 767.2 / 905.5, 1096.2, 1260.7 MHz | `make model-bench` (block runs) | schematic |
| ring_core | highest f0, band 15, DAC 63, ff_cold | 1507.0 MHz | `make model-bench CORNER=ff_cold` | schematic |
| ring_core | slowest band 15 at DAC 32 over the corner's temperature, -40 and 125 °C (row endband_high, at least 700) | 1044.6 / 909.9 / 1220.6 MHz (tt / ss_hot / ff_cold) | `make endbands` | schematic |
| ring_core | fastest band 0 at DAC 32, as above (row endband_low, at most 500) | 376.4 / 299.7 / 481.7 MHz | `make endbands` | schematic |
| ring_core | the same with the ring nodes' wire load doubled (rows endband_high_doubled, endband_low_doubled) | 978.1 / 853.4 / 1144.3 MHz and 362.6 / 289.5 / 462.8 MHz | `make endbands` | schematic |
| ring_core | largest change of f0 at DAC 32 from -40 to 125 °C, bands 0, 4, 8, 12 and 15 (row ring_drift, at most 6 %) | 4.68 / 4.07 / 5.18 % | `make endbands` | schematic |
| ring_core | largest band step at DAC 32 (row band_step, at most 7.8 %) | 7.87 / 8.23 / 7.29 % (band 13 each) | `make endbands` | schematic |
| ring_core | DAC reach from code 32, least over bands 0 and 15 and the three temperatures, up / down (rows dac_reach_up, dac_reach_down, at least 14.5 %) | 14.18 / 16.66 %, 14.38 / 17.13 %, 13.70 / 16.00 % | `make endbands` | schematic |
| ring_core | lowest current-source voltage at ss, 1.71 V (row ring_headroom, at least 0.3 V) | not measured locked (band 10, DAC 63 does not lock at 1.4 GHz); 0.21 V free-running at band 15, DAC 63, 125 °C | `make endbands CORNER=ss_hot` | schematic |
| ring_core | highest injection-gate voltage at ff, 1.89 V, both temperatures (row injection_gate_swing, at most vdd) | 1.593 V | `make endbands CORNER=ff_cold` | schematic |
| ring_core | one-sided locking range at band 8, DAC 32, bisected | 8.59 % (tt, centre -1.2 %) and 6.45 % (ss_hot) with the earlier injection divider; 7.03 % (ss_hot, centre -0.78 %) with the present one | `make ring` | schematic |
| ring_core | held injection: shift of the free-running f0 against the stopped clock, cycle spread | -0.016 % and 0.018 % (tt), -0.042 % and 0.024 % (ss_hot), -0.001 % and 0.028 % (ff_cold) | `make ring` | schematic |
| ring_core | ring power, locked at 1.4 GHz (band 9) | 2.83 mW | `make ring` | schematic |
| sampler | step between the crossings of the pair that brackets zero detuning (row sampler_step, at most 6°) | 5.19° / 3.57° / 4.53° (tt / ss_hot / ff_cold) | `make sampler`, 1.4 GHz | schematic |
| sampler | wrong or unresolved kept reads one LSB or more from the crossings (row sampler_wrong, 0) | 0 at each corner | `make sampler`, 1.4 GHz | schematic |
| sampler | crossing drift from -40 to 125 °C against zero detuning / against the sclk edge (rows sampler_drift and sampler_edge_drift, at most 10 ps) | 7.23 / 5.38 ps (tt), not measured at ss_hot (no crossing at -40 °C), 2.58 / 8.51 ps (ff_cold) | `make sampler`, 1.4 GHz | schematic |
| rx | inj_p duty, rise / fall, delay, sclk ahead of inj_p, loaded by the ring core itself | 50.3 %, 95 / 61 ps, 269 ps, 7.5 ps | `make rx`, 1.4 GHz, tt | schematic |
| bias | reference current at tt / ss_hot / ff_cold; change from -40 to 125 °C | 21.63 / 19.40 / 24.48 uA; +5.8 / +4.1 / +7.9 % | `make bias` | schematic |
| phase_buf | delay rising / falling, duty at code 8; trim a code, rising and falling | 349 / 372 ps, 51.6 %; 1.03 and 1.12 deg of 700 MHz | `make phase_buf`, 700 MHz, tt | schematic |
| strongarm | input offset at code 8, offset trim step; clock to q at 10 mV | -0.40 mV, 4.27 mV; 432 ps | `make strongarm`, clocked at 87.5 MHz, tt | schematic |
| tspc_div2 | three in a chain: ratio, power | 8, 0.20 mW | `make div8`, 1.6 GHz, tt | schematic |
| quad_det | XOR and XNOR averages at 90° spacing; decisions at 89.1° and 91.0° in both swap states | 0.835 and 0.835 V; correct | `make quad_det`, 700 MHz, tt | schematic |

The locking range, held-injection, power, rx and bias rows come from runs of the block benches on this version's
ring (``make ring`` and ``make rx`` feed no row and are not part of CI); the phase_buf, strongarm, divider
and detector rows are unchanged blocks from earlier runs. `make plots` draws doc/plots/tuning_tt.png (f0 against
the DAC code at bands 0, 8 and 15 from the model bench's tt block runs) and lock_tt.png (the closed loop at tt)
from the runs under build/signoff; the committed plots are of the whole CI run above.

### CPU in the whole CI run

| Bench | tt | ss_hot | ff_cold | Core-minutes | Plan's budget |
|---|---|---|---|---|---|
| loop | 1227 s open loop + 1362 s closed loop | not run | not run | 43.2 | 50 |
| sampler | 449 s | 510 s | 383 s | 22.4 | 15 |
| endbands | 211 s | 152 s | 176 s | 9.0 | 8 |
| model | 1104 s | stopped in its block runs, CPU not printed | 1138 s | 37.4 and the ss_hot part | 30 |
| logic, and its rerun under the integrator fault | 52 s + 48 s | | | 1.7 | 2 |

The whole run of `.ci/run` on a fresh clone of commit 651c16a (CI=true, an empty HOME) took 44 minutes 59.7 s on
this machine's 8 cores and 125 core-minutes of CPU (7363 s user, 137 s system), ending in `SIGNOFF OPEN` with
14 of the 41 specification items met and every failure on the pending list, inside the 45 minutes and the 200
core-minutes. Its pytest step failed on a test input that the clone lacked (an event dump under a name that git
ignores); the test now holds the dump as text, and that is the one change to code or tests since. A second whole run
on the final code (commit 95755b7) ended in exit 0 and `SIGNOFF OPEN` with the same figures, in 50 minutes 40 s
and 137 core-minutes, over the 45-minute target (signoff/pending, ci_time). The closed
loop at tt sets the time: its open-loop runs take about 21 minutes of wall time in sequence, and the closed
loop 23 minutes on one core. The sampler and model benches are over their shares, and the loop bench runs at
tt alone (signoff/pending).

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

`make endbands` and `make sampler` run the benches behind the project's own rows, `make model-bench` the model
bench, `make logic` the logic bench, and `make ring`, `make rx` and the other block names a block bench that
feeds no row, through the design-time configuration benches/design.toml. Each runs at tt (`CORNER=ss_hot` for
another corner). `make loop-open` stops the loop bench after its open-loop runs, `make loop-behavioural` closes
the loop around behavioural stand-ins at 1.0 and 1.4 GHz in about a second, `make model` compiles the model's
Verilog-A, and `make signoff` runs the whole sign-off. CI runs `.ci/run`, which installs its packages, builds
from source, runs `make test` and then `signoff run` on every configuration in signoff/. Its time and CPU are
under Results. With 125 core-minutes, a 2-core machine needs a little over an hour, inside CI's 120-minute
limit.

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
| benches/ | one bench a file behind the rows, design.toml with the block benches that feed none, spicedeck.py with the deck pieces and the ngspice runner that several benches share, measure.py with the measurement code, and the co-simulation wrapper |
| rtl/, tb/ | the logic in SystemVerilog and its bench |
| model/ | the behavioural model: Verilog-A ring and trim path, deck writer, block runs, fit and figures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, logic reference, design notes and plots |
| tests/ | pytest for the measurement code, with the inputs it writes in tests/cases/ |
