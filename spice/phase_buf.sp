.subckt phase_buf inp inn out tu4 tu3 tu2 tu1 tu0 td4 td3 td2 td1 td0 vdd vss

* local tail bias
xbias_p vb vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long and weak, 14 to 26 uA into the diode over the corners
xbias_n vb vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same length as the tail

* differential first stage
* The pair steers a fixed tail current, so a switches at the crossing of inp and inn wherever the ring's
* common mode and swing lie. A self-biased complementary pair was tried first and followed the common mode.
xtail tail vb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ long for a stiff current over the ring's common mode, 110 to 175 uA
xpair_p d inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ low threshold keeps the tail in saturation at ss, -40 C; this stage sets most of the delay mismatch, so it has twice the first area
xpair_n a inn tail vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmir_d d d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror load, a follows inp
xmir_o a d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* restoring inverter
xres_n n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ threshold high, between the tail and vdd, so a's slow fall and fast rise give equal delays
xres_p n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* falling-edge stage
* n2 falls through a weak nfet into a bank of pfet capacitors to td, so each code removes a fixed
* charge and the falling output edge moves in equal steps. A pfet unit only conducts with n2 above about
* 1 V, so the rising edge crosses the next threshold before the bank loads it.
xfall_n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ sets the td step
xfall_p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast edge, little td pull
xtd0 n2 td0 n2 vdd sky130_fd_pr__pfet_01v8 w=0.58 l=0.3 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 $ unit, on while td low; under 1 deg a code at ss_hot, 31 codes over 13 deg at ff_cold
xtd1 n2 td1 n2 vdd sky130_fd_pr__pfet_01v8 w=0.58 l=0.3 mult=2 m=2 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xtd2 n2 td2 n2 vdd sky130_fd_pr__pfet_01v8 w=0.58 l=0.3 mult=4 m=4 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xtd3 n2 td3 n2 vdd sky130_fd_pr__pfet_01v8 w=0.58 l=0.3 mult=8 m=8 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xtd4 n2 td4 n2 vdd sky130_fd_pr__pfet_01v8 w=0.58 l=0.3 mult=16 m=16 ad=0.1682 as=0.1682 pd=1.74 ps=1.74

* rising-edge stage, the same scheme on n3 with tu
xrise_n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ sets the tu step
xrise_p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast edge, little tu pull
xtu0 n3 tu0 n3 vdd sky130_fd_pr__pfet_01v8 w=0.58 l=0.3 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 $ unit, as td
xtu1 n3 tu1 n3 vdd sky130_fd_pr__pfet_01v8 w=0.58 l=0.3 mult=2 m=2 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xtu2 n3 tu2 n3 vdd sky130_fd_pr__pfet_01v8 w=0.58 l=0.3 mult=4 m=4 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xtu3 n3 tu3 n3 vdd sky130_fd_pr__pfet_01v8 w=0.58 l=0.3 mult=8 m=8 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xtu4 n3 tu4 n3 vdd sky130_fd_pr__pfet_01v8 w=0.58 l=0.3 mult=16 m=16 ad=0.1682 as=0.1682 pd=1.74 ps=1.74

* output driver
xout_n out n3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four strongarm clocks and wire
xout_p out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equal rise and fall

* wire loads
cw_n2 n2 vss 4f $ 20 um, td bank
cw_n3 n3 vss 5f $ 25 um, tu bank and driver
.ends phase_buf
