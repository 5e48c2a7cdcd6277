.subckt quad_det_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select lines
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends quad_det_inv

.subckt quad_det_nor2 a b y vdd vss
xpa u a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static decode, speed unimportant
xpb y b u vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends quad_det_nor2

.subckt quad_det_nor3 a b c y vdd vss
xpa u1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static decode, speed unimportant
xpb u2 b u1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc y c u2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends quad_det_nor3

.subckt quad_det_phinv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ equal rise and fall
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one gate on each phase
.ends quad_det_phinv

.subckt quad_det_tg a b en enb vdd vss
xp a enb b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal rise and fall
xn a en b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends quad_det_tg

.subckt quad_det_split m t c hi lo vdd vss
* true through two inverters, complement through a pass gate and one inverter
xp1 m1 m vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches the pass gate delay
xn1 m1 m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 t m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives both xor cells
xn2 t m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg m lo m2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on
xng m hi m2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp3 c m2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ same as the true side
xn3 c m2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends quad_det_split

.subckt quad_det_xor a ab b bb y vdd vss
* y = a xor b. Every series pair is built twice in parallel with its order swapped, so a and b
* see the same stack positions and the xnor cell (b and bb exchanged) switches like the xor cell.
xpa1 u1 ab vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of each series pair
xpa2 y b u1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa3 u2 b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa4 y ab u2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb1 u3 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2 y bb u3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb3 u4 bb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb4 y a u4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna1 y a v1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of each series pair
xna2 v1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna3 y b v2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna4 v2 a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb1 y ab v3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb2 v3 bb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb3 y bb v4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb4 v4 ab vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends quad_det_xor

.subckt quad_det ph0 ph90 ph180 ph270 sel2 sel1 sel0 swap clk q vdd vss

* tie cell for the constant inputs
xtiep hi lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtien lo hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* select decode
xinv_sel2 sel2 sel2b vdd vss quad_det_inv
xinv_sel1 sel1 sel1b vdd vss quad_det_inv
xinv_sel0 sel0 sel0b vdd vss quad_det_inv
xdeca0 sel1 sel0 sa0 vdd vss quad_det_nor2
xinva0 sa0 sa0b vdd vss quad_det_inv
xdeca1 sel1 sel0b sa1 vdd vss quad_det_nor2
xinva1 sa1 sa1b vdd vss quad_det_inv
xdeca2 sel1b sel0 sa2 vdd vss quad_det_nor2
xinva2 sa2 sa2b vdd vss quad_det_inv
xdeca3 sel1b sel0b sa3 vdd vss quad_det_nor2
xinva3 sa3 sa3b vdd vss quad_det_inv
xdecb0 sel2b sel1 sel0 sb0 vdd vss quad_det_nor3
xinvb0 sb0 sb0b vdd vss quad_det_inv
xdecb1 sel2b sel1 sel0b sb1 vdd vss quad_det_nor3
xinvb1 sb1 sb1b vdd vss quad_det_inv
xdecb2 sel2b sel1b sel0 sb2 vdd vss quad_det_nor3
xinvb2 sb2 sb2b vdd vss quad_det_inv
xdecb3 sel2b sel1b sel0b sb3 vdd vss quad_det_nor3
xinvb3 sb3 sb3b vdd vss quad_det_inv

* phase inputs, each sees one inverter whatever the selection
xin0 ph0 ph0n vdd vss quad_det_phinv
xin1 ph90 ph90n vdd vss quad_det_phinv
xin2 ph180 ph180n vdd vss quad_det_phinv
xin3 ph270 ph270n vdd vss quad_det_phinv

* first input, phase k
xtga0 ph0n mna sa0 sa0b vdd vss quad_det_tg
xtga1 ph90n mna sa1 sa1b vdd vss quad_det_tg
xtga2 ph180n mna sa2 sa2b vdd vss quad_det_tg
xtga3 ph270n mna sa3 sa3b vdd vss quad_det_tg
xholda mna hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy of holdb, always off
xouta mna ma vdd vss quad_det_phinv

* second input, phase k+1, or low while sel2 is low
xtgb0 ph90n mnb sb0 sb0b vdd vss quad_det_tg
xtgb1 ph180n mnb sb1 sb1b vdd vss quad_det_tg
xtgb2 ph270n mnb sb2 sb2b vdd vss quad_det_tg
xtgb3 ph0n mnb sb3 sb3b vdd vss quad_det_tg
xholdb mnb sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps mnb high, static
xoutb mnb mb vdd vss quad_det_phinv

* true and complement
xsplita ma at ac hi lo vdd vss quad_det_split
xsplitb mb bt bc hi lo vdd vss quad_det_split

* xor and xnor, the xnor cell takes b inverted
xxor at ac bt bc dx vdd vss quad_det_xor
xxnor at ac bc bt dy vdd vss quad_det_xor

* matched filters
xrx dx fx vss sky130_fd_pr__res_high_po w=0.69 l=58 $ 28 kohm with 1.94 pf, tau 54 ns
xry dy fy vss sky130_fd_pr__res_high_po w=0.69 l=58
xcx fx vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pf makes the kickback negligible
xcy fy vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* swap
xinv_swap swap swapb vdd vss quad_det_inv
xtg1 fx inp swapb swap vdd vss quad_det_tg
xtg2 fy inn swapb swap vdd vss quad_det_tg
xtg3 fx inn swap swapb vdd vss quad_det_tg
xtg4 fy inp swap swapb vdd vss quad_det_tg

* comparator, offset code 8
xcomp clk inp inn hi lo lo lo q qb vdd vss strongarm

* wire loads
cw_ph0 ph0 vss 4f
cw_ph90 ph90 vss 4f
cw_ph180 ph180 vss 4f
cw_ph270 ph270 vss 4f
cw_ph0n ph0n vss 3f
cw_ph90n ph90n vss 3f
cw_ph180n ph180n vss 3f
cw_ph270n ph270n vss 3f
cw_mna mna vss 2.4f
cw_mnb mnb vss 2.4f
cw_at at vss 3f
cw_ac ac vss 3f
cw_bt bt vss 3f
cw_bc bc vss 3f
cw_dx dx vss 3f
cw_dy dy vss 3f
cw_fx fx vss 8f
cw_fy fy vss 8f
cw_inp inp vss 3f
cw_inn inn vss 3f
cw_q q vss 3f
.ends quad_det
