sampler
=======

The sampler tells the logic on which side of its crossing the ring's phase lies at the injection edge. It is a
bottom-plate track-and-hold on the four ring nodes, a StrongARM whose two input pairs are weighted by the
phase code, and a flip-flop that keeps one decision per output cycle.

Track and hold
--------------

Each ring node drives a 4.5 fF MIM capacitor through a transmission gate. The top plates are reset to vcm, an
lvt diode reference about 0.5 V under vdd, through pfets whose gates are sclk itself, so the sampling instant
is the rising edge of sclk and nothing else. sclk comes from the rx buffer that matches the inj_p and inj_n
buffers. After the instant the transmission gates open and the two bottom plates of each pair are shared.
Charge on the floating top plates is conserved, so each top plate ends at vcm less about 0.12 of its node's
excursion from the pair's mean at the instant. The bottom plates may keep following the ring between the
instant and the gates opening without changing the held value, which is why the slow control edges below do
not move the crossing.

The four nodes see the same capacitor, switch and reset at every code, because the code acts only behind the
held nodes.

Weighted sum and quadrant
-------------------------

quad0 swaps the held pairs through static pfet pass gates, which turns the sampled phase by 90 degrees, and
quad1 inverts the decision, which turns it by 180 degrees. Within a quadrant, code sets the widths of the two
input pairs of the StrongARM. Pair a has one fixed unit and binary segments 1, 2, 4 and 8 switched in where
the code bit is 0, pair b the same segments where the bit is 1, so the weights are 16 - code and code. Every
unit's gate stays on its held node at every code and only drain switches move, so the held nodes carry the
same load at every code. The held swing of about 0.3 V differential sits at a gate voltage of 1.3 V, where the
pairs stay linear. The phase index 16 quad + code steps the crossing round the whole output cycle.

Timing
------

A chain of eleven inverters on sclk, about 30 ps a stage at tt, times everything from the rising edge. The
transmission gates open from e2 to e11, the pairs are shared from e4 to e7, and the comparator runs from e8
rising until e8 falls half a period later. The top-plate reset can act only while sclk is low and the gates
conduct again, which leaves 240 ps at 1.4 GHz at tt and about 140 ps at ss_hot. The comparator's inputs are
valid from the end of sharing until the gates reconnect, about 140 ps at both corners, which is its
integration window. The decision of one sclk edge settles about 500 ps after the edge at tt and 730 ps at
ss_hot, and holds for one input period.

The flip-flop is clocked by ph180 at the top level. Its rising edge falls about 400 ps into the 714 ps window
in which the kept decision is stable at 1.4 GHz, tt. ph90, the first choice, rose only 56 ps after the
decision settled, so a ring running a little late in its locking range would have swapped the kept decision
for the inverted one of the other sclk edge.

Failures met
------------

The first control logic used non-overlapping NOR pairs and a tapped chain of long-channel inverters. A
sky130 minimum inverter with a fanout of two takes 35 to 45 ps, and the long ones more than 100 ps, so the
reset window at 1.4 GHz shrank to a few picoseconds and the comparator never precharged. The taps now come from
a chain of moderate inverters, and each phase is a single nand of two taps.

The top plates were first reset to vdd. Feedthrough from sclk and the ring's common mode lifted the held nodes
up to 0.4 V above vdd, where the reset pfets conduct backwards and leaked the held charge, and every code gave
the same decision. The reset goes to vcm now.

With the pair-sharing switches driven by a nand with 1 um devices, the shared bottom plates still differed by
50 mV when the comparator started, and the comparator itself started 3 ps after sharing did. The sharing
drivers were sized up and the comparator moved four taps later.

With 1 um reset pfets the held value lagged the ring by R C_h / alpha, about 36 ps, because the ring drives
about 15 uA through each hold capacitor while the reset holds the top plate. That lag follows the pfets'
resistance over temperature. The 3 um pfets bring it under 10 ps.

Runs behind these notes were scratch decks at tt and ss_hot with the ring locked at 1.4 GHz in band 11 and the
phase index stepped through all 64 values. At tt the kept decision was 1 for indices 54 to 63 and 0 to 21 and 0
for indices 22 to 53, so the two transitions lie 32 indices (180 degrees) apart. The sampler bench measures
the crossing of every index.

Open problems
-------------

The held value is the ring's value about R C ahead of the sclk edge, where R is the top-plate reset's
resistance and C the held node's whole capacitance, because the ring drives about 15 uA through each hold
capacitor while the reset holds the top plate. In a scratch deck with ideal quadrature sines on the four ring
nodes and an ideal sclk, the effective instant came 111, 107 and 88 ps ahead of the sclk edge at -40, 27 and
125 C. lvt reset pfets of 0.35 um gave 86, 101 and 86 ps but more than double the gate load on sclk, and were
not taken. The move over temperature is well above the 10 ps that the crossing's drift may take, and the
sampler bench could not find the crossing at -40 C within 16 DAC codes of the centre. A smaller held-node
capacitance, a reset that carries the ring's current with less resistance, or an instant set by a
bottom-plate switch at a fixed voltage are the candidates.

The weights are linear in the code. On the ring's tt waveforms, sampled ideally, a linear sum steps the
crossing by 4 to 8 degrees across a quadrant, the middle steps largest, and the sampler bench measured 7.94
degrees between indices 26 and 27 at tt. A search over weights that are linear in the code bits, with free
unit counts per bit and per pair, gave at best 6.5 degrees on the same waveforms, and adding segments enabled
by two bits together did not go below that. Steps of at most 6 degrees need weights set code by code, which
costs a decoder in the sampler.
