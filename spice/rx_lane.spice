* ------------------------------------------------------------------------------
* rx_lane.spice  Receiver lane top level, pad to demux
* ------------------------------------------------------------------------------

.subckt rx_lane pad_p pad_n ck_i_p ck_i_n ck_q_p ck_q_n iref rext
+ trim0 trim1 trim2 trim3 trim4
+ thi0 thi1 thi2 thi3 thi4 thi5 thi6 thi7 thi8 thi9 thi10 thi11 thi12 thi13 thi14 thi15 sgi0 sgi1
+ thq0 thq1 thq2 thq3 thq4 thq5 thq6 thq7 thq8 thq9 thq10 thq11 thq12 thq13 thq14 thq15 sgq0 sgq1
+ en_bias en_clk rst cal_strobe
+ data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7
+ clk_250 clk_ref cal_hi vdd vss

* bias
xbias iref en_bias ib_ctle1 ib_ctle2 ib_pi_i ib_pi_q ib_ck_i ib_ck_q vdd vss bias_gen

* line input
xterm pad_p pad_n core_p core_n ctap_copy trim0 trim1 trim2 trim3 trim4 en_bias vdd vss rx_term
xctle core_p core_n din_p din_n ib_ctle1 ib_ctle2 en_bias vdd vss ctle

* termination calibration: replica against rext
xcal trim0 trim1 trim2 trim3 trim4 cal_strobe en_bias ctap_copy rext cal_hi vdd vss term_cal

* clocks
xclocking ck_i_p ck_i_n ck_q_p ck_q_n ib_ck_i ib_ck_q cki_p cki_n ckq_p ckq_n clk_ref vdd vss clocking
xpi cki_p cki_n ckq_p ckq_n
+ thi0 thi1 thi2 thi3 thi4 thi5 thi6 thi7 thi8 thi9 thi10 thi11 thi12 thi13 thi14 thi15 sgi0 sgi1
+ thq0 thq1 thq2 thq3 thq4 thq5 thq6 thq7 thq8 thq9 thq10 thq11 thq12 thq13 thq14 thq15 sgq0 sgq1
+ ib_pi_i ib_pi_q en_bias pii_p pii_n piq_p piq_n vdd vss phase_interp

* samplers and demux
xsampler din_p din_n pii_p pii_n piq_p piq_n en_clk d0 d1 e0 e1 cki ckq vdd vss sampler_bank
xdemux d0 d1 e0 e1 cki rst data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 clk_250 vdd vss demux

* Wire estimates between blocks, for about 150 um of route each at 0.2 fF/um;
* the clock nets come from clock_wires.
cw_din_p  din_p  vss 30f
cw_din_n  din_n  vss 30f
xwires    cki_p cki_n ckq_p ckq_n pii_p pii_n piq_p piq_n vss clock_wires
cw_core_p core_p vss 20f
cw_core_n core_n vss 20f

.ends rx_lane
