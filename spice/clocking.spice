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

* dummy converter on the Q receiver
* It gives the Q receiver the same input load as the clk_ref converter gives
* the I receiver, so that the two clocks keep their quadrature. Its clock gate
* is held shut, so its outputs do not toggle.
xconv_dummy ckq_p ckq_n vss dummy_ref dummy_ref_b vdd vss cml_to_cmos

.ends clocking
