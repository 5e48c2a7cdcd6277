sampler
=======

The sampler tells the logic on which side of its crossing the ring's phase lies at the injection edge. It is a
bottom-plate track-and-hold on the four ring nodes that takes every second instant, a StrongARM whose two input
pairs are weighted by the phase code, and two flip-flops that keep one decision per output cycle.

Track and hold
--------------

The sampler keeps one decision per output cycle, so its track-and-hold takes every second instant and the
cycle it skips resets it. Each ring node drives a 2.25 fF MIM capacitor through an lvt transmission gate, and
the capacitor's top plate is the held node that the weighted pairs read. In the skipped cycle the bottom plates
track the ring from e7x rising and the held nodes are reset to vdd while sclk is high. The falling edge of sclk
releases the reset through one nand, which is the sampling instant. The bottom plates let go 120 to 160 ps
after it, as skip falls, and are pulled to vss: the pull-downs share tgp with the pmos side of the switches, so a
high bottom plate, which its nmos side no longer holds, is taken down while the pmos lets go rather than lifted
by its charge. Charge on the floating held node is conserved, so it ends below vdd by C_h/C of its ring node's
voltage at the instant, with C the held node's whole capacitance, whatever the bottom plate does between the
instant and its pull-down. The four ring nodes see the same switch and capacitor at every code, because the
code acts only behind the held nodes.

The comparator evaluates from two gates after tgp rises until the next cycle starts, and resets then, while the
held nodes still sit below vdd, so the kick of its precharge devices through the units' channels does not lift
them past vdd. A dummy set of bottom plates, with their capacitors to vdd, tracks in the cycles that the held
nodes keep, so the ring sees the same load at every instant.

The sampler stress bench reads 1.94 / 1.88 / 2.08 V at tt / ss_hot / ff_cold (whole CI run of 8c12188, extracted
ring). At tt the largest is the held node g2n at 1.94 V, which follows its ring node for the 150 ps between the
instant and the bottom plates' release. At ff_cold the 1.89 V supply leaves 60 mV to 1.95 V, and a dozen nets
overshoot by 0.1 to 0.19 V on their edges: the codeb4 line under the kick of the drain switches (2.08 V), the
master of the skip flip-flop, the taps e4 and evx, the middle nodes of the oai gates. A chain of kit inverters at
ff_cold, 1.89 V, -40 °C, each stage driving n copies of itself, peaks at 2.09, 2.01, 1.97, 1.95 and 1.93 V in its
second stage at n of 1, 2, 3, 4 and 6 (scratch deck, signoff sim at ff_cold), so every node would need a load of
about six gates of its own size, some twice the delay of the present gates. At ss_hot that would put the
comparator's reset, now about 200 ps ahead of the held nodes' reset, on top of it (row sampler_device_voltage,
pending).

The bottom switches are lvt devices because the ring crosses at 1.1 to 1.3 V. A standard transmission gate
there has tens of kilohms at -40 °C, and its lag through the hold capacitor moved the instant by tens of
picoseconds.

Weighted sum and quadrant
-------------------------

quad0 swaps the held pairs through static pfet pass gates, which turns the sampled phase by 90°, and quad1
inverts the decision, which turns it by 180°. Within a quadrant the 5-bit code sets the widths of the two input
pairs of the StrongARM. Pair a has one fixed unit and binary segments of 1, 2, 4, 8 and 16 units switched in
where the code bit is 0, pair b the same segments where the bit is 1, so the weights are 32 - code and code.
Units are minimum nfets. Every unit's gate stays on its held node at every code and only drain switches move,
so the held nodes carry the same load at every code. The phase index 32 quad + code steps the crossing round
the whole output cycle in 128 steps of about 2.8°.

Timing
------

A chain of inverters on sclk, about 45 ps a tap at tt, times the steps after the falling edge; times below run
from ff_cold to ss_hot. A flip-flop on that edge takes sel, which locked at 1.4 GHz changes 50 to 500 ps after an
instant (ff_cold to ss_hot) and never at the edge itself, and gives skip, high through every second cycle: the one
after the cycle in which sel rose. In a skipped cycle the slave's node ends the comparator's evaluation a few
gates after the instant, the bottom plates track from e7x rising, and the held nodes are reset while sclk is high.
In the next, sampled cycle the held nodes let go one gate after the falling edge (at 56 to 91 ps), the bottom
plates let go as skip falls (117 to 164 ps), and the comparator evaluates from two gates after tgp's slow rise
(340 to 500 ps) until the next skipped cycle resets it (126 to 235 ps after the next instant), about 450 ps at
ss_hot. The held nodes' reset then starts with sclk's rise, 190 to 290 ps after the comparator's. A falling
comparator output turns on the set or reset pfet of the decision latch directly. A flip-flop clocked as e8 falls,
240 to 400 ps after each instant, takes the decision over in the skipped cycle, and the output flip-flop, clocked
by ph180 at the top level 50 to 500 ps after an instant, takes the kept decision some 500 ps after it changes
(signoff sim of the stress bench's locked deck at each corner's temperature and at tt, -40 and 125 °C, scratch
runs, extracted ring).

Failures met
------------

The first control logic used non-overlapping NOR pairs and a tapped chain of long-channel inverters. The reset
window at 1.4 GHz shrank to a few picoseconds and the comparator never precharged. The taps come from a chain
of moderate inverters now, with a fanout near two per tap, and each phase was then a single nand of two taps.

The top plates were first reset to vdd, and feedthrough lifted the held nodes above vdd, where the reset pfets
leaked the held charge. They were then reset to a vcm of 1.31 V through pfets gated by sclk's rising edge. At
that source voltage a pfet has 6 to 8 kΩ·µm and turns off at a gate voltage that moves from 0.33 to 0.66 V over
temperature. Together with 67 kΩ in the standard bottom switches at -40 °C, the effective instant lay 148 ps
ahead of the sclk edge at -40 °C and 82 ps ahead at 125 °C (tt, locked ring at zero detuning, scratch decks
built from the loop bench's reduced deck). The nfet reset to vss on the falling edge and the lvt bottom
switches replaced them, and the instant then moved 2.1 ps from -40 to 125 °C at tt and 3.7 ps at ff_cold (same
decks).

The old reset also left part of the previous sample on the held nodes and charged vcm by an amount that
depended on the sampled voltages. With the ring's phase stepped by 60° every two samples, the held value
after a step moved by 9 ps. A precharge of the held nodes to vdd within each cycle took that to under 1 ps.

A precharge driven by a nand with 0.5 µm pfets stayed on 200 ps past the sclk edge, across the join of the
top plates, and corrupted the held charge. Releasing the bottom plates before the top plates joined pushed
the high bottom plates to 2.5 V, and sharing before the join took the top plates 0.5 V under vss. The top
plates then joined first, with the pmos side of the bottom switches still on, and the pairs were shared after,
until the half-rate track-and-hold replaced the join.

With 4.5 fF hold capacitors and lvt switches twice the present width, the ring ran about 25 MHz slower with
sclk resting high, as it does while the forwarded clock is stopped, than when clocked, because the resting
state keeps the capacitors on the ring. The loop bench's free-running search then put the centre at DAC 43 in
band 15 at ss_hot, 8 codes above the top of the locking range, and the ring did not lock. Halving both keeps
the switches' rc and halves the difference, and the ring locks round the centre that the search finds (19 to
25 at band 15, scratch decks at ss_hot).

With the instant on the falling edge, the decision settled only 48 to 73 ps before ph180 rose at tt. A
flip-flop on e3 moved the change half an input period away from ph180 at tt.

With the decision taken over on e3, the kept decision changed 190 to 270 ps after an instant while ph180 rose
from 95 ps before to 265 ps after it, mostly through the phase buffer's delay (217 ps at ff_cold, -40 °C to
510 ps at ss_hot). At ss_hot the change came 65 ps before ph180 rose. The output flip-flop's first stage could
not follow in that time, and either way the kept decision moved the flip-flop read 1, so the loop bench's
coarse sweep read 1 at all 16 indices. At tt, 125 °C the change came within 10 ps after ph180, which gave the
glitches of the model bench's block runs there. Taken on e8's fall, the change lay 230 to 400 ps before ph180
at every corner and temperature with the full-rate track-and-hold.

At ss, -40 °C the rx gives sclk low for only about 305 ps, and the comparator, which ran for sclk's low half,
evaluated for 255 ps. The winning output then stayed low for 60 to 140 ps before the precharge, too short for
the nor latch of minimum devices, and the decision latch stopped toggling at some indices. The coarse sweep
read out of order there, with four and more transitions. The comparator window then ended two gates later,
the decision latch was set straight from the comparator outputs with a weak keeper, and wider precharge
devices reset the comparator in the shorter remainder. With only the later end and the old precharge devices, the
comparator kept part of its last decision at ss_hot and read one value at every index.

The drain switches of the weighted pairs take their gates from the code lines and from the codeb inverters,
and the x nodes fall under them every cycle. Through the kit buffers that drive the code lines in the whole
deck, that kick moved the crossing of one index by about 1.8 DAC codes (1.0 % of the input clock) against
code lines from ideal sources (tt, 1.4 GHz, clock steps of 0.5 %, scratch runs). A 50 fF MIM capacitor on
every code and codeb line brings the two within one step of 0.5 %.

The binary segments of the weighted pairs carried m= alone. On a kit MOSFET m multiplies the device but mult
sets the area of its mismatch term, so a mismatch run gave every segment the spread of one unit. Each segment
now carries mult equal to m. Without mismatch the deck is unchanged.

Sixteen codes a quadrant could not step by 6° or less. Weights 16 - code and code stepped 4° to 8° on the
ring's waveforms (7.94° measured between indices 26 and 27 at tt, 6.94° with the clock steps of the sampler
bench). Weights shaped code by code reach 5.79° to 5.88° at best over tt, ss_hot, ff_cold and 1.0 GHz, with
real values, because the ring's own o1 to o2 spacing of 89.2° to 91.0° already sets the mean step at up to
5.69°. Integer unit counts up to 20 a pair gave 6.04°. A split by code3 with each half linear in the lower
bits measured 7.2° on transistors at tt (scratch deck, recorded ring waveforms). A fifth code bit with linear
weights halves every step instead, for one more segment in each pair and 58 % more gate width on each held
node.

The full-rate track-and-hold before this one took several devices to 2.37 / 2.26 / 2.39 V at tt / ss_hot / ff_cold
(sampler stress bench, signoff sim of c5382fd, extracted ring): its top plates, reset to vss, were still rising
when the pmos side of the bottom switches let go, which carried the high bottom plates to 2.3 to 2.4 V, and the
comparator's reset, falling just after the next instant at 1.4 GHz, lifted the held nodes to about 2.05 V before
the top plates joined them. Three mends of it were measured and left out. Pull-ups to vdd in place of the pair
sharing, released with tgp, left every figure within 0.01 V, because the lift comes from the join and from the
comparator's reset, not from the sharing (scratch runs of the reduced deck at tt, ss_hot and ff_cold). Static
master-slave flip-flops with clocked feedback in place of the two TSPC flip-flops, with 5 fF on the decision
latch, took every device of those sections under 1.95 V at tt and ss_hot (2.01 to 2.03 V at ff_cold, where o1 and
o2 overshoot the 1.89 V supply by 0.12 V), but the row read 2.3737 / 2.2586 / 2.3945 V as before, and the model
bench at tt read sampler_drift 64.18 ps against 57.11 ps, worse by more than a tenth (signoff sim of both,
extracted ring). A half-rate track-and-hold, whose held nodes are the top plates reset to vdd in the skipped
cycle, whose bottom plates are pulled to vss once they let go, and whose comparator evaluates only in the cycle
that sel keeps and resets in the one it skips, so that its reset falls on held nodes below vdd, read 2.00 V at tt,
under 1.93 V at ss_hot and 2.10 V at ff_cold, with the coarse decisions at tt identical to the full-rate
sampler's. At ss_hot its coarse decisions moved by 16 indices against the full-rate sampler's, so its timing there
is not closed (scratch runs as above).

The fourth attempt, the half-rate track-and-hold above, met these failures on the way:

- Keepers of 0.5 µm in the latches that give skip fought their pass gates for up to 200 ps, so skip changed
  after the tracking had restarted. Keepers of 2 µm let the pass gates win within 20 ps.
- Taken by latches on the taps, sel was caught mid-edge: at ss_hot it changes about 500 ps after an instant,
  where e4 rose, and later where the second latch closed, and skip stuck at one level. sel never changes at the
  falling edge of sclk, so one flip-flop on that edge gives skip.
- Left evaluating until the plates tracked again, the comparator reset while the held nodes were being reset
  to vdd, and the kick of its precharge devices through the units' channels took them to 2.0 to 2.2 V at tt
  and ss_hot. It now resets from the skip flip-flop's slave at the start of the skipped cycle, while they still
  sit below vdd, and its precharge devices are smaller.
- The plates loaded the ring in every second cycle only. In the stress bench's held counts, free-running with
  the clock at 0.8 of 1.4 GHz, sel slipped against sclk, the load's pattern slipped with it, and the ring's
  period moved by 0.45 to 0.93 % over 12 ns, past the counts' 0.4 %. Dummy plates that track in the other
  cycles give the ring the same load at every instant.
- The floating middle nodes of the nand, nor and oai gates went 0.1 to 0.2 V past the rails when the input on
  the far side switched. 5 to 20 fF on each, or the input that switches while the other is off placed at vss,
  keep them under 1.95 V at tt.

With these the stress bench reads 1.9435 / 1.8816 / 2.0800 V at tt / ss_hot / ff_cold (whole CI run of 8c12188,
extracted ring), met at tt and ss_hot. At ff_cold the rest is the switching overshoot of a dozen nets, which
the track and hold section sets against the kit inverter's own (row sampler_device_voltage, pending). The model
bench at tt read sampler_drift 55.67 ps, sampler_edge_drift 0.70 ps, sampler_step 2.84°, no wrong kept decision
and drift_detune 0.484 (whole CI run of 8c12188, extracted ring), against 57.11 / 2.40 ps, 3.73°, one and 0.502 for
the full-rate sampler in the whole CI run of 12d2eab.

Open problems
-------------

The hold capacitors pull the ring. In every cycle one set of bottom plates, held at vss, joins its ring node at
e7x, and the charge it takes reaches the ring at times set by the taps, which move with temperature. With the
full-rate track-and-hold at ff_cold, 1.4 GHz the ring's phase at zero detuning against the sclk edge moved
10.1, 21.4 and 34.7 ps from -40 to 125 °C with 0.2, 2.25 and 4.5 fF hold capacitors (scratch decks built from
the loop bench's reduced deck, lvt switches of the larger size). The ring itself, with no sampler load, moves
96 ps at ss, 1.0 GHz. The sampler's crossing against zero detuning therefore drifts by more than its instant
does. Smaller hold capacitors halve the pull and the held swing together.

The bottom plates start every track from vss, so each instant draws a common-mode charge from the ring at
sclk's rate, where the full-rate track-and-hold's plates started from the pair's shared level. That pulls the
free-running ring towards half the clock: at ff_cold, band 8, DAC 32, 0.95 % above it, f0 moved from 706.61 to
708.24 MHz between the loop bench's two settling windows (+0.231 % against the 0.2 % the bench allows, whole
CI run of 8c12188), where the full-rate sampler read -0.06 % at 710.7 MHz (whole CI run of 12d2eab), and the
loop bench stops there. Bottom plates lifted to about 0.93 V by nmos followers before they track made it worse
in a 240 ns scratch run at ff_cold: the free-running ring locked to half the clock. Sharing each pair's plates
in place of the pull-down starts the track from the pair's level, but it leaves the held nodes about vdd, where
the comparator's reset kick lifts them past it.
