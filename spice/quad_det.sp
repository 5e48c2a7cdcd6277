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

.subckt quad_det_nand2 ph s y vdd vss
xpp y ph vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the phase
xps y s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select
xnp y ph u vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ phase next to the output
xns u s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends quad_det_nand2

.subckt quad_det_nand4 a b c d y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one input moves at a time
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a u1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series
xnb u1 b u2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc u2 c u3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd u3 d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends quad_det_nand4

.subckt quad_det_split m t c hi lo vdd vss
* true through two inverters, complement through a pass gate and one inverter
xp1 m1 m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the pass gate delay
xn1 m1 m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 t m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both xor cells
xn2 t m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg m lo m2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on
xng m hi m2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 c m2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the true side
xn3 c m2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends quad_det_split

.subckt quad_det_xor a ab b bb y vdd vss
* y = a xor b, every input sees one nmos and one pmos
xpab u ab vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xpbb u bb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa y a u vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b u vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a v1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xnb v1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbb y bb v2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnab v2 ab vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends quad_det_xor

.subckt quad_det_tg a b en enb vdd vss
xp a enb b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on near mid-rail
xn a en b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends quad_det_tg

.subckt quad_det ph0 ph90 ph180 ph270 sel2 sel1 sel0 swap clk q vdd vss

* tie cell for the constant inputs
xtiep hi lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtien lo hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* select decode
xinv_sel2 sel2 sel2b vdd vss quad_det_inv
xinv_sel1 sel1 sel1b vdd vss quad_det_inv
xinv_sel0 sel0 sel0b vdd vss quad_det_inv
xdeca0 sel1 sel0 sa0 vdd vss quad_det_nor2
xdeca1 sel1 sel0b sa1 vdd vss quad_det_nor2
xdeca2 sel1b sel0 sa2 vdd vss quad_det_nor2
xdeca3 sel1b sel0b sa3 vdd vss quad_det_nor2
xdecb0 sel2b sel1 sel0 sb0 vdd vss quad_det_nor3
xdecb1 sel2b sel1 sel0b sb1 vdd vss quad_det_nor3
xdecb2 sel2b sel1b sel0 sb2 vdd vss quad_det_nor3
xdecb3 sel2b sel1b sel0b sb3 vdd vss quad_det_nor3

* first input, phase k
xmuxa0 ph0 sa0 na0 vdd vss quad_det_nand2
xmuxa1 ph90 sa1 na1 vdd vss quad_det_nand2
xmuxa2 ph180 sa2 na2 vdd vss quad_det_nand2
xmuxa3 ph270 sa3 na3 vdd vss quad_det_nand2
xora na0 na1 na2 na3 ma vdd vss quad_det_nand4

* second input, phase k+1 or low
xmuxb0 ph90 sb0 nb0 vdd vss quad_det_nand2
xmuxb1 ph180 sb1 nb1 vdd vss quad_det_nand2
xmuxb2 ph270 sb2 nb2 vdd vss quad_det_nand2
xmuxb3 ph0 sb3 nb3 vdd vss quad_det_nand2
xorb nb0 nb1 nb2 nb3 mb vdd vss quad_det_nand4

* true and complement
xsplita ma at ac hi lo vdd vss quad_det_split
xsplitb mb bt bc hi lo vdd vss quad_det_split

* xor and xnor, the xnor cell takes b inverted
xxor at ac bt bc dx vdd vss quad_det_xor
xxnor at ac bc bt dy vdd vss quad_det_xor

* matched filters
xrx dx fx vss sky130_fd_pr__res_high_po w=0.69 l=58 $ 28 kohm with 2 pf, tau 56 ns
xry dy fy vss sky130_fd_pr__res_high_po w=0.69 l=58
xcx fx vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pf holds the kickback to a few mv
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
cw_ph0 ph0 vss 6f
cw_ph90 ph90 vss 6f
cw_ph180 ph180 vss 6f
cw_ph270 ph270 vss 6f
cw_ma ma vss 2.4f
cw_mb mb vss 2.4f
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
cw_clk clk vss 4f
cw_q q vss 3f
.ends quad_det
