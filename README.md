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

Every figure below is *schematic*: a transistor-level deck of the hand-written netlists in spice/, with
junction areas and estimated wire loads and no layout. Nothing is extracted or modelled yet. Each row names
the run that reproduces it. A make target calls `signoff sim` on the bench of that name at the corner given
(`CORNER=tt` unless another is named), and the figure's parameters (band, DAC code, input frequency) are
those of the bench, given in the row.

| Block | Figure | Value | Run | Kind |
|---|---|---|---|---|
| whole IP | closed loop at 1.4 GHz (row loop_lock_typical, at least 1): loop.locked | 1 | `make loop` (band 12, centre DAC 30, preset 26, phase index 30) | schematic |
| whole IP | lock flag after the acquisition entry; run stopped 13 logic clocks later | 1079.8 ns; 1228.3 ns | `make loop` | schematic |
| whole IP | DAC code, preset to end; output phase over the last 100 cycles; slips | 26 to 29; 0.20° peak to peak; 0 | `make loop` | schematic |
| whole IP | CPU time of one core, open-loop runs / closed loop | 440 s / 1039 s (0.85 s per simulated ns), in the whole run of `.ci/run` | `make loop` | schematic |
| whole IP | closed loop at ss_hot (row loop_lock, at least 1): locked, DAC preset to end (centre), lock flag | 1, 18 to 19 (22), 900.0 ns, 0.26° peak to peak; CPU 414 s / 894 s | `make loop CORNER=ss_hot` (band 15, phase index 31) | schematic |
| whole IP | closed loop at ff_cold (row loop_lock): locked, DAC preset to end (centre), lock flag | 1, 28 to 29 (32), 908.0 ns, 0.20° peak to peak; CPU 466 s / 1126 s | `make loop CORNER=ff_cold` (band 8, phase index 28) | schematic |
| sampler | kept decision over the 128 phase indices at the centre code: changes, indices apart (row sampler_sweep, 63 to 65) | 2, 64 at tt, ss_hot and ff_cold | `make sampler`, 1.4 GHz | schematic |
| sampler | crossings of indices 30 and 31 from zero detuning; step between them (row sampler_step, at most 6°) | 1.98° and 4.25°; 2.27° | `make sampler`, 1.4 GHz (band 12, DAC 30) | schematic |
| sampler | step between the two crossings at ss_hot / ff_cold (row sampler_step) | 3.51° (indices 31, 32) / 3.01° (indices 28, 29) | `make sampler`, 1.4 GHz, `CORNER=ss_hot` and `CORNER=ff_cold` | schematic |
| sampler | wrong or unresolved kept reads at DAC codes 1.2° or more from both crossings (row sampler_wrong, 0) | 0 of 67 at tt, 0 of 72 at ss_hot, 0 of 61 at ff_cold | `make sampler`, 1.4 GHz | schematic |
| sampler | crossing drift from -40 to 125 °C with band and code fixed, against zero detuning (row sampler_drift, at most 10 ps) / against the sclk edge (row sampler_edge_drift, at most 10 ps) / of the zero-detuning phase itself | 13.5 / 17.0 / 0.7 ps at tt (band 12); 21.6 / 14.6 / 38.0 ps at ss_hot (band 15); 9.2 / 6.6 / 1.2 ps at ff_cold (band 8): both rows met at ff_cold only | `make sampler`, 1.4 GHz | schematic |
| ring_core | f0 at band 0, DAC 0 / 32 / 63 | 320.5 / 366.1 / 401.7 MHz | `make ring`, free-running | schematic |
| ring_core | f0 at band 8, DAC 0 / 32 / 63 | 476.7 / 545.0 / 598.6 MHz | `make ring`, free-running | schematic |
| ring_core | f0 at band 15, DAC 0 / 32 / 63 | 829.6 / 947.5 / 1038.7 MHz | `make ring`, free-running | schematic |
| ring_core | band 15 over band 0 at DAC 32 | 2.59 (steps even in capacitance, about 4 % a band at band 0 and 11 % at band 15) | `make ring`, free-running | schematic |
| ring_core | DAC gain at band 8 near code 32; reach from code 32 | 0.354 % of f0 a code; -12.5 % to +9.8 % | `make ring`, codes 28 and 36, and 0 and 63 | schematic |
| ring_core | spacing o1p to o2p to o1n to o2n, band 8, DAC 32 | 90.02 / 89.98 / 89.98 / 90.02° (at most 0.02° from 90°) | `make ring`, free-running | schematic |
| ring_core | locking range at band 8, DAC 32 (input) | 987.8 to 1209.2 MHz | `make ring`, bisected to 0.4 % | schematic |
| ring_core | one-sided locking range L at band 8, DAC 32 | 10.2 % of f0, centre 0.8 % above f0 | `make ring`, bisected to 0.4 % | schematic |
| ring_core | ring power, locked at 1.4 GHz (band 12, DAC 32) | 3.37 mW | `make ring` | schematic |
| ring_core | slowest f0 at band 15, DAC 32, of the corner's temperature, -40 and 125 °C at tt / ss_hot / ff_cold (row endband_high, at least 700) | 903.0 / 728.2 / 1112.8 MHz | `make endbands` with CORNER=tt, ss_hot, ff_cold | schematic |
| ring_core | fastest f0 at band 0, DAC 32, as above (row endband_low, at most 500) | 363.7 / 273.4 / 481.9 MHz | `make endbands` with CORNER=tt, ss_hot, ff_cold | schematic |
| ring_core | largest change of f0 at DAC 32 from -40 to 125 °C over bands 0, 8 and 15 (row ring_drift, at most 6 %) | 3.33 / 3.52 / 5.35 % (band 15, 0, 15) | `make endbands` with CORNER=tt, ss_hot, ff_cold | schematic |
| rx | duty of inj_p and inj_n / sclk | 51.1 / 49.7 % | `make rx`, 1.4 GHz | schematic |
| rx | rise / fall (20 to 80 %) of inj_p, of sclk | 57 / 43 ps, 64 / 49 ps | `make rx`, 1.4 GHz | schematic |
| rx | delay from the input crossing to inj_p; sclk after inj_p, rising / falling | 249 ps; 12.1 / 2.2 ps | `make rx`, 1.4 GHz | schematic |
| rx | rx power | 1.52 mW | `make rx`, 1.4 GHz | schematic |
| bias | reference current, power; change from -40 to 125 °C at tt / ss_hot / ff_cold | 21.95 uA, 0.160 mW; +3.5 / +1.8 / +5.5 % | `make bias` with CORNER=tt, ss_hot, ff_cold | schematic |
| phase_buf | delay rising / falling, duty at codes 8 | 349 / 372 ps, 51.6 % | `make phase_buf`, 700 MHz | schematic |
| phase_buf | rising-edge trim tu, falling-edge trim td | 1.03 and 1.12 deg of 700 MHz a code | `make phase_buf`, 700 MHz | schematic |
| phase_buf | power with its load | 0.49 mW | `make phase_buf`, 700 MHz | schematic |
| strongarm | input offset at code 8, offset trim step | -0.40 mV, 4.27 mV | `make strongarm`, clocked at 87.5 MHz | schematic |
| strongarm | clock to q at 10 mV / 1 mV input | 432 / 496 ps | `make strongarm`, clocked at 87.5 MHz | schematic |
| strongarm | clock load, charge per rising edge over vdd | 12.2 fF | `make strongarm`, clocked at 700 MHz | schematic |
| tspc_div2 | three in a chain: ratio, power | 8, 0.20 mW | `make div8`, 1.6 GHz | schematic |
| quad_det | XOR and XNOR averages at 90° spacing, decision at 89.1° and 91.0° in both swap states | 0.835 and 0.835 V, correct | `make quad_det`, 700 MHz | schematic |

The ring's nodes each carry an inverter and 10 fF in the ring bench, and four phase buffers, a
track-and-hold input and 6 fF of wire in the end-band bench, which is why band 15 at DAC 32 differs
between the two. The rx bench loads inj_p and inj_n with the ring's injection input and sclk with the
sampler's clock input and a divider, behind the pads' MIM and ESD load.

doc/plots/tuning_tt.png shows the ring's f0 against the DAC code for bands 0, 8 and 15 (`make ring`, tt).
`make plots` writes it with doc/plots/make_plots.py, which also draws the closed-loop transient
(lock_tt.png) from the tt run of `make loop`, or from the raw file of a loop run given as its argument with the
run's name; the committed plot is the tt loop run of the whole `.ci/run` above.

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
| `make loop` | builds the co-simulated logic and runs the closed loop on transistors at tt (about 25 minutes of CPU; the open-loop runs take up to four cores, the closed loop one) |
| `make test` | installs the Python packages, runs the tests of the measurement code, then the logic bench around its model of the ring in Verilator and Icarus, with the reset test |

`make endbands` and `make sampler` run the benches behind the project's own rows, and `make ring`, `make rx`
and the other block names run a block bench that feeds no row, through the design-time configuration
benches/design.toml. Each runs at tt (`CORNER=ss_hot` for another corner). `make loop-open` stops the loop
bench after its open-loop search, `make loop-behavioural` closes the loop around behavioural stand-ins in
under a second, and `make signoff` runs the whole sign-off. CI runs `.ci/run`, which installs its packages,
builds from source, runs `make test` and then `signoff run` on every configuration in signoff/.

A whole run of `.ci/run` on a fresh clone (CI=true, an empty HOME) took 24 minutes 40 s on this machine's 8
cores and 123 core-minutes of CPU (122.5 user, 0.9 system), ending in `SIGNOFF OPEN` with 8 of the 33
specification items met and every failure on the pending list: inside the 45-minute target and the 200
core-minutes, so a 2-core machine needs about 65 minutes, or 90 at the loaded figure below, inside CI's
120-minute limit. In that run the loop bench took 440, 414 and 466 s of CPU for its open-loop runs (tt, ss_hot,
ff_cold) and 1039, 894 and 1126 s for the closed loop, the sampler bench 844, 802 and 1055 s, and the end-band
bench 122, 78 and 82 s. The CPU figures depend on the load of the machine: the run before it, on the same
netlists and benches but for one shared exit path, took 22 minutes 12 s and 107 core-minutes, and one with other
simulations running beside it, before the sampler bench's last change, 39 minutes 59 s and 180 core-minutes, its
closed loop at ff_cold 1899 s. The closed loop at ff_cold sets the time; the sampler bench runs at a lower
priority so that it does not hold the closed loops back. On a 2-core machine the same work runs in a different
order.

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
| benches/ | the benches behind rows, design.toml with the block benches that feed none, the co-simulation wrapper and the measurement code |
| rtl/, tb/ | the logic in SystemVerilog and its bench |
| model/ | the behavioural model: Verilog-A ring and trim path, deck writer, block runs, fit and figures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, logic reference, design notes and plots |
| tests/ | pytest for the measurement code, with the inputs it writes in tests/cases/ |
