.subckt ring_core inj_p inj_n inj_en band3 band2 band1 band0 dac5 dac4 dac3 dac2 dac1 dac0 vbn o1p o1n o2p o2n vdd vss

* band reference: one current in every band, so the ring runs at one current density and f0 keeps one
* temperature slope at every band (design review case 21); the band code switches capacitance alone
xmrb vbpr vbn vss vss sky130_fd_pr__nfet_01v8 w=31 l=1 nf=31 ad=8.99 as=8.99 pd=62.58 ps=62.58 $ 31 fingers of 5.5 uA, 170 uA at tt
xmpr vbpr vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ diode
xmpc vtail vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ half the band current
xmtd vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail diode, one tail finger
xcvt vtail vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, quiet tail gates

* injection enable inverter
xmen inj_enb inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmep inj_enb inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, p/n 2

* band code inverters
xmbn0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmbp0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, p/n 2
xmbn1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmbp1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, p/n 2
xmbn2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmbp2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, p/n 2
xmbn3 bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmbp3 bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, p/n 2

* stage 1
xm1pa o1p o2p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt, narrower than the latch
xm1na o1p o2p t1 vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ input pair, wide for tail headroom at band 15
xm1pb o1n o2n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt, narrower than the latch
xm1nb o1n o2n t1 vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ input pair
xm1pc o1p o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, common-mode gain under 1
xm1nc o1p o1n t1 vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ half the input pair
xm1pd o1n o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, common-mode gain under 1
xm1nd o1n o1p t1 vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ half the input pair

* stage 1 tail
xm1t t1 vtail vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ band current, 8 diode copies
xm1d0 nd10 vtail vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.5 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 $ dac lsb
xm1s0 t1 dac0 nd10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, scaled with the segment
xm1d1 nd11 vtail vss vss sky130_fd_pr__nfet_01v8 w=0.96 l=0.5 nf=2 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ binary weight
xm1s1 t1 dac1 nd11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, scaled with the segment
xm1d2 nd12 vtail vss vss sky130_fd_pr__nfet_01v8 w=1.92 l=0.5 nf=4 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 $ binary weight
xm1s2 t1 dac2 nd12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, scaled with the segment
xm1d3 nd13 vtail vss vss sky130_fd_pr__nfet_01v8 w=3.84 l=0.5 nf=8 ad=1.1136 as=1.1136 pd=8.26 ps=8.26 $ binary weight
xm1s3 t1 dac3 nd13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, scaled with the segment
xm1d4 nd14 vtail vss vss sky130_fd_pr__nfet_01v8 w=7.68 l=0.5 nf=16 ad=2.2272 as=2.2272 pd=15.94 ps=15.94 $ binary weight
xm1s4 t1 dac4 nd14 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ switch, scaled with the segment
xm1d5 nd15 vtail vss vss sky130_fd_pr__nfet_01v8 w=15.36 l=0.5 nf=32 ad=4.4544 as=4.4544 pd=31.3 ps=31.3 $ binary weight
xm1s5 t1 dac5 nd15 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ switch, scaled with the segment

* stage 1 injection
xc1i inj_p ci1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, 15x the gate
xm1gn ci1 inj_en gi1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pass gate, r c with the gate under 10 ps
xm1gp ci1 inj_enb gi1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pass gate, p/n 2
xm1hg gi1 inj_en vinj vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate to vinj while held, shunts the pass gate's off capacitance
xm1hc ci1 inj_en vinj vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the coupling node at vinj while held, no step at enable
xr1i gi1 vinj vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kohm, high-pass at 20 MHz
xm1i t1 gi1 si vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sets the locking range

* stage 1 band capacitors
xcfo1p o1p vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF fixed load, slows the band-15 slope
xco1p0 o1p nco1p0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3.05 $ 20 fF unit, a band step of 4 to 11 %
xmso1p0 nco1p0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ r c under 20 ps
xco1p1 o1p nco1p1 sky130_fd_pr__cap_mim_m3_1 w=3 l=6.25 $ binary weight
xmso1p1 nco1p1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ r c under 20 ps
xco1p2 o1p nco1p2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6.4 $ binary weight
xmso1p2 nco1p2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ r c under 20 ps
xco1p3 o1p nco1p3 sky130_fd_pr__cap_mim_m3_1 w=6 l=12.95 $ binary weight
xmso1p3 nco1p3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ r c under 20 ps
xcfo1n o1n vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF fixed load, slows the band-15 slope
xco1n0 o1n nco1n0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3.05 $ 20 fF unit, a band step of 4 to 11 %
xmso1n0 nco1n0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ r c under 20 ps
xco1n1 o1n nco1n1 sky130_fd_pr__cap_mim_m3_1 w=3 l=6.25 $ binary weight
xmso1n1 nco1n1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ r c under 20 ps
xco1n2 o1n nco1n2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6.4 $ binary weight
xmso1n2 nco1n2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ r c under 20 ps
xco1n3 o1n nco1n3 sky130_fd_pr__cap_mim_m3_1 w=6 l=12.95 $ binary weight
xmso1n3 nco1n3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ r c under 20 ps

* stage 2
xm2pa o2p o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt, narrower than the latch
xm2na o2p o1n t2 vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ input pair
xm2pb o2n o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt, narrower than the latch
xm2nb o2n o1p t2 vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ input pair
xm2pc o2p o2n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, common-mode gain under 1
xm2nc o2p o2n t2 vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ half the input pair
xm2pd o2n o2p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, common-mode gain under 1
xm2nd o2n o2p t2 vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ half the input pair

* stage 2 tail
xm2t t2 vtail vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ band current
xm2d0 nd20 vtail vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.5 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 $ dac lsb
xm2s0 t2 dac0 nd20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, scaled with the segment
xm2d1 nd21 vtail vss vss sky130_fd_pr__nfet_01v8 w=0.96 l=0.5 nf=2 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ binary weight
xm2s1 t2 dac1 nd21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, scaled with the segment
xm2d2 nd22 vtail vss vss sky130_fd_pr__nfet_01v8 w=1.92 l=0.5 nf=4 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 $ binary weight
xm2s2 t2 dac2 nd22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, scaled with the segment
xm2d3 nd23 vtail vss vss sky130_fd_pr__nfet_01v8 w=3.84 l=0.5 nf=8 ad=1.1136 as=1.1136 pd=8.26 ps=8.26 $ binary weight
xm2s3 t2 dac3 nd23 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, scaled with the segment
xm2d4 nd24 vtail vss vss sky130_fd_pr__nfet_01v8 w=7.68 l=0.5 nf=16 ad=2.2272 as=2.2272 pd=15.94 ps=15.94 $ binary weight
xm2s4 t2 dac4 nd24 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ switch, scaled with the segment
xm2d5 nd25 vtail vss vss sky130_fd_pr__nfet_01v8 w=15.36 l=0.5 nf=32 ad=4.4544 as=4.4544 pd=31.3 ps=31.3 $ binary weight
xm2s5 t2 dac5 nd25 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ switch, scaled with the segment

* stage 2 injection
xc2i inj_n ci2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, 15x the gate
xm2gn ci2 inj_en gi2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pass gate
xm2gp ci2 inj_enb gi2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pass gate
xm2hg gi2 inj_en vinj vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate to vinj while held
xm2hc ci2 inj_en vinj vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ coupling node to vinj while held
xr2i gi2 vinj vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kohm, high-pass at 20 MHz
xm2i t2 gi2 si vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sets the locking range

* stage 2 band capacitors
xcfo2p o2p vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF fixed load, slows the band-15 slope
xco2p0 o2p nco2p0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3.05 $ 20 fF unit, a band step of 4 to 11 %
xmso2p0 nco2p0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ r c under 20 ps
xco2p1 o2p nco2p1 sky130_fd_pr__cap_mim_m3_1 w=3 l=6.25 $ binary weight
xmso2p1 nco2p1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ r c under 20 ps
xco2p2 o2p nco2p2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6.4 $ binary weight
xmso2p2 nco2p2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ r c under 20 ps
xco2p3 o2p nco2p3 sky130_fd_pr__cap_mim_m3_1 w=6 l=12.95 $ binary weight
xmso2p3 nco2p3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ r c under 20 ps
xcfo2n o2n vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF fixed load, slows the band-15 slope
xco2n0 o2n nco2n0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3.05 $ 20 fF unit, a band step of 4 to 11 %
xmso2n0 nco2n0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ r c under 20 ps
xco2n1 o2n nco2n1 sky130_fd_pr__cap_mim_m3_1 w=3 l=6.25 $ binary weight
xmso2n1 nco2n1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ r c under 20 ps
xco2n2 o2n nco2n2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6.4 $ binary weight
xmso2n2 nco2n2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ r c under 20 ps
xco2n3 o2n nco2n3 sky130_fd_pr__cap_mim_m3_1 w=6 l=12.95 $ binary weight
xmso2n3 nco2n3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ r c under 20 ps

* injection current and gate bias
* both injection devices share this source, so injection moves current between the tails
* and adds none on average. vinj sets where the locking range sits around f0.
xmis si vtail vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ injection current, 8 diode copies, half on each tail at rest
xrvt vdd vinj vss sky130_fd_pr__res_high_po w=0.35 l=64 $ vinj at 0.6 vdd, 11 uA, centres the locking range
xrvb vinj vss vss sky130_fd_pr__res_high_po w=0.35 l=96 $ vinj at 0.6 vdd
xcvi vinj vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, quiet bias

* wire loads
cwo1p o1p vss 8f
cwo1n o1n vss 8f
cwo2p o2p vss 8f
cwo2n o2n vss 8f
cwt1 t1 vss 4f
cwt2 t2 vss 4f
cwvtail vtail vss 12f
cwvbpr vbpr vss 4f
cwsi si vss 6f
cwgi1 gi1 vss 3f
cwgi2 gi2 vss 3f
cwvinj vinj vss 6f

.ends ring_core
