* ------------------------------------------------------------------------------
* phase_interp.spice  Quadrature phase interpolator, I and Q slices
* ------------------------------------------------------------------------------

* Both slices are wired alike to the same clocks. The logic drives the Q slice
* with code_i + 16, so its weights are the I slice's on rotated inputs.

.subckt phase_interp cki_p cki_n ckq_p ckq_n
+ thi0 thi1 thi2 thi3 thi4 thi5 thi6 thi7 thi8 thi9 thi10 thi11 thi12 thi13 thi14 thi15 sgi0 sgi1
+ thq0 thq1 thq2 thq3 thq4 thq5 thq6 thq7 thq8 thq9 thq10 thq11 thq12 thq13 thq14 thq15 sgq0 sgq1
+ ibias_i ibias_q en pii_p pii_n piq_p piq_n vdd vss

xslice_i cki_p cki_n ckq_p ckq_n
+ thi0 thi1 thi2 thi3 thi4 thi5 thi6 thi7 thi8 thi9 thi10 thi11 thi12 thi13 thi14 thi15 sgi0 sgi1
+ ibias_i en pii_p pii_n vdd vss pi_slice

xslice_q cki_p cki_n ckq_p ckq_n
+ thq0 thq1 thq2 thq3 thq4 thq5 thq6 thq7 thq8 thq9 thq10 thq11 thq12 thq13 thq14 thq15 sgq0 sgq1
+ ibias_q en piq_p piq_n vdd vss pi_slice

.ends phase_interp
