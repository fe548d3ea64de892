* ------------------------------------------------------------------------------
* phase_interp.spice  Behavioural interpolator pair for lane bring-up
* ------------------------------------------------------------------------------

.subckt pi_behaviour i_p i_n q_p q_n g0 g1 g2 g3 g4 g5 out_p out_n vdd vss

* gray to binary
bb5 b5 vss v = u(v(g5) - 0.9)
bb4 b4 vss v = u(v(g4) - 0.9) + v(b5) - 2 * u(v(g4) - 0.9) * v(b5)
bb3 b3 vss v = u(v(g3) - 0.9) + v(b4) - 2 * u(v(g3) - 0.9) * v(b4)
bb2 b2 vss v = u(v(g2) - 0.9) + v(b3) - 2 * u(v(g2) - 0.9) * v(b3)
bb1 b1 vss v = u(v(g1) - 0.9) + v(b2) - 2 * u(v(g1) - 0.9) * v(b2)
bb0 b0 vss v = u(v(g0) - 0.9) + v(b1) - 2 * u(v(g0) - 0.9) * v(b1)

* weights and signs
bk k vss v = 8 * v(b3) + 4 * v(b2) + 2 * v(b1) + v(b0)
bwq wq vss v = v(b4) * (16 - v(k)) + (1 - v(b4)) * v(k)
bsi si vss v = 1 - 2 * (v(b5) + v(b4) - 2 * v(b5) * v(b4))
bsq sq vss v = 1 - 2 * v(b5)

* summed output
bsum sum vss v = ((16 - v(wq)) * v(si) * (v(i_p) - v(i_n)) + v(wq) * v(sq) * (v(q_p) - v(q_n))) / 16
rsum sum sumf 100
csum sumf vss 0.3p
bout_p out_p vss v = 1.35 + 0.3 * tanh(4 * v(sumf))
bout_n out_n vss v = 1.35 - 0.3 * tanh(4 * v(sumf))
.ends pi_behaviour

.subckt phase_interp cki_p cki_n ckq_p ckq_n gi0 gi1 gi2 gi3 gi4 gi5 gq0 gq1 gq2 gq3 gq4 gq5
+ ck_for_i ck_for_q ibias_i ibias_q en pii_p pii_n piq_p piq_n vdd vss
xslice_i cki_p cki_n ckq_p ckq_n gi0 gi1 gi2 gi3 gi4 gi5 pii_p pii_n vdd vss pi_behaviour
xslice_q cki_p cki_n ckq_p ckq_n gq0 gq1 gq2 gq3 gq4 gq5 piq_p piq_n vdd vss pi_behaviour
rib_i ibias_i vss 30k
rib_q ibias_q vss 30k
.ends phase_interp
