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

Figures are *extracted* (the ring core as drawn by layout/ring_core.py, extracted by Magic with capacitance
only and each device's fingers merged back, the other blocks from their hand-written netlists in spice/),
*schematic* (every block from spice/, the ring core before it was drawn) or *model* (the behavioural loop of
model/, or the logic bench's nominal model of the ring). Every bench of signoff/beiquad.toml simulates the
extracted ring. Unless a row names another run, a figure comes from the whole run of `.ci/run` on a fresh clone
of commit 12d2eab, which runs each bench through `signoff run` at tt, ss_hot and ff_cold; `make NAME
CORNER=...` reruns one bench at one corner, and every bench prints its CPU time.

The drawn ring meets its band rows, but its injection locking range is about half the schematic's (3.92 %
against 9.75 % at tt), so the closed loop cannot yet be entered 8 codes from the crossing, and the rows that
need a 1.4 GHz lock at ss_hot read nothing there. These rows stand on signoff/pending with their figures.

| Block | Figure | Value | Run | Kind |
|---|---|---|---|---|
| whole IP | closed loop at 1.4 GHz entered 8 codes from the crossing (rows loop_lock_typical and loop_lock, at least 1): loop.locked | not measured: at tt and ss_hot the ring does not hold lock at the preset, and at ff_cold band 8's f0 moves +0.231 % in the settling run, pulled by the sampler (0.2 % allowed), so the bench stops before the closed loop at every corner | whole CI run of 8c12188 | extracted |
| whole IP | band / zero-detuning code / preset at which lock was lost | 11 / 35.88 / 28 (tt); 14 / 32.21 / 40 (ss_hot); none at ff_cold | whole CI run of 8c12188 | extracted |
| whole IP | closed loop on the schematic ring, before the drawn ring and the differential buffers: loop.locked; crossing code; mean end code; residual detuning over L | 1 / 36.08 / 35.5 / 0.071 (tt); 1 / 28.85 / 28.5 / -0.113 (ss_hot); 1 / 34.06 / 34.5 / 0.098 (ff_cold) | loop bench, `make loop CORNER=...` at 184bf78 | schematic |
| logic | failed checks / cases / clean calibration failure out of band / unknown output bits after reset (rows logic_bench, logic_cases, calibration_fails_cleanly, logic_reset) | 0 / 23 / 1 / 0 | whole CI run (Verilator and Icarus, nominal model of the ring, DAC gain 0.67 %) | model |
| logic | reset to lock flag / to ready at 1.0 GHz, with a 3° comparator offset | 9.17 / 33.47 us | whole CI run, logic bench | model |
| logic | slips of design review case 57 caught on copies (`make logic-faults`) / the integrator-sign fault caught by the logic bench in sign-off | 6 of 6 / caught | `make logic-faults` at 12d2eab / whole CI run | model |
| logic | worst setup / hold slack before layout at ss_100C_1v60, 175 MHz, 5 % derate; cells, flops | +0.161 / +0.656 ns; 7063, 1359 | `make sta` at 12d2eab | synthesised netlist |
| whole IP | reset to lock flag / to end of trim, worst of 1.0, 1.2 and 1.4 GHz (rows lock_time, at most 10 us, and trim_time, at most 40 us) | 9.08 / 33.38 us (tt), 9.22 / 33.53 us (ff_cold); the model bench stops at ss_hot | whole CI run of 8c12188 | model fitted to extracted block runs |
| whole IP | tracking bandwidth (row track_bandwidth, at most 200 kHz) / losses of lock over four ramps / largest residual detuning over L (rows drift_lock, drift_detune, at most 0.5) | 10.25 kHz / 0 / 0.484 (tt); 10.22 kHz / 0 / 0.401 (ff_cold) | whole CI run of 8c12188 | model fitted to extracted block runs |
| ring_core | half the width between the lock edges at 125 °C (row fit_lock_range at tt, at least 6.6 %); the edges at 125 and -40 °C | 3.92 %, missed (tt); -3.58 and +4.25 % at 125 °C, -4.57 and +7.08 % at -40 °C; 4.16 % (ff_cold) | whole CI run of 8c12188, model bench block runs | extracted |
| ring_core | the same on the schematic ring | 9.75 % (tt), 9.97 % (ff_cold) | `make model-bench` at c78eb90 | schematic |
| sampler | step between neighbouring indices near zero detuning (row sampler_step, at most 6°) / wrong kept decisions (sampler_wrong, 0) / crossing drift against zero detuning and against the sclk edge (sampler_drift, sampler_edge_drift, at most 10 ps) | 2.84° / 0 / 55.67 ps, missed, and 0.70 ps (tt); 4.18° / 1, missed / 34.99 and 28.88 ps, missed (ff_cold) | whole CI run of 8c12188, model bench block runs | extracted |
| sampler | largest terminal voltage of any sampler device, locked at 1.4 GHz at zero detuning, at the corner's temperature, -40 and 125 °C (row sampler_device_voltage, at most 1.95 V) | 1.94 / 1.88 / 2.08 V, missed at ff_cold | whole CI run of 8c12188, sampler stress bench | extracted ring |
| ring_core | band 15 at DAC 32, its lowest f0 over the corner's temperature, -40 and 125 °C (row endband_high, at least 700 MHz) / with each ring node's capacitance raised by 15 % (row endband_margin at ss_hot) | 841.4 / 728.5 / 984.6 MHz (tt / ss_hot / ff_cold); margin 732.0 / 633.6, missed / 856.5 MHz | whole CI run | extracted |
| ring_core | band 0 at DAC 32, its highest f0 over the same temperatures (row endband_low, at most 500 MHz) | 354.8 / 283.1 / 450.2 MHz | whole CI run | extracted |
| ring_core | largest change of f0 from -40 to 125 °C (row ring_drift, at most 6 %) / largest band step (band_step, at most 7.8 %) | 3.85 / 2.13 / 5.30 %; 6.87 / 7.73 / 6.30 % | whole CI run | extracted |
| ring_core | DAC reach from code 32, up / down (rows dac_reach_up, dac_reach_down, at least 14.5 %); DAC gain at band 8 | 15.85 / 18.15 %, 16.53 / 18.92 %, 15.07 / 17.23 %; 0.668 / 0.645 / 0.699 % a code | whole CI run | extracted |
| ring_core | lowest current-source voltage (row ring_headroom at ss_hot, at least 0.3 V) / highest injection-gate voltage (injection_gate_swing at ff_cold, at most 1.89 V) / least Vds - Vdsat of the injection pair (injection_saturation, at least 0) | 0.306 V (tt), none at ss_hot, where no 1.4 GHz run holds lock (missed), 0.329 V (ff_cold) / 1.131, 0.928, 1.276 V / 0.223 V, none at ss_hot (missed), 0.239 V | whole CI run | extracted |
| ring_core | largest phase step of a DAC carry at band 8 (row dac_step_phase, at most 2.5°) / highest f0 (ring_f0_max, at most 1400 MHz) / start from rest at the reset codes (ring_startup) | none at tt and ss_hot, where the ring has not settled between carries, 6.62° at ff_cold (missed) / 1044.5 / 890.9 / 1231.5 MHz / started at every corner and temperature | whole CI run | extracted |
| ring_core | extracted f0 over schematic f0 at DAC 32, bands 0 / 8 / 15 | 0.86 to 0.88 / 0.82 to 0.84 / 0.75 to 0.77 at every corner | end-band bench at 16367b9 (ring core notes) | extracted and schematic |
| ring_core | highest forwarded clock held in lock at band 15 over the DAC span (row lock_high_drawn, at least 1400 MHz) | 2005.3 / 1669.8 / 2454.9 MHz | whole CI run, signoff/ring_core.toml | extracted |
| ring_core | drawn block: area; DRC (Magic and KLayout); LVS; layout fault; wiring on o1p / o1n / o2p / o2n | 180.8 x 307.0 um (55513 um2); clean; match; caught by LVS; 60.6 / 63.8 / 62.4 / 63.6 fF | whole CI run, signoff/ring_core.toml | extracted |
| phase_buf | largest deviation of the four buffered duties from 50 % at mid codes, locked at 1.4 GHz, over the corner's temperature, -40 and 125 °C (row duty_untrimmed, at most 4 %) | none at tt and ss_hot, where the 1.4 GHz runs do not hold lock (missed), 1.78 % at ff_cold; on the schematic ring 1.17 / 0.84 / 2.05 % (phase buffer notes) | whole CI run | extracted |
| phase_buf | delay rising / falling, duty at code 16; trim a code, rising and falling; input capacitance | 390 / 400 ps, 50.7 %; 0.64 and 0.63° of 700 MHz; 1.76 fF | `make phase_buf`, 700 MHz, tt, run of f69f32f | schematic |
| rx | inj_p duty, rise / fall, delay, sclk ahead of inj_p, loaded by an earlier ring core | 50.3 %, 95 / 61 ps, 269 ps, 7.5 ps | `make rx`, 1.4 GHz, tt, earlier run | schematic |
| bias | reference current at tt / ss_hot / ff_cold; change from -40 to 125 °C | 21.63 / 19.40 / 24.48 uA; +5.8 / +4.1 / +7.9 % | `make bias`, earlier run | schematic |
| strongarm | input offset at code 8, offset trim step; clock to q at 10 mV | -0.40 mV, 4.27 mV; 432 ps | `make strongarm`, 87.5 MHz, tt, earlier run | schematic |
| tspc_div2 | three in a chain: ratio, power | 8, 0.20 mW | `make div8`, 1.6 GHz, tt, earlier run | schematic |
| quad_det | XOR and XNOR averages at 90° spacing; decisions at 89.1° and 91.0° in both swap states | 0.835 and 0.835 V; correct | `make quad_det`, 700 MHz, tt, earlier run | schematic |

The rx, bias, strongarm, divider and detector rows come from block benches that feed no row and were run
before the ring was drawn and before the clock wire loads moved to the nets' owners. `make plots` draws
doc/plots/tuning_tt.png and lock_tt.png from the runs under build/signoff; the committed plots are of earlier
runs on the schematic ring, and doc/plots/ring_core_layout.png is drawn from the layout script's output.

### CPU in the whole CI run

| Bench | tt | ss_hot | ff_cold | Core-minutes | Plan's budget |
|---|---|---|---|---|---|
| loop | 477 s, open-loop runs up to the preset, where the bench stops | 614 s, as tt | settling run only, where the bench stops (about 180 s in a signoff sim of the same netlists) | 21.2 | 70 |
| model | 1271 s | 319 s, stops in its first sweep | 1454 s | 50.7 | 45 |
| endbands | 308 s | 248 s | 287 s | 14.1 | 8 |
| logic, and its rerun under the integrator fault | 48 s + 70 s | | | 2.0 | 2 + faults |
| sampler_stress (not in the plan) | 218 s | 223 s | 195 s | 10.6 | none |
| ringlock (signoff/ring_core.toml, with DRC, LVS and extraction) | 41 s | 44 s | 37 s | 2.0 and about 0.5 | 8 |

The table comes from the whole run of `.ci/run` on a fresh clone of commit 8c12188 (CI=true, an empty HOME),
which took 24 minutes 49 s on this machine's 8 cores and 110 core-minutes of CPU (6499 s user, 82 s system),
exit 0, ending in `SIGNOFF OPEN` for beiquad with every failure on the pending list and `SIGNOFF PASS` for
ring_core, inside the 45 minutes and the 230 core-minutes. The model bench now runs whole at ff_cold, and the
loop bench stops at its settling check there (loop_lock_typical). The run is short because the loop bench stops
before the closed loop on the extracted ring; with the closed loop on transistors at every corner, as on the
schematic ring, the loop bench cost about 80 core-minutes (loop_budget). Runs before it, with the full-rate
sampler, took 29 minutes 31 s and 157 core-minutes (2d2b13e, a loaded machine) and 21 minutes 45 s and 103
core-minutes (12d2eab); the CPU of one run against another moves by about a third with the machine's load.

## Sign-off

Sign-off is the `signoff` command, which this project needs installed but does not contain. It reads
signoff/beiquad.toml, which includes the locked limits in signoff/beiquad.limits.toml, runs the benches at the
corners tt, ss_hot and ff_cold (and signoff/ring_core.toml, the drawn ring core's DRC, LVS, extraction and
ringlock row), and ends with one verdict line. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing row is on the list in signoff/pending, which CI prints and which holds
every row, block, bench and fault of the specification not met or not built yet, each with its reason.

## Set-up and use

On a fresh machine with the tools below, two commands do all the set-up:

| command | what it does |
|---|---|
| `make loop` | builds the co-simulated logic, the model and the extracted ring, and runs the loop bench at tt: open-loop runs in the closed loop's deck for the band, zero detuning, the phase index and the crossing code, then the closed loop on transistors entered 8 codes from the crossing; `CORNER=ss_hot` or `ff_cold` runs the same at that corner (on the schematic ring about 25 minutes of CPU a corner) |
| `make test` | installs the Python packages, runs the tests of the measurement code, then the logic bench around its model of the ring in Verilator and Icarus, with the reset test |

`make endbands` runs the bench behind the project's own end-band rows, `make sampler_stress` the one behind
the sampler's device voltages, `make model-bench` the model bench (which
also gives the sampler's rows), `make logic` the logic bench, and `make ring`, `make sampler`, `make rx` and the
other block names a block bench that feeds no row, through the design-time configuration benches/design.toml. Each runs at tt (`CORNER=ss_hot` for
another corner). `make loop-open` stops the loop bench after its open-loop runs, `make loop-behavioural` closes
the loop around behavioural stand-ins at 1.0 and 1.4 GHz in about a second, `make layout` draws the ring core,
`make extracted` extracts it and merges each device's fingers into the netlist that every bench simulates, `make
layout-plot` redraws its plot, `make ring-startup` starts the ring from rest at every band at DAC 0, 32 and 63,
`make sta` times the synthesised logic before layout, `make logic-faults` runs the logic bench on copies with
each slip of tests/faults/logic_*.patch, `make model` compiles the model's Verilog-A, and `make signoff` runs
the whole sign-off. CI runs `.ci/run`, which installs its packages, builds from source, runs `make test` and then `signoff
run` on every configuration in signoff/. Its time and CPU are under Results. With 103 core-minutes, a 2-core
machine needs about 52 minutes, inside CI's 120-minute limit.

| tool | used for |
|---|---|
| signoff | sign-off, and `signoff sim` for single benches |
| ngspice 45 with XSPICE d_cosim | every analog bench |
| Verilator 5 with g++ | the logic inside ngspice, and the logic bench |
| OpenVAF | the model's Verilog-A ring and trim path, built by `make model` |
| Icarus Verilog | the logic bench again and its reset test, where an unknown output can show |
| Yosys (with read_slang) and OpenSTA | `make sta`, the logic's timing before layout |
| KLayout (Python module), Magic and Netgen | the ring core's layout script, DRC, extraction and LVS |
| Python 3 with NumPy and pytest | bench scripts, measurements and their tests |
| SKY130 (sky130A under $PDK_ROOT) | devices, and the kit buffers between logic and analog |

## Repository

| folder | contents |
|---|---|
| spice/ | one block a file, and beiquad_analog.sp, the analog top level that the benches include |
| benches/ | one bench a file behind the rows, design.toml with the block benches that feed none, spicedeck.py with the deck pieces and the ngspice runner that several benches share, waveform.py with the raw file reader and the edge and phase measurements, phase_index.py with the band, zero-detuning and phase index arithmetic that the loop and sampler benches share, loop_verdict.py with the loop bench's verdict and its command line, and the co-simulation wrapper |
| rtl/, tb/ | the logic in SystemVerilog and its bench |
| layout/ | the ring core's klayout.db script and the finger merge of its extracted netlist |
| flow/ | the logic's synthesis and timing script for `make sta` |
| model/ | the behavioural model: Verilog-A ring and trim path, deck writer, block runs, fit and figures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, logic reference, design notes and plots |
| tests/ | pytest for the measurement code, with the inputs it writes in tests/cases/ |
