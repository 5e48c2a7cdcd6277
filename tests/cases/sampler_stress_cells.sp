* a cut of the sampler and the analog top for the stress bench's tests

.subckt sampler sclk o1p q
+ vdd vss
* bottom switch, hold capacitor and connect switch
xbt1pn o1p tgn b1p vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt
xbt1pp o1p tgp b1p vdd sky130_fd_pr__pfet_01v8_lvt
+ w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xch1p t1p b1p sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06
xcn1p t1p tgn g1p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa4p da4p ap tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf q qb vdd vss inverter_cell
cw_ap ap vss 3f
.ends sampler

.subckt beiquad_analog ckin_p ckin_n samp_q vdd vss
xrx ckin_p ckin_n sclk vdd vss rx
xsamp sclk o1p samp_q vdd vss
+ sampler
* wire
cw_o1p o1p vss 6f
.ends beiquad_analog
