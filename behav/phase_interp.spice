* ------------------------------------------------------------------------------
* phase_interp.spice  Behavioural interpolator pair for lane bring-up
* ------------------------------------------------------------------------------

.subckt pi_behaviour i_p i_n q_p q_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s0 s1 out_p out_n vdd vss

* weights and signs
bwq wq vss v = u(v(t0) - 0.9) + u(v(t1) - 0.9) + u(v(t2) - 0.9) + u(v(t3) - 0.9) + u(v(t4) - 0.9) + u(v(t5) - 0.9) + u(v(t6) - 0.9) + u(v(t7) - 0.9) + u(v(t8) - 0.9) + u(v(t9) - 0.9) + u(v(t10) - 0.9) + u(v(t11) - 0.9) + u(v(t12) - 0.9) + u(v(t13) - 0.9) + u(v(t14) - 0.9) + u(v(t15) - 0.9)
bsi si vss v = 1 - 2 * u(v(s0) - 0.9)
bsq sq vss v = 1 - 2 * u(v(s1) - 0.9)

* summed output
bsum sum vss v = ((16 - v(wq)) * v(si) * (v(i_p) - v(i_n)) + v(wq) * v(sq) * (v(q_p) - v(q_n))) / 16
rsum sum sumf 100
csum sumf vss 0.3p
bout_p out_p vss v = 1.35 + 0.3 * tanh(4 * v(sumf))
bout_n out_n vss v = 1.35 - 0.3 * tanh(4 * v(sumf))
.ends pi_behaviour

.subckt phase_interp cki_p cki_n ckq_p ckq_n
+ thi0 thi1 thi2 thi3 thi4 thi5 thi6 thi7 thi8 thi9 thi10 thi11 thi12 thi13 thi14 thi15 sgi0 sgi1
+ thq0 thq1 thq2 thq3 thq4 thq5 thq6 thq7 thq8 thq9 thq10 thq11 thq12 thq13 thq14 thq15 sgq0 sgq1
+ ibias_i ibias_q en pii_p pii_n piq_p piq_n vdd vss
xslice_i cki_p cki_n ckq_p ckq_n thi0 thi1 thi2 thi3 thi4 thi5 thi6 thi7 thi8 thi9 thi10 thi11 thi12 thi13 thi14 thi15 sgi0 sgi1 pii_p pii_n vdd vss pi_behaviour
xslice_q cki_p cki_n ckq_p ckq_n thq0 thq1 thq2 thq3 thq4 thq5 thq6 thq7 thq8 thq9 thq10 thq11 thq12 thq13 thq14 thq15 sgq0 sgq1 piq_p piq_n vdd vss pi_behaviour
rib_i ibias_i vss 30k
rib_q ibias_q vss 30k
.ends phase_interp
