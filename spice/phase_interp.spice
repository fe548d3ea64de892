* ------------------------------------------------------------------------------
* phase_interp.spice  Quadrature phase interpolator, I and Q slices
* ------------------------------------------------------------------------------

.subckt phase_interp cki_p cki_n ckq_p ckq_n gi0 gi1 gi2 gi3 gi4 gi5 gq0 gq1 gq2 gq3 gq4 gq5
+ ck_for_i ck_for_q ibias_i ibias_q en pii_p pii_n piq_p piq_n vdd vss

* I slice, code registered on the Q clock
xdec_i gi0 gi1 gi2 gi3 gi4 gi5 ck_for_i
+ ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7 ti8 ti9 ti10 ti11 ti12 ti13 ti14 ti15 si0 si1
+ vdd vss pi_decoder
xslice_i cki_p cki_n ckq_p ckq_n
+ ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7 ti8 ti9 ti10 ti11 ti12 ti13 ti14 ti15 si0 si1
+ ibias_i en pii_p pii_n vdd vss pi_slice

* Q slice, code registered on the I clock
xdec_q gq0 gq1 gq2 gq3 gq4 gq5 ck_for_q
+ tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15 sq0 sq1
+ vdd vss pi_decoder
xslice_q cki_p cki_n ckq_p ckq_n
+ tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15 sq0 sq1
+ ibias_q en piq_p piq_n vdd vss pi_slice

.ends phase_interp
