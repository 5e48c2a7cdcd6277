.subckt ring_core inj_p inj_n inj_en band3 band2 band1 band0 dac5 dac4 dac3 dac2 dac1 dac0 vbn o1p o1n o2p o2n vdd vss

* band reference
xmrb vbpr vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ four copies of the bias diode
xmrn vbpr vbn vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=1 nf=4 ad=1.508 as=1.508 pd=12.72 ps=12.72 $ narrow fingers, their current rises about 20 % from -40 to 125 C
xmrb0 nrb0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ band segment, 1.2 um fingers set the band ratio, narrow so the faster bands gain more current when hot
xmrs0 vbpr band0 nrb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch in the drain, vbpr leaves it a volt
xmrb1 nrb1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 nf=2 ad=0.696 as=0.696 pd=5.96 ps=5.96
xmrs1 vbpr band1 nrb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrb2 nrb2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 nf=4 ad=1.392 as=1.392 pd=11.92 ps=11.92
xmrs2 vbpr band2 nrb2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrb3 nrb3 vbn vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=1 nf=8 ad=2.784 as=2.784 pd=23.84 ps=23.84
xmrs3 vbpr band3 nrb3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmpr vbpr vbpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ lvt, keeps vbpr above the reference fingers' saturation at ss and -40 C
xmpc vtail vbpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=5 ad=4.64 as=4.64 pd=34.4 ps=34.4 $ 0.5 of the reference
xmtd vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=8 ad=5.8 as=5.8 pd=47.16 ps=47.16 $ tail diode in 2.5 um fingers, the width the tails are drawn in too, so the mirror holds its ratio over temperature; twice the current of one tail finger, so vtail settles in a few ns after a start or a code step
xcvt vtail vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, quiet tail gates

* code inverters
xmen inj_enb inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmep inj_enb inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, p/n 2
xmbn0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbn1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbn2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbn3 bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp3 bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dac code lines, two gates deep on every line so the switches of a carry move together
xmdn0 dacb0 dac0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ first gate drives the dump devices and the second gate
xmdp0 dacb0 dac0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsn0 dsw0 dacb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second gate drives the switches, sized to their width
xmsp0 dsw0 dacb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmdn1 dacb1 dac1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdp1 dacb1 dac1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsn1 dsw1 dacb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsp1 dsw1 dacb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmdn2 dacb2 dac2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdp2 dacb2 dac2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsn2 dsw2 dacb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsp2 dsw2 dacb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmdn3 dacb3 dac3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdp3 dacb3 dac3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsn3 dsw3 dacb3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmsp3 dsw3 dacb3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* thermometer decoder: segment 1 on from code 16, segment 2 from 32, segment 3 from 48
xmta1 dacb4 dac4 nta1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nor of dac4 and dac5, series pmos twice the inverter's
xmtb1 nta1 dac5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmtc1 dacb4 dac4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtd1 dacb4 dac5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn4 th1 dacb4 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ a segment's switches are four times bit 2's
xmsp4 th1 dacb4 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xmdn5 dacb5 dac5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdp5 dacb5 dac5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsn5 th2 dacb5 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmsp5 th2 dacb5 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xmta3 thb3 dac4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand of dac4 and dac5, series nmos twice the inverter's
xmtb3 thb3 dac5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmtc3 thb3 dac4 nta3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmtd3 nta3 dac5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsn6 th3 thb3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmsp6 th3 thb3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02

* stage 1
xm1pa o1p o2p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt pull-up, narrower than the latch; strong pull-ups raise the inputs' crossing, the tails' lowest point and the locking range
xm1na o1p o2p t1 vss sky130_fd_pr__nfet_01v8_lvt w=26 l=0.3 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ lvt input pair, wide so the tail stays above 0.3 V at ss
xm1pb o1n o2n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm1nb o1n o2n t1 vss sky130_fd_pr__nfet_01v8_lvt w=26 l=0.3 ad=7.54 as=7.54 pd=52.58 ps=52.58
xm1pc o1p o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19 l=0.35 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ lvt latch, wider than the pull-up so the common-mode gain stays under 1
xm1nc o1p o1n t1 vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.3 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ half the input pair
xm1pd o1n o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19 l=0.35 ad=5.51 as=5.51 pd=38.58 ps=38.58
xm1nd o1n o1p t1 vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.3 ad=3.77 as=3.77 pd=26.58 ps=26.58

* stage 1 tail
xm1t t1 vtail vss vss sky130_fd_pr__nfet_01v8 w=170 l=0.5 nf=68 ad=49.3 as=49.3 pd=476.3 ps=476.3 $ 2.5 um fingers as the tail diode's, the stage's current and half the injection current
xm1d0 nd10 vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dac lsb, about 0.5 % of f0, sized for 15 % above code 32 at band 15 hot, where f0 follows the current least
xm1s0 t1 dsw0 nd10 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ switch in the drain keeps the segment's source on vss, its drop about 10 mV at band 15, DAC 63, ss
xm1k0 vdd dacb0 nd10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dump, carries the segment from vdd while its switch is open, so the drain waits near the tail's level and a closing switch draws little charge from the tail; an eighth of the switch at L=0.5 sets that level, and the inverted line keeps it off while the switch is closed
xm1d1 nd11 vtail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xm1s1 t1 dsw1 nd11 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xm1k1 vdd dacb1 nd11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1d2 nd12 vtail vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xm1s2 t1 dsw2 nd12 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xm1k2 vdd dacb2 nd12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1d3 nd13 vtail vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xm1s3 t1 dsw3 nd13 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xm1k3 vdd dacb3 nd13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1d4 nd14 vtail vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28 $ thermometer segment of 16 units, three of them in place of the binary upper bits so a carry moves at most 31 units
xm1s4 t1 th1 nd14 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
xm1k4 vdd dacb4 nd14 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm1d5 nd15 vtail vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xm1s5 t1 th2 nd15 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
xm1k5 vdd dacb5 nd15 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm1d6 nd16 vtail vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xm1s6 t1 th3 nd16 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
xm1k6 vdd thb3 nd16 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* stage 1 injection
xc1i inj_p ci1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 60 fF coupling capacitor, against the pair's gates and the coupling node's and gate's wiring
xc1d ci1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF, the coupling node's wiring does most of the dividing; the gate swings about 0.4 V peak to peak
xr1i ci1 vci vss sky130_fd_pr__res_high_po w=0.35 l=40 $ bias from vci, so the coupling node's common mode stays off vinj
xm1gn ci1 inj_en gi1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pass gate, off while held
xm1gp ci1 inj_enb gi1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pass gate, p/n 2
xm1hg gi1 inj_enb vinj vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the gate at vinj while injection is off
xm1hp gi1 inj_en vinj vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ p side, vinj lies above the n side's reach
xm1i t1 gi1 si vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=5.8 as=5.8 pd=43.6 ps=43.6 $ pmos pair from above steers its source's current between the tails, in saturation because a tail stays below the gate plus a threshold; narrow for a small gate load on the divider

* stage 1 band capacitors
xco1p0 o1p nco1p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=3.45 $ unit band capacitor, 11.5 fF; with the current segments it sets a band ratio under 2.9, so no step passes 7.8 %. Bits 0, 1 and 2 are drawn 20, 10 and 5 % long, since the wiring and switch junctions that stay on a node with its capacitor off weigh most against the smallest capacitors
xmso1p0 nco1p0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch to vss while the band bit is low
xmko1p0 o1p band0 nco1p0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ties an off capacitor's bottom plate to its node, so the plate never falls below vss
xco1p1 o1p nco1p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=6.35
xmso1p1 nco1p1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmko1p1 o1p band1 nco1p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xco1p2 o1p nco1p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=12.1
xmso1p2 nco1p2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmko1p2 o1p band2 nco1p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xco1p3 o1p nco1p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=23
xmso1p3 nco1p3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmko1p3 o1p band3 nco1p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xco1n0 o1n nco1n0 sky130_fd_pr__cap_mim_m3_1 w=2 l=3.45
xmso1n0 nco1n0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmko1n0 o1n band0 nco1n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xco1n1 o1n nco1n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=6.35
xmso1n1 nco1n1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmko1n1 o1n band1 nco1n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xco1n2 o1n nco1n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=12.1
xmso1n2 nco1n2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmko1n2 o1n band2 nco1n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xco1n3 o1n nco1n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=23
xmso1n3 nco1n3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmko1n3 o1n band3 nco1n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 2
xm2pa o2p o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2na o2p o1n t2 vss sky130_fd_pr__nfet_01v8_lvt w=26 l=0.3 ad=7.54 as=7.54 pd=52.58 ps=52.58
xm2pb o2n o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2nb o2n o1p t2 vss sky130_fd_pr__nfet_01v8_lvt w=26 l=0.3 ad=7.54 as=7.54 pd=52.58 ps=52.58
xm2pc o2p o2n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19 l=0.35 ad=5.51 as=5.51 pd=38.58 ps=38.58
xm2nc o2p o2n t2 vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.3 ad=3.77 as=3.77 pd=26.58 ps=26.58
xm2pd o2n o2p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19 l=0.35 ad=5.51 as=5.51 pd=38.58 ps=38.58
xm2nd o2n o2p t2 vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.3 ad=3.77 as=3.77 pd=26.58 ps=26.58

* stage 2 tail
xm2t t2 vtail vss vss sky130_fd_pr__nfet_01v8 w=170 l=0.5 nf=68 ad=49.3 as=49.3 pd=476.3 ps=476.3
xm2d0 nd20 vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2s0 t2 dsw0 nd20 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xm2k0 vdd dacb0 nd20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2d1 nd21 vtail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xm2s1 t2 dsw1 nd21 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xm2k1 vdd dacb1 nd21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2d2 nd22 vtail vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xm2s2 t2 dsw2 nd22 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xm2k2 vdd dacb2 nd22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2d3 nd23 vtail vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xm2s3 t2 dsw3 nd23 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xm2k3 vdd dacb3 nd23 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2d4 nd24 vtail vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xm2s4 t2 th1 nd24 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
xm2k4 vdd dacb4 nd24 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2d5 nd25 vtail vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xm2s5 t2 th2 nd25 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
xm2k5 vdd dacb5 nd25 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2d6 nd26 vtail vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xm2s6 t2 th3 nd26 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
xm2k6 vdd thb3 nd26 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* stage 2 injection
xc2i inj_n ci2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc2d ci2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xr2i ci2 vci vss sky130_fd_pr__res_high_po w=0.35 l=40
xm2gn ci2 inj_en gi2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2gp ci2 inj_enb gi2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2hg gi2 inj_enb vinj vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2hp gi2 inj_en vinj vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2i t2 gi2 si vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=5.8 as=5.8 pd=43.6 ps=43.6

* stage 2 band capacitors
xco2p0 o2p nco2p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=3.45
xmso2p0 nco2p0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmko2p0 o2p band0 nco2p0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xco2p1 o2p nco2p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=6.35
xmso2p1 nco2p1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmko2p1 o2p band1 nco2p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xco2p2 o2p nco2p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=12.1
xmso2p2 nco2p2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmko2p2 o2p band2 nco2p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xco2p3 o2p nco2p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=23
xmso2p3 nco2p3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmko2p3 o2p band3 nco2p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xco2n0 o2n nco2n0 sky130_fd_pr__cap_mim_m3_1 w=2 l=3.45
xmso2n0 nco2n0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmko2n0 o2n band0 nco2n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xco2n1 o2n nco2n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=6.35
xmso2n1 nco2n1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmko2n1 o2n band1 nco2n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xco2n2 o2n nco2n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=12.1
xmso2n2 nco2n2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmko2n2 o2n band2 nco2n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xco2n3 o2n nco2n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=23
xmso2n3 nco2n3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmko2n3 o2n band3 nco2n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* injection hold
xmhs gi1 inj_enb gi2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shorts the gates together while held, so no differential reaches the pair
xmhsp gi1 inj_en gi2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ p side

* injection current and gate bias
xmis si vbpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=20 ad=18.56 as=18.56 pd=138.3 ps=138.3 $ injection current, 2.0 of the band reference, shared by both tails
xrra vdd vra vss sky130_fd_pr__res_high_po w=0.35 l=15.5 $ replica bias: about 0.42 V under vdd at one bias diode's current, where the pair's source sits
xmra vinj vinj vra vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ replica of an injection device at about its balanced current density, so vinj follows the pair's threshold
xmrs vinj vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one copy of the bias diode
xcvi vinj vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, quiet gate bias
xrrc vdd vrc vss sky130_fd_pr__res_high_po w=0.35 l=15.5 $ vci, the level of vinj from a replica of its own
xmrc vci vci vrc vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcs vci vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcvc vci vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, quiet coupling bias

.ends ring_core
