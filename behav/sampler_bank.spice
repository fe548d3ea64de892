* ------------------------------------------------------------------------------
* sampler_bank.spice  Behavioural samplers for lane bring-up
* ------------------------------------------------------------------------------

.subckt sampler_bank din_p din_n pii_p pii_n piq_p piq_n en_clk d0 d1 e0 e1 cki ckq vdd vss

* slicer clocks
bck_d0 ck_d0 vss v = v(vdd) * (0.5 + 0.5 * tanh(20 * (v(pii_p) - v(pii_n))))
bck_d1 ck_d1 vss v = v(vdd) * (0.5 - 0.5 * tanh(20 * (v(pii_p) - v(pii_n))))
bck_e0 ck_e0 vss v = v(vdd) * (0.5 + 0.5 * tanh(20 * (v(piq_p) - v(piq_n))))
bck_e1 ck_e1 vss v = v(vdd) * (0.5 - 0.5 * tanh(20 * (v(piq_p) - v(piq_n))))
bcki cki vss v = v(ck_d0)
bckq ckq vss v = v(ck_e0)

* decisions
bsign sign vss v = 0.9 + 0.9 * tanh(500 * (v(din_p) - v(din_n)))
asense [sign ck_d0 ck_d1 ck_e0 ck_e1] [sign_d clk_d0 clk_d1 clk_e0 clk_e1] sense
aff_d0 sign_d clk_d0 null null q_d0 nq_d0 flop
aff_d1 sign_d clk_d1 null null q_d1 nq_d1 flop
aff_e0 sign_d clk_e0 null null q_e0 nq_e0 flop
aff_e1 sign_d clk_e1 null null q_e1 nq_e1 flop
adrive [q_d0 q_d1 q_e0 q_e1] [d0 d1 e0 e1] drive
.model sense adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=150p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends sampler_bank
