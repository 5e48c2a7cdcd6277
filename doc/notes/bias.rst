bias
====

Design
------

bias gives one reference current on vbn, the gate of an NMOS diode (W=4, L=1), and on vbp, the gate of a
PMOS diode (W=8, L=1) that carries a copy of it: 21.6 uA at tt. Every block mirrors from vbn or vbp with its
own devices.

The current is the sum of two parts. A beta multiplier on res_high_po (second NMOS four copies of the core
diode, 6.2 kohm in its source) runs at 12.4 uA a branch and rises about 45 % from -40 to 125 C, like a PTAT
source, because its devices sit in moderate inversion and the resistor's temperature coefficient is only
0.05 %/K. The second part is the gate-source voltage of a wide NMOS diode (W=20, L=1, 3 uA from a quarter copy
of the core) held across a 48 kohm res_high_po by a PMOS-input amplifier; it falls about 22 % over the range,
since the diode's voltage falls about 0.6 mV/K and the resistor rises. A PMOS copy of 0.875 of the core current
and a copy of 0.91 of the second branch are summed in the output diode, so the reference rises about 6 % from
-40 to 125 C at tt (results below).

The slope is not zero on purpose. At fixed codes the ring's f0 falls with temperature, by about 9 % where its
nodes carry little band capacitance and not at all at band 0 (ring_core notes), so the bias's rise sets the
middle of the bands' drift. The first slope, 3.5 %, left band 15 of the ring with current-switched bands 6.2 and
6.7 % down from -40 to 125 C at tt and ff. Two slopes tried on the first ring, -3.5 and -1.5 %, left its band
ends 12 to 14 % apart.

The amplifier's PMOS pair takes inputs near 0.6 V; its tail and the core copies are gated from the core's
vbp0. A 0.4 pF MIM on the amplifier's output makes its pole dominant over the resistor node's. The branch
PMOS devices are W=32, L=1 so that the resistor node keeps about 1 V of headroom at 1.71 V and -40 C.

A start-up branch pulls the core's vbp0 low while the core sits at zero current. A long PMOS trickles 0.5 uA
into the node kick, which drives an NMOS onto vbp0. Once the core conducts, an NMOS on the core diode pulls
kick to ground and the start-up device turns off. The amplifier needs no start-up of its own: with its
resistor node at zero it turns the branch fully on. With en low the trickle is cut, kick is grounded, the
core and vbn are clamped to vss and vbp, vbp0 and the amplifier output to vdd, so every mirror in the IP is
off. Both bias lines carry 0.8 pF of MIM decoupling, vbn to vss and vbp to vdd.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vbn
     - out
     - gate of the NMOS reference diode W=4 L=1 at 21.6 uA (tt)
   * - vbp
     - out
     - gate of the PMOS reference diode W=8 L=1 at the same current
   * - en
     - in
     - high enables the bias
   * - vdd, vss
     - supply
     -

Results
-------

benches/bias.sp measures the reference current in copies of the two diodes whose drains are held at
the gate voltage, loaded with the gates of the rx tail and the ring tails. A second instance is started
by a 1 us supply ramp and then disabled and enabled again.

.. list-table:: benches/bias.sp (``make bias``, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss, 1.71 V, 125 C
     - ff, 1.89 V, -40 C
   * - reference current (uA)
     - 21.63
     - 19.40
     - 24.48
   * - reference current at -40 / 125 C, corner's process and supply (uA)
     - 20.95 / 22.18
     - 18.64 / 19.40
     - 24.48 / 26.41
   * - change from -40 to 125 C
     - +5.8 %
     - +4.1 %
     - +7.9 %
   * - vbn (V)
     - 0.789
     - 0.771
     - 0.802
   * - vbp (V)
     - 0.521
     - 0.549
     - 0.534
   * - power (mW)
     - 0.159
     - 0.141
     - 0.184
   * - en rising to 90 % current (ns)
     - 99
     - 118
     - 87

The spread over process follows the resistor's corner (res_high_po about 13 % high at ss and 14 % low at
ff), as both parts of the current go as one over a resistance. The ring's end-band rows take that spread
(ring_core notes). After a 1 us supply ramp the current reaches 90 % at 0.86 to 0.87 us, with the ramp.

Design notes
------------

The first bias was the beta multiplier alone, with its own diode as vbn. Its current rose from 16.25 uA at
-40 C to 24.45 uA at 125 C at tt, half as much again, and the ring's f0 at fixed codes followed it by 17.5 %
at band 15 and 44.6 % at band 0 (design review case 21). Two corrections failed before the present one. A
resistor from the core diode to ground, meant to add a CTAT share inside the core, left zero current as the
only stable state for 200 kohm and less. A self-biased copy of a gate-source voltage onto a resistor, with
a PMOS diode W=8 L=1 on top, ran out of headroom: that diode needs about 1.3 V at 11 uA, and the loop
settled with the copying device in triode and the current set by the supply. The amplifier version keeps
the PMOS branch devices wide.

The first version set the second NMOS with ``mult=4`` and settled at 2.4 uA. In this kit ``mult``
only scales the mismatch term of the MOSFET subcircuit and never multiplies the device. The device is
now W=16 with nf=4, which carries exactly four times the reference current. Widening the device
without fingers is no exact copy either (W=16 gives 4.27 times the W=4 current at L=1).

The kit's res_high_po is 325 ohm/sq, not 2 kohm/sq (that is res_xhigh_po), and at w=0.35 the head
and width loss make it about 1 kohm per um of length.

The PMOS reference diode needs 1.27 V of source-gate voltage at 20 uA, so vbp sits near 0.5 V and
the second NMOS keeps only 0.3 to 0.35 V of drain-source voltage at 1.71 V. That leaves no room
for cascodes in the core.

With the first bias, started from the false operating point that device bypass gave at ss_hot (vbn 0.574 V),
the start-up branch stays released, since its sense NMOS already turns off at about 0.57 V on vbn, and the
core climbs to 0.776 V over about 270 ns. From zero with the supply ramped it settles in 155 ns at ss_hot. A
later release of the kick would make start-up less dependent on where it begins.
