.subckt bias vdd vss vbn vbp en

* enable
xmie enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, p/n 2

* beta multiplier
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference diode
xmn2 vbp vbn src vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ four copies of the diode
xrs src vss vss sky130_fd_pr__res_high_po w=1.41 l=17.9 $ 4.4 kohm sets 20 uA
xmp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the p reference
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ p reference diode

* start-up
* kick is pulled up by a 0.5 uA trickle and pulled low by vbn once the core conducts,
* so the pull-down on vbp only acts while the core sits at zero current
xmsp kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, 0.5 uA trickle
xmsn kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA, beats the trickle
xmsk vbp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong kick into vbp
xmsd kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* power-down clamps
xmcn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds off the mirrors
xmcp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds off the mirrors

* decoupling
xcn vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF against coupling on the long bias lines
xcp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, vbp follows vdd

* wire loads
cwbn vbn vss 40f
cwbp vbp vss 40f

.ends bias
