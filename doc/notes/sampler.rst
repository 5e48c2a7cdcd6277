sampler
=======

The sampler tells the logic on which side of its crossing the ring's phase lies at the injection edge. It is a
bottom-plate track-and-hold on the four ring nodes, a StrongARM whose two input pairs are weighted by the
phase code, and two flip-flops that keep one decision per output cycle.

Track and hold
--------------

Each ring node drives a 2.25 fF MIM capacitor through an lvt transmission gate. While sclk is high the top
plates sit at vss through nfets gated by sclk, and the bottom plates follow the ring. The falling edge of sclk
opens those nfets, which is the sampling instant. The nfets see their full gate drive, so their resistance and
the edge at which they open barely move with temperature. sclk comes from the rx buffer that matches the inj_p
and inj_n buffers.

Once the instant has passed, the top plates are joined to the held nodes, which were precharged to vdd, the
bottom switches open, and the two bottom plates of each pair are shared. Charge on the floating plates is
conserved, so each held node ends below vdd by its share of the precharge, less the fraction C_h/C of its
ring node's excursion from the pair's mean at the instant, where C is the held node's whole capacitance. The bottom plates may follow the ring after the instant without changing the held
value. The four ring nodes see the same switch and capacitor at every code, because the code acts only behind
the held nodes.

This sequence takes several devices past the 1.95 V to which the kit's 1.8 V models hold (row
sampler_device_voltage, pending). The top plates are still rising when the pmos side of the bottom switches lets
go, so the bottom plates of the high ring nodes are carried to 2.3 to 2.4 V. The comparator's reset, which at
1.4 GHz falls just after the next instant at tt and ss_hot, lifts the held nodes through the units' channels to
about 2.05 V before the top plates join them, and the pair gates follow to about 2.1 V. The top plates, light
until they join, dip to -0.3 V under the reset's charge and the falling ring nodes. The sampler stress
bench reads 2.37 / 2.26 / 2.39 V at tt / ss_hot / ff_cold (connect pfets' Vds at tt and ss_hot, the
sharing nfet's Vgd at ff_cold).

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

A chain of inverters on sclk, about 45 ps a tap at tt, times every step from the falling edge. The held nodes
are precharged from e2 until the next falling edge, the hold window runs from e1 to e8, and the pairs are shared
from e3 to e6. The comparator runs from e4 falling until two gates after e4 rises, which is half a period and
two gates, and its precharge devices reset the latch in the rest of the period. A falling comparator output
turns on the set or reset pfet of the decision latch directly. A flip-flop clocked as e8 falls after the next
instant takes the decision over, so the kept decision changes 355 to 615 ps after that instant. The output
flip-flop is clocked by ph180 at the top level. Over the three corners at -40 and 125 °C, ph180 rises from
95 ps before to 265 ps after a sampling instant at zero detuning, and 230 to 400 ps after the kept decision
changes (whole deck with buffered code lines at 1.4 GHz, scratch runs, schematic). The rise can move by about
180 ps across the locking range, so the margin of the output flip-flop lasts over most of it.

Failures met
------------

The first control logic used non-overlapping NOR pairs and a tapped chain of long-channel inverters. The reset
window at 1.4 GHz shrank to a few picoseconds and the comparator never precharged. The taps come from a chain
of moderate inverters now, with a fanout near two per tap, and each phase is a single nand of two taps.

The top plates were first reset to vdd, and feedthrough lifted the held nodes above vdd, where the reset pfets
leaked the held charge. They were then reset to a vcm of 1.31 V through pfets gated by sclk's rising edge. At
that source voltage a pfet has 6 to 8 kΩ·µm and turns off at a gate voltage that moves from 0.33 to 0.66 V over
temperature. Together with 67 kΩ in the standard bottom switches at -40 °C, the effective instant lay 148 ps
ahead of the sclk edge at -40 °C and 82 ps ahead at 125 °C (tt, locked ring at zero detuning, scratch decks
built from the loop bench's reduced deck). The nfet reset to vss on the falling edge and the lvt bottom
switches replaced them. The instant now moves 2.1 ps from -40 to 125 °C at tt and 3.7 ps at ff_cold (same
decks).

The old reset also left part of the previous sample on the held nodes and charged vcm by an amount that
depended on the sampled voltages. With the ring's phase stepped by 60° every two samples, the held value
after a step moved by 9 ps. The precharge of the held nodes to vdd within each cycle took that to under 1 ps.

A precharge driven by a nand with 0.5 µm pfets stayed on 200 ps past the sclk edge, across the join of the
top plates, and corrupted the held charge. Releasing the bottom plates before the top plates joined pushed
the high bottom plates to 2.5 V, and sharing before the join took the top plates 0.5 V under vss. The top
plates now join first, with the pmos side of the bottom switches still on, and the pairs are shared after.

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
glitches of the model bench's block runs there. Taken on e8's fall, the change lies 230 to 400 ps before ph180
at every corner and temperature.

At ss, -40 °C the rx gives sclk low for only about 305 ps, and the comparator, which ran for sclk's low half,
evaluated for 255 ps. The winning output then stayed low for 60 to 140 ps before the precharge, too short for
the nor latch of minimum devices, and the decision latch stopped toggling at some indices. The coarse sweep
read out of order there, with four and more transitions. The comparator window now ends two gates later, the
decision latch is set straight from the comparator outputs with a weak keeper, and wider precharge devices
reset the comparator in the shorter remainder. With only the later end and the old precharge devices, the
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

The sampler's devices see up to 2.4 V, as above. Three attempts to mend it were measured and left out.
Pull-ups to vdd in place of the pair sharing, released with tgp, left every figure within 0.01 V, because the
lift comes from the join and from the comparator's reset, not from the sharing (scratch runs of the reduced
deck at tt, ss_hot and ff_cold). Static master-slave flip-flops with clocked feedback in place of the two TSPC
flip-flops, with 5 fF on the decision latch, took every device of those sections under 1.95 V at tt and
ss_hot (2.01 to 2.03 V at ff_cold, where o1 and o2 overshoot the 1.89 V supply by 0.12 V), but the row read
2.3737 / 2.2586 / 2.3945 V as before, and the model bench at tt read sampler_drift 64.18 ps against 57.11 ps,
worse by more than a tenth (signoff sim of both, extracted ring). A half-rate track-and-hold, whose held nodes
are the top plates reset to vdd in the skipped cycle, whose bottom plates are pulled to vss once they let go,
and whose comparator evaluates only in the cycle that sel keeps and resets in the one it skips, so that its
reset falls on held nodes below vdd, read 2.00 V at tt, under 1.93 V at ss_hot and 2.10 V at ff_cold, with
the coarse decisions at tt identical to the present sampler's. At ss_hot its coarse decisions moved by 16
indices against the present sampler's, so its timing there is not closed (scratch runs as above). The
remaining overshoot at tt and ff_cold sits in the stacked nodes of its control gates and in ordinary switching
overshoot of 60 to 120 mV above the 1.89 V supply, which every fast node shows at ff_cold.

Open problems
-------------

The hold capacitors pull the ring. Each cycle their top plates swing from vss to about 1.45 V, and that
common-mode charge reaches the ring nodes at times set by the taps, which move with temperature. At ff_cold,
1.4 GHz the ring's phase at zero detuning against the sclk edge moved 10.1, 21.4 and 34.7 ps from -40 to
125 °C with 0.2, 2.25 and 4.5 fF hold capacitors (scratch decks as above, lvt switches of the larger size). The ring itself, with no sampler
load, moves 96 ps at ss, 1.0 GHz. The sampler's crossing against zero detuning therefore drifts by more
than its instant does. Smaller hold capacitors halve the pull and the held swing together.
