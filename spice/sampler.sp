.subckt sampler sclk sel o1p o1n o2p o2n quad1 quad0 code4 code3 code2 code1 code0 q vdd vss

* delay taps on sclk, about 45 ps a tap at tt
* The held nodes' reset lets go one gate after the falling edge of sclk, which sets the sampling instant, and
* the skip flip-flop takes sel on that edge. Every later step runs from the taps or from that flip-flop, so the
* order holds at any input period.
xtap1n e1 sclk vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ fanout near two in every tap
xtap1p e1 sclk vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xtap2n e2 e1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xtap2p e2 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xtap3n e3 e2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xtap3p e3 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xtap4n e4 e3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap4p e4 e3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* e2x, a copy of e2 for the bottom plates' gates, which would slow the tap itself
xe2xn e2x e1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two oai21 gates
xe2xp e2x e1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* taps for the retiming flip-flop, from e4
xevxn evx e4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light
xevxp evx e4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap6n e6 evx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light
xtap6p e6 evx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcevx evx vss sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06 $ 2.25 fF on evx and e6, which e4 and evx otherwise carried 0.15 V past vdd at -40 C
xce6 e6 vss sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06
xtap7n e7 e6 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xtap7p e7 e6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xtap8n e8 e7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap8p e8 e7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* skip flag, high through every second cycle
* Only the decision nearest a rising edge of sel is kept, so the sampler takes every second instant, and the
* cycle it skips gives the comparator, the held nodes and the bottom plates their reset. Locked at 1.4 GHz sel
* changes from about 50 ps (ff_cold) to 500 ps (ss_hot) after an instant at zero detuning, and some 90 ps either
* way across the locking range, so a flip-flop takes it on the falling edge of sclk, where it never changes.
* lcx, the slave's node, ends the comparator's evaluation a few gates after the instant that starts a skipped
* cycle, before the held nodes' reset, and skip follows. skip is the level sel rose or fell to after an instant,
* high through the cycle after the one that sel rose in.
xsbn sclkb sclk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast sclk inverted for the two pass gates
xsbp sclkb sclk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsln selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the polarity, drives the master
xslp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xla1n selb sclk lax vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ master, open while sclk is high; its output needs 40 ps, longer than it overlaps the slave
xla1p selb sclkb lax vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xclax lax vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ 10 fF, its pass gate's release otherwise lifted it 0.18 V past vdd; it has half a period to follow sel
xla2n l1b lax vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice, with the slave's pass gate, turns kb within 60 ps
xla2p l1b lax vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xla3n lax l1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long so that the pass gate overrides it within 20 ps
xla3p lax l1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlc1n l1b sclkb lcx vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ slave, open while sclk is low
xlc1p l1b sclk lcx vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xlc2n kb lcx vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ kb, the dummy plates and skip's driver
xlc2p kb lcx vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlc3n lcx kb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper as above
xlc3p lcx kb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn skip kb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ skip, four gates, firm against the kick of rstb
xkp skip kb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* e7x, e6 inverted as e7, starts the bottom plates' tracking in the skipped cycle
* It rises after skip falls, so the tracking does not turn back on after the instant, and as a copy it keeps its
* load off the taps to the retiming flip-flop.
xe7xn e7x e6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two oai21 gates
xe7xp e7x e6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* held nodes reset to vdd while sclk is high in the skipped cycle
* rstb = not (skip and sclk). Its wide pfet on sclk lets the held nodes go one gate after the falling edge of
* sclk, which sets the sampling instant.
xrb1n rstb skip rbm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nand, four reset gates
xrb2n rbm sclk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcrbm rbm vss sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ 5 fF, skip falling with sclk low otherwise pulls the floating rbm 0.18 V under vss
xrb3p rstb skip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb4p rstb sclk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets the release edge

* bottom plates track in the skipped cycle from e7x rising until skip falls after the next instant
* hreq = not (skip and (e7x or e2x)). skip lets the bottom plates go 120 to 160 ps after the held nodes, and e2x
* would bound that if skip came later. tgp, which turns the pmos side off, turns their pull-downs on at once: a
* high bottom plate, whose nmos side no longer conducts, is pulled down as the pmos lets go rather than lifted
* by its charge.
xhd1n hdm skip vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ oai21
xchdm hdm vss sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ 5 fF, as rbm
xhd2n hreq e7x hdm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhd3n hreq e2x hdm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhd4p hreq skip vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhd5p hreq e7x hdp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair wide, so that e2x bounds the release
xhd6p hdp e2x vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xchdp hdp vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 20 fF, the rise of e2x with e7x high otherwise lifts the floating hdp 0.2 V past vdd
xtgnn tgn hreq vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four nmos switch gates
xtgnp tgn hreq vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtgpn tgp tgn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ four lvt pmos gates, four pull-downs and the comparator clock, 20 fF
xtgpp tgp tgn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slow rise, so the pmos sides hand their charge back to the ring as they let go and the pull-downs take over

* comparator clock, high from two gates after the bottom plates let go until the skipped cycle starts
* eval = not (lcx or tgq). The comparator resets as the skipped cycle starts, while the held nodes still sit
* below vdd, so the kick of its precharge devices through the units' channels does not carry them past vdd. The
* two gates after tgp give the pull-downs time to take the bottom plates to vss before the comparator starts.
xtgqn tgq tgp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light
xtgqp tgq tgp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xev1n eval lcx vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nor, tail and four precharge gates, 20 fF
xev2n eval tgq vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xev3p evm lcx vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xev4p eval tgq evm vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcevm evm vss sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ 5 fF, tgq's edges otherwise kick the floating evm past the rails

* track and hold
* While the held nodes are reset the bottom plates follow the ring. At the instant the held nodes let go, the
* bottom plates then let go and are pulled to vss, so each held node ends below vdd by C_h/C of its ring node's
* voltage at the instant, with C the held node's whole capacitance. Until they let go the bottom plates follow
* the ring, and the held nodes follow them by C_h/C, up to about 0.14 V past vdd at tt.
* The bottom switches are lvt because the ring crosses at 1.1 to 1.3 V, where a standard pair reaches tens of
* kohm at -40 C and its lag through the hold capacitor moves the instant by tens of ps.
* Switches and hold capacitors are kept small because the ring sees the capacitors only while the plates track.
xbt1pn o1p tgn b1p vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt, under 4 kohm from vss to vdd, flat over temperature
xbt1pp o1p tgp b1p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbt1nn o1n tgn b1n vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbt1np o1n tgp b1n vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbt2pn o2p tgn b2p vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbt2pp o2p tgp b2p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbt2nn o2n tgn b2n vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbt2np o2n tgp b2n vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xch1p g1p b1p sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06 $ 2.25 fF, halved with the switch so the rc holds
xch1n g1n b1n sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06
xch2p g2p b2p sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06
xch2n g2n b2n sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06
xrh1p g1p rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ settles within the reset
xrh1n g1n rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrh2p g2p rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrh2n g2n rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpk1p b1p tgp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, on while the pmos side is off
xpk1n b1n tgp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk2p b2p tgp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk2n b2n tgp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dummy bottom plates, tracking in the cycles that the held nodes keep
* The held nodes' bottom plates load the ring in every second cycle only. With the ring free-running, as in the
* held counts, that pattern slips against it and moves its period by up to 0.9 % over 12 ns. These copies track
* in the other cycles, so the ring sees the same load at every instant. Their capacitors go to vdd, where the
* reset holds the held nodes while the plates track.
xhd1nd hdmd kb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as hreq, on kb
xchdmd hdmd vss sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xhd2nd hreqd e7x hdmd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhd3nd hreqd e2x hdmd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhd4pd hreqd kb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhd5pd hreqd e7x hdpd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhd6pd hdpd e2x vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xchdpd hdpd vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xtgnnd tgnd hreqd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgnpd tgnd hreqd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtgpnd tgpd tgnd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtgppd tgpd tgnd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd1pn o1p tgnd bd1p vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the bottom switches
xbd1pp o1p tgpd bd1p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbd1nn o1n tgnd bd1n vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbd1np o1n tgpd bd1n vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbd2pn o2p tgnd bd2p vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbd2pp o2p tgpd bd2p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbd2nn o2n tgnd bd2n vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbd2np o2n tgpd bd2n vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcd1p vdd bd1p sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06 $ as the hold capacitors
xcd1n vdd bd1n sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06
xcd2p vdd bd2p sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06
xcd2n vdd bd2n sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06
xpd1p bd1p tgpd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the pull-downs
xpd1n bd1n tgpd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2p bd2p tgpd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2n bd2n tgpd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* quadrant, odd quadrants turn the held pairs by 90 degrees
* The held nodes sit a few tenths of a volt under vdd, where pfet switches alone pass them.
xq0n quad0b quad0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xq0p quad0b quad0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmap0 ap quad0 g1p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 ps into the pair gates
xmap1 ap quad0b g2p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xman0 an quad0 g1n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xman1 an quad0b g2n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbp0 bp quad0 g2p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbp1 bp quad0b g1n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn0 bn quad0 g2n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn1 bn quad0b g1p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code inverters
xcb0n codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xcb0p codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcb1n codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb1p codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcb2n codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb2p codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcb3n codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb3p codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcb4n codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb4p codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* code lines held against the kick of the drain switches
* Every cycle the x nodes fall under the drain switches' gates. Through a kit buffer's output resistance that
* kick moved the crossing by about 1.8 codes against code lines from ideal sources, and the codeb inverters
* are weaker still. With 50 fF on every line the two differ by under a code.
xcd0 code0 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF against the buffer's kilohm or so
xcdb0 codeb0 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcd1 code1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdb1 codeb1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcd2 code2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdb2 codeb2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcd3 code3 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdb3 codeb3 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcd4 code4 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdb4 codeb4 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* comparator tail, eval from the comparator clock
xtail tail eval vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the strongarm cell

* weighted pairs, pair a on code bits that are 0, pair b on bits that are 1
* Every unit's gate stays on its held node at every code, so the held nodes see the same load and only the
* drain switches move. Unit counts set the weights, a at (1 + 31 - code) and b at code, which steps the
* crossing by 4 degrees at most on the ring's waveforms.
* A segment of n units carries mult=n beside m=n, since m alone would give it the mismatch of one unit.
xa_p x1 ap tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, always on, minimum so that 32 fit the held node
xa_n x2 an tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa0p da0p ap tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa0s x1 codeb0 da0p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch as wide as its unit
xa0n da0n an tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa0t x2 codeb0 da0n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1p da1p ap tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1s x1 codeb1 da1p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1n da1n an tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1t x2 codeb1 da1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2p da2p ap tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2s x1 codeb2 da2p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2n da2n an tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2t x2 codeb2 da2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3p da3p ap tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3s x1 codeb3 da3p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3n da3n an tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3t x2 codeb3 da3n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4p da4p ap tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4s x1 codeb4 da4p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4n da4n an tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4t x2 codeb4 da4n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb_p tail bp tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, matches the gate load of a
xb_n tail bn tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb0p db0p bp tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb0s x1 code0 db0p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb0n db0n bn tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb0t x2 code0 db0n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1p db1p bp tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1s x1 code1 db1p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1n db1n bn tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1t x2 code1 db1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2p db2p bp tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2s x1 code2 db2p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2n db2n bn tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2t x2 code2 db2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3p db3p bp tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3s x1 code3 db3p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3n db3n bn tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3t x2 code3 db3n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4p db4p bp tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4s x1 code4 db4p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4n db4n bn tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4t x2 code4 db4n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch and precharge
xln1 o1 o2 x1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ outruns the common-mode pull of the input units
xln2 o2 o1 x2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp1 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlp2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpo1 o1 eval vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small, the skipped cycle leaves time to reset the latch
xpo2 o2 eval vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpx1 x1 eval vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clears x and the drain switches within the skipped cycle, no memory of the last decision; small, so that the held nodes' kick stays small
xpx2 x2 eval vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* decision latch, set when o1 falls, reset when o2 falls
* A falling output drives its own pfet straight away, so a low pulse of about 100 ps flips the latch. A nor latch
* of minimum devices does not follow such pulses at ss, -40 C, and kept then sticks at one value.
* As o1 and o2 precharge, the set and reset devices kick the held latch past the rails. The 5 fF on dec and decb
* and the slow fall of r1 and r2 hold that to about 50 mV under vss at tt, and minimum keepers rather than long
* ones still finish a 30 ps set pulse at ss.
xr1n r1 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal loads on o1 and o2, fast rise into the reset nfets, slow fall eases their kick
xr1p r1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2n r2 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2p r2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd1 dec o1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ outruns the keeper within the pulse
xsd2 dec r2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd3 decb o2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsd4 decb r1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkp1 dec decb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xkn1 dec decb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp2 decb dec vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn2 decb dec vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdec dec vss sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ 5 fF
xcdecb decb vss sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55

* upper quadrants take the inverse decision, pick is inverted once more by the retiming flip-flop
xq1n quad1b quad1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xq1p quad1b quad1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmd0n pick quad1b decb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmd0p pick quad1 decb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmd1n pick quad1 dec vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd1p pick quad1b dec vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* retiming flip-flop on e8 falling after the next instant
* e8 falls 240 to 400 ps after each instant (ff_cold to ss_hot), after the comparator has decided on the instant
* before, so the decision of an enabled instant is taken over during the skipped cycle. ph180 rises 50 to 500 ps
* after an instant, mostly through the phase buffer's delay, which grows with the same slow devices as these
* taps, so it takes the kept decision some 500 ps after that changes.
* Static master-slave with transmission gates, so no node floats and none is pumped past the rails by a clock
* edge. The slave's pmos and its feedback nmos take e8 itself, a gate ahead of rtck, so the slave opens without
* a fight and kept changes within a gate of e8. A second pmos on rtckb holds rts until the slave has closed,
* because the early turn-off of the e8 pmos otherwise lifted rts to 1.95 V at tt.
xrck1 rtck e8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nmos doubled, opens the master early, light on e8 otherwise
xrck2 rtck e8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrckb1 rtckb rtck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrckb2 rtckb rtck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* master, open while e8 is high
xrd1 rtd pick vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum with the gate after it, so the master settles within e8's high time at ss_hot
xrd2 rtd pick vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrt1 rtd rtckb rtm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrt2 rtd rtck rtm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrt3 rtmb rtm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum, drives the slave
xrt4 rtmb rtm vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrt5 rtmf rtmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback
xrt6 rtmf rtmb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrt7 rtmf rtck rtm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrt8 rtmf rtckb rtm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcrtmf rtmf vss sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06 $ 2.25 fF, halves the clock kicks on the feedback node

* slave, open while e8 is low
xrt9 rtmb rtck rts vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum, sets the delay to kept
xrt10 rtmb e8 rts vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrt11 rtmb rtckb rts vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrt12 kept rts vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum, drives the flip-flop on sel
xrt13 kept rts vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrt14 rtsf kept vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback
xrt15 rtsf kept vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrt16 rtsf e8 rts vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrt17 rtsf rtck rts vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcrtsf rtsf vss sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06

* flip-flop on sel, keeps one decision an output cycle
* sel rises some 500 ps after kept changes, so its own timing does not move the crossing.
xselb1 selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static master-slave as above, minimum
xselb2 selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xff1 kept selb ffm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xff2 kept sel ffm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xff3 ffmb ffm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xff4 ffmb ffm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xff5 ffmf ffmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xff6 ffmf ffmb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xff7 ffmf sel ffm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xff8 ffmf selb ffm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcffmf ffmf vss sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06 $ 2.25 fF as above
xff9 ffmb sel ffs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xff10 ffmb selb ffs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqn q ffs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a buf_2 and wire
xqp q ffs vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xff11 ffsf q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xff12 ffsf q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xff13 ffsf selb ffs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xff14 ffsf sel ffs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcffsf ffsf vss sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06

* wire loads
cw_e1 e1 vss 2f $ 10 um
cw_e2 e2 vss 2f
cw_skip skip vss 2.4f $ 12 um
cw_rstb rstb vss 3f $ 15 um, four reset gates
cw_tgp tgp vss 3f $ 15 um, four switches and four pull-downs
cw_tgn tgn vss 3f $ 15 um, four switches
cw_tgpd tgpd vss 3f
cw_tgnd tgnd vss 3f
cw_rtck rtck vss 2f $ 10 um, to the retiming flip-flop
cw_rtckb rtckb vss 2f
cw_e8 e8 vss 2f $ 10 um
cw_eval eval vss 3f $ 15 um, tail and precharge
cw_g1p g1p vss 2.4f $ 12 um, held node to the mux
cw_g1n g1n vss 2.4f
cw_g2p g2p vss 2.4f
cw_g2n g2n vss 2.4f
cw_ap ap vss 3f $ 15 um, across the weighted pairs
cw_an an vss 3f
cw_bp bp vss 3f
cw_bn bn vss 3f
cw_x1 x1 vss 3f $ 15 um, drain switches
cw_x2 x2 vss 3f
.ends sampler
