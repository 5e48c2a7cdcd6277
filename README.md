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
               +-- sclk --> sampler (pair, gated) ------ | -----samp_q-------------------+  |
               +-- sclk --> div8 --ck_ref8--> counter    |                               v  v
                                     ph0 --> div8 --clk-----------------------------> logic
               bias (beta multiplier, res_high_po) --> rx, ring_core, DAC    band dac trim sel <--+
```

## Results

All figures are from schematic decks at tt (1.8 V, 27 °C) unless a corner is named, with the forwarded clock
at 1.4 GHz where one is applied. The run is the make target, which calls `signoff sim signoff/beiquad.toml BENCH --corner tt`. The
closed-loop figures come from the loop bench's deck with its run cut from 2.2 to 1.1 µs, run once outside CI
at tt, and the row loop_lock_typical is not met yet (signoff/pending).

| Block | Figure | Value | Run |
|---|---|---|---|
| whole IP | closed loop locked (loop.locked), first attempt, 1.1 µs run | 0: the DAC walks away from its preset (row pending) | loop deck cut to 1.1 µs |
| whole IP | lock flag after the acquisition entry | not raised within 1.1 µs | loop deck cut to 1.1 µs |
| whole IP | DAC code, preset to end (band 11, centre 26) | 22 to 11 in 1.1 µs, 22 to 0 in 2.2 µs | loop deck cut to 1.1 µs, and `signoff run` |
| whole IP | output phase over the last 100 cycles, slips | 2.7° peak to peak, 0 | loop deck cut to 1.1 µs |
| whole IP | runts of the sampler's gated clock | 0 in the 1.1 µs run; 79 in the 2.2 µs run of `signoff run`, where the DAC ran to 0 | loop deck cut to 1.1 µs, and `signoff run` |
| ring_core | f0 at band 0, DAC 0 / 32 / 63 | 295.5 / 341.6 / 383.5 MHz | `make ring` |
| ring_core | f0 at band 8, DAC 0 / 32 / 63 | 511.4 / 589.5 / 659.2 MHz | `make ring` |
| ring_core | f0 at band 15, DAC 0 / 32 / 63 | 784.7 / 897.9 / 989.2 MHz | `make ring` |
| ring_core | band 15 over band 0 at DAC 32 | 2.63 (6.7 % a band on average) | `make ring` |
| ring_core | DAC gain at band 8 near code 32 | 0.40 % of f0 a code | `make ring` |
| ring_core | locking range at band 8, DAC 32 (input) | 1063.9 to 1289.5 MHz | `make ring` |
| ring_core | one-sided locking range L at band 8, DAC 32 | 9.6 % of f0, centre 0.2 % below f0 | `make ring` |
| ring_core | ring power, locked at 1.4 GHz (band 11) | 2.59 mW | `make ring` |
| rx | duty of inj_p, inj_n, sclk | 50.2 % | `make rx` |
| rx | rise / fall (20 to 80 %) | 59 / 48 ps | `make rx` |
| rx | delay from the input crossing to inj_p, skew sclk to inj_p | 263 ps, 0 ps | `make rx` |
| rx | rx power at 1.4 GHz | 1.46 mW | `make rx` |
| bias | reference current, power | 20.06 uA, 0.073 mW | `make bias` |
| phase_buf | delay rising / falling, duty at codes 8 | 349 / 372 ps, 51.6 % | `make phase_buf` |
| phase_buf | rising-edge trim tu, falling-edge trim td | 1.03 and 1.12 deg of 700 MHz a code | `make phase_buf` |
| phase_buf | power with its load at 700 MHz | 0.49 mW | `make phase_buf` |
| strongarm | input offset at code 8, offset trim step | -0.4 mV, 4.7 mV | `make strongarm` |
| strongarm | clock to q at 10 mV input | 412 ps | `make strongarm` |
| sampler | gated clock pulses per output cycle, runts, gate lead 100 to 600 ps | 1, 0 | `make sampler` |
| tspc_div2 | three in a chain at 1.6 GHz: ratio, power | 8, 0.20 mW | `make div8` |
| ring_core | f0 at band 15, DAC 32 at tt / ss_hot / ff_cold (row endband_high, at least 700) | 920 / 759 / 1055 MHz | `make endbands` |
| ring_core | f0 at band 0, DAC 32 at tt / ss_hot / ff_cold (row endband_low, at most 500) | 346 / 308 / 396 MHz | `make endbands` |
| quad_det | XOR and XNOR averages at 90° spacing, decision at 89.1° and 91.0° in both swap states | 0.835 and 0.835 V, correct | `make quad_det` |

Figures marked *schematic* come from transistor-level decks of the hand-written netlists in spice/, with
junction areas and estimated wire loads and no layout. Nothing is extracted or modelled yet. The run named
beside each figure reproduces it.

doc/plots/tuning_tt.png shows the ring's f0 against the DAC code for bands 0, 8 and 15 (ring bench), and
doc/plots/lock_tt.png the first closed-loop attempt: the ring pulls into lock within 50 ns of the start while
the DAC walks away from the centre. Both are written by doc/plots/make_plots.py (`make plots`), which takes
the raw file of a loop run as an optional argument.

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
| `make loop` | builds the co-simulated logic and runs the closed loop on transistors at tt (about 95 minutes of one core) |
| `make test` | installs the Python packages and runs the tests of the measurement code |

`make ring`, `make endbands`, `make rx` and the other block names run one block bench at tt (`CORNER=ss_hot`
for another corner), `make loop-behavioural` closes the loop around behavioural stand-ins in under a second, and
`make signoff` runs the whole sign-off. CI runs `.ci/run`, which installs its packages, builds from source,
runs the tests and then `signoff run` on every configuration in signoff/.

A whole run of `.ci/run` takes about 100 minutes on this machine's 8 cores, almost all of it the closed loop at
the three corners side by side (about 2.4 s of CPU per ns of simulated time), inside CI's 120-minute limit.

| tool | used for |
|---|---|
| signoff | sign-off, and `signoff sim` for single benches |
| ngspice 45 with XSPICE d_cosim | every analog bench |
| Verilator 5 with g++ | the logic inside ngspice |
| Python 3 with NumPy and pytest | bench scripts, measurements and their tests |
| SKY130 (sky130A under $PDK_ROOT) | devices, and the kit buffers between logic and analog |

## Repository

| folder | contents |
|---|---|
| spice/ | one block a file, and beiquad_analog.sp, the analog top level that the benches include |
| benches/ | block benches, the closed-loop bench, the co-simulation wrapper and the measurement code |
| rtl/ | the logic in SystemVerilog |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, logic reference, design notes and plots |
| tests/ | pytest for the measurement code, with the inputs it writes in tests/cases/ |
