* ------------------------------------------------------------------------------
* clocking.spice  Bench clock receivers and the clk_ref divider
* ------------------------------------------------------------------------------

.subckt clocking ck_i_p ck_i_n ck_q_p ck_q_n ibias_ck_i ibias_ck_q
+ cki_p cki_n ckq_p ckq_n clk_ref vdd vss

* receivers
xrx_i ck_i_p ck_i_n cki_p cki_n ibias_ck_i vdd vss clk_receiver
xrx_q ck_q_p ck_q_n ckq_p ckq_n ibias_ck_q vdd vss clk_receiver

* clk_ref path
* The converter's enable and the divider's reset are tied off so that no idle
* control can stop clk_ref.
xconv cki_p cki_n vdd ck_ref ck_ref_b vdd vss cml_to_cmos
xdiv  ck_ref vss div2 div4 clk_ref vdd vss clk_div

.ends clocking
