* ------------------------------------------------------------------------------
* clocking.spice  Behavioural clock receivers and clk_ref for lane bring-up
* ------------------------------------------------------------------------------

.subckt clocking ck_i_p ck_i_n ck_q_p ck_q_n ibias_ck_i ibias_ck_q cki_p cki_n ckq_p ckq_n clk_ref vdd vss
rterm_i ck_i_p ck_i_n 100
rterm_q ck_q_p ck_q_n 100
bi_p cki_p vss v = 1.35 + 0.25 * tanh(8 * (v(ck_i_p) - v(ck_i_n)))
bi_n cki_n vss v = 1.35 - 0.25 * tanh(8 * (v(ck_i_p) - v(ck_i_n)))
bq_p ckq_p vss v = 1.35 + 0.25 * tanh(8 * (v(ck_q_p) - v(ck_q_n)))
bq_n ckq_n vss v = 1.35 - 0.25 * tanh(8 * (v(ck_q_p) - v(ck_q_n)))
abridge [ck_i_p] [cki_digital] sense
afdiv cki_digital ref_digital divide
aout [ref_digital] [clk_ref] drive
rib_i ibias_ck_i vss 30k
rib_q ibias_ck_q vss 30k
.model sense adc_bridge(in_low=1.29 in_high=1.31 rise_delay=1p fall_delay=1p)
.model divide d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends clocking
