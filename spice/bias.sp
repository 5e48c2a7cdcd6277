.subckt bias vdd vss vbn vbp en

* The reference current is the sum of a PTAT part from a beta multiplier and a CTAT part, an NMOS
* gate-source voltage across a resistor, weighted so that the sum rises about 6 % from -40 to 125 C.
* At constant current the ring's f0 at fixed codes falls with temperature, more at band 15 than at
* band 0, and this slope sets the middle of the bands' drift (ring_core notes).

* enable
xmie enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, p/n 2

* beta multiplier, PTAT part: 12.4 uA a branch at tt, rising 45 % from -40 to 125 C
xmn1 vbn0 vbn0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core diode
xmn2 vbp0 vbn0 src vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ four copies of the diode
xrs src vss vss sky130_fd_pr__res_high_po w=1.41 l=25.3 $ 6.2 kohm sets 12.4 uA
xmp1 vbn0 vbp0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the p diode
xmp2 vbp0 vbp0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core p diode

* start-up
* kick is pulled up by a 0.5 uA trickle and pulled low by vbn0 once the core conducts,
* so the pull-down on vbp0 only acts while the core sits at zero current
xmsp kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, 0.5 uA trickle
xmsn kick vbn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA, beats the trickle
xmsk vbp0 kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong kick into vbp0
xmsd kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* CTAT part: the gate-source voltage of a wide NMOS diode, copied onto a resistor by an amplifier
xmpd vg vbp0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter copy, 3.1 uA
xmd vg vg vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ weak inversion, -0.6 mV/K
xmpt ot vbp0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ amplifier tail, half copy
xmpa oa x ot vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos pair, inputs near 0.6 V
xmpb oc vg ot vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos pair
xmna oa oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xmnb oc oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xcc oc vdd sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, dominant pole below the resistor node's
xmc x oc vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ wide, keeps 1 V of headroom for x
xrc x vss vss sky130_fd_pr__res_high_po w=0.35 l=48.2 $ 48 kohm, 12.2 uA at tt

* sum into the output diode: 0.875 of the PTAT branch and 0.91 of the CTAT branch
xmop vbn vbp0 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 0.875 of the core, sets the slope
xmoc vbn oc vdd vdd sky130_fd_pr__pfet_01v8 w=29.2 l=1 nf=4 ad=8.468 as=8.468 pd=61.52 ps=61.52 $ 0.91 of the CTAT branch
xmn0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference diode, 22.0 uA at tt

* vbp, a PMOS diode at the reference current
xmnq vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the reference diode
xmpq vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ p reference diode

* power-down clamps
xmcn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds off the mirrors
xmcn0 vbn0 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds off the core
xmcp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds off the mirrors
xmcp0 vbp0 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds off the core
xmcc oc en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds off the CTAT branch

* decoupling
xcn vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF against coupling on the long bias lines
xcp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, vbp follows vdd

* wire loads
cwbn vbn vss 40f
cwbp vbp vss 40f

.ends bias
