.subckt beiquad_analog ckin_p ckin_n inj_en band3 band2 band1 band0 dac5 dac4 dac3 dac2 dac1 dac0
+ tu0_4 tu0_3 tu0_2 tu0_1 tu0_0 td0_4 td0_3 td0_2 td0_1 td0_0
+ tu1_4 tu1_3 tu1_2 tu1_1 tu1_0 td1_4 td1_3 td1_2 td1_1 td1_0
+ tu2_4 tu2_3 tu2_2 tu2_1 tu2_0 td2_4 td2_3 td2_2 td2_1 td2_0
+ tu3_4 tu3_3 tu3_2 tu3_1 tu3_0 td3_4 td3_3 td3_2 td3_1 td3_0
+ det_sel2 det_sel1 det_sel0 det_swap samp_quad1 samp_quad0 samp_code4 samp_code3 samp_code2 samp_code1 samp_code0
+ ph0 ph90 ph180 ph270 clk ck_ref8 samp_q det_q vdd vss

* bias and receiver
xbias vdd vss vbn vbp vdd bias
xrx ckin_p ckin_n inj_p inj_n sclk vbn vdd vss rx

* ring
xring inj_p inj_n inj_en band3 band2 band1 band0 dac5 dac4 dac3 dac2 dac1 dac0 vbn o1p o1n o2p o2n vdd vss ring_core

* phase buffers, each on its ring pair
xbuf0 o1p o1n ph0 tu0_4 tu0_3 tu0_2 tu0_1 tu0_0 td0_4 td0_3 td0_2 td0_1 td0_0 vdd vss phase_buf
xbuf1 o2p o2n ph90 tu1_4 tu1_3 tu1_2 tu1_1 tu1_0 td1_4 td1_3 td1_2 td1_1 td1_0 vdd vss phase_buf
xbuf2 o1n o1p ph180 tu2_4 tu2_3 tu2_2 tu2_1 tu2_0 td2_4 td2_3 td2_2 td2_1 td2_0 vdd vss phase_buf
xbuf3 o2n o2p ph270 tu3_4 tu3_3 tu3_2 tu3_1 tu3_0 td3_4 td3_3 td3_2 td3_1 td3_0 vdd vss phase_buf

* sign of detuning, decisions kept on the rising edge of ph180
xsamp sclk ph180 o1p o1n o2p o2n samp_quad1 samp_quad0 samp_code4 samp_code3 samp_code2 samp_code1 samp_code0 samp_q vdd vss
+ sampler

* duty and quadrature detector
xdet ph0 ph90 ph180 ph270 det_sel2 det_sel1 det_sel0 det_swap clk det_q vdd vss quad_det

* logic clock, ph0 divided by eight
xdc1 ph0 c2 c2b vdd vss tspc_div2
xdc2 c2 c4 c4b vdd vss tspc_div2
xdc3 c4 clk clkb vdd vss tspc_div2

* reference count clock, sclk divided by eight
xdr1 sclk r2 r2b vdd vss tspc_div2
xdr2 r2 r4 r4b vdd vss tspc_div2
xdr3 r4 ck_ref8 ck_ref8b vdd vss tspc_div2

* wire loads
cw_o1p o1p vss 6f
cw_o1n o1n vss 6f
cw_o2p o2p vss 6f
cw_o2n o2n vss 6f
cw_clk clk vss 13f $ the whole net: route, the detector and its comparator's tail and precharge
cw_ck_ref8 ck_ref8 vss 6f
cw_c2 c2 vss 2.4f
cw_c4 c4 vss 2.4f
cw_r2 r2 vss 2.4f
cw_r4 r4 vss 2.4f
.ends beiquad_analog
