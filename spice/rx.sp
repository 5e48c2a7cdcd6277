.subckt rx_buffer in out vdd vss

* ac coupling, self-biased first inverter
xcb in x sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, 10x the inverter input
xrf y x vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, droop under 30 mV a half cycle
xn1 y x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, biased at its trip point
xp1 y x vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ p/n 2.2 in every stage

* taper to the load
xn2 z y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper 2
xp2 z y vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ taper 2
xn3 out z vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 40 to 60 ps into 25 fF
xp3 out z vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 to 60 ps into 25 fF

.ends rx_buffer

.subckt rx ckin_p ckin_n inj_p inj_n sclk ibias vdd vss

* termination to vss
xtp1 ckin_p vss vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ four in parallel, 49.3 ohm
xtp2 ckin_p vss vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ four in parallel, 49.3 ohm
xtp3 ckin_p vss vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ four in parallel, 49.3 ohm
xtp4 ckin_p vss vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ four in parallel, 49.3 ohm
xtn1 ckin_n vss vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ four in parallel, 49.3 ohm
xtn2 ckin_n vss vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ four in parallel, 49.3 ohm
xtn3 ckin_n vss vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ four in parallel, 49.3 ohm
xtn4 ckin_n vss vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ four in parallel, 49.3 ohm

* ac coupling and gate bias
xccp ckin_p gp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF, 30x the pair gate
xccn ckin_n gn sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF, 30x the pair gate
xrbp gp vcm vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm, high-pass at 19 MHz
xrbn gn vcm vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm, high-pass at 19 MHz
xrtop vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=32 $ vcm 1.05 V, 23 uA
xrbot vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=45 $ vcm 1.05 V, 23 uA
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ quiet common gate bias

* input pair
xm1 outn gp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switches fully on 0.3 V differential
xm2 outp gn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switches fully on 0.3 V differential
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6 $ 20 copies of the reference, 400 uA
xrlp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ 1.25 kohm, 0.45 V swing
xrln vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ 1.25 kohm, 0.45 V swing

* output buffers
xbip outn inj_p vdd vss rx_buffer
xbsc outn sclk vdd vss rx_buffer
xbin outp inj_n vdd vss rx_buffer

* dummy gives outp the same two buffer inputs as outn
xbdm outp dummy vdd vss rx_buffer

* wire loads
cwckp ckin_p vss 6f
cwckn ckin_n vss 6f
cwop outp vss 6f
cwon outn vss 6f
cwip inj_p vss 10f
cwin inj_n vss 10f
cwsc sclk vss 14.4f $ the whole net: route, the sampler's resets and the divider's clock

.ends rx
