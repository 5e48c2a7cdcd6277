.subckt phase_buf in out tu3 tu2 tu1 tu0 td3 td2 td1 td0 vdd vss

* input inverter, a few fF on the ring
xin_n n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ minimum, light ring load
xin_p n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ threshold near the ring's midpoint, raised with its low level

* falling-edge stage
* n2 falls through a weak nfet into a bank of pfet capacitors to td, so each code removes a fixed
* charge and the falling output edge moves in equal steps. A pfet unit only conducts with n2 above about
* 1 V, so the rising edge crosses the next threshold before the bank loads it.
xfall_n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ sets the td step
xfall_p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fast edge, little td pull
xtd0 n2 td0 n2 vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.3 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ unit, on while td low
xtd1 n2 td1 n2 vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.3 mult=2 m=2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xtd2 n2 td2 n2 vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.3 mult=4 m=4 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xtd3 n2 td3 n2 vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.3 mult=8 m=8 ad=0.3045 as=0.3045 pd=2.68 ps=2.68

* rising-edge stage, the same scheme on n3 with tu
xrise_n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ sets the tu step
xrise_p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fast edge, little tu pull
xtu0 n3 tu0 n3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit, on while tu low
xtu1 n3 tu1 n3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 mult=2 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtu2 n3 tu2 n3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 mult=4 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtu3 n3 tu3 n3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 mult=8 m=8 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output driver
xout_n out n3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four strongarm clocks and wire
xout_p out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equal rise and fall

* wire loads
cw_n2 n2 vss 3f $ 15 um, td bank
cw_n3 n3 vss 4f $ 20 um, tu bank and driver
.ends phase_buf
