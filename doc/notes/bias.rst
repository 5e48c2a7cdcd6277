bias
====

Design
------

bias is a beta multiplier whose NMOS reference diode (W=4, L=1) gives vbn and whose PMOS diode
(W=8, L=1) gives vbp, both at 20 uA at tt. The second NMOS is four copies of the reference diode with
a 4.4 kohm res_high_po (w=1.41, l=17.9) in its source, and a PMOS copy returns the current to the NMOS
diode. Every block mirrors from vbn or vbp with its own devices.

A start-up branch pulls vbp low while the core sits at zero current. A long PMOS trickles 0.5 uA into
the node kick, which drives an NMOS onto vbp. Once the core conducts, an NMOS on vbn pulls kick to
ground and the start-up device turns off. With en low the trickle is cut, kick is grounded, vbn is
clamped to vss and vbp to vdd, so every mirror in the IP is off. Both bias lines carry 0.8 pF of MIM
decoupling, vbn to vss and vbp to vdd.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vbn
     - out
     - gate of the NMOS reference diode W=4 L=1 at 20 uA
   * - vbp
     - out
     - gate of the PMOS reference diode W=8 L=1 at 20 uA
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

.. list-table:: benches/bias.sp
   :header-rows: 1

   * - Figure
     - tt
     - ss, 1.71 V, 125 C
     - ff, 1.89 V, -40 C
   * - reference current (uA)
     - 20.06
     - 20.26
     - 20.35
   * - vbn (V)
     - 0.781
     - 0.776
     - 0.785
   * - vbp (V)
     - 0.527
     - 0.538
     - 0.553
   * - power (mW)
     - 0.073
     - 0.070
     - 0.079
   * - en rising to 90 % current (ns)
     - 38
     - 63
     - 22

At the tt process and 1.8 V the reference current is 16.25 uA at -40 C, 20.06 uA at 27 C and 24.45 uA
at 125 C. It rises by half across the range, like a PTAT source, because the core devices run in moderate
inversion and the res_high_po body has a positive temperature coefficient of only 0.05 %/K. At the
ss_hot and ff_cold corners the resistor corner cancels most of the temperature change. The ring's
drift budget must be checked against this slope once the ring exists. The current moves by about 1.8 % for
a 5 % change of supply.

Design notes
------------

The first version set the second NMOS with ``mult=4`` and settled at 2.4 uA. In this kit ``mult``
only scales the mismatch term of the MOSFET subcircuit and never multiplies the device. The device is
now W=16 with nf=4, which carries exactly four times the reference current. Widening the device
without fingers is no exact copy either (W=16 gives 4.27 times the W=4 current at L=1).

The kit's res_high_po is 325 ohm/sq, not 2 kohm/sq (that is res_xhigh_po), and at w=0.35 the head
and width loss make it about 1 kohm per um of length.

The PMOS reference diode needs 1.27 V of source-gate voltage at 20 uA, so vbp sits near 0.5 V and
the second NMOS keeps only 0.3 to 0.35 V of drain-source voltage at 1.71 V. That leaves no room
for cascodes in the core.

Started from the false operating point that device bypass gave at ss_hot (vbn 0.574 V), the start-up
branch stays released, since its sense NMOS already turns off at about 0.57 V on vbn, and the core climbs
to 0.776 V over about 270 ns. From zero with the supply ramped it settles in 155 ns at ss_hot. A later
release of the kick would make start-up less dependent on where it begins.
