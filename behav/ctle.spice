* ------------------------------------------------------------------------------
* ctle.spice  Behavioural two-stage CTLE for lane bring-up
* ------------------------------------------------------------------------------

* Each stage has its zero at 400 MHz, poles at 1.25 and 4 GHz and a DC gain of 0.6, so the
* pair peaks about 12 dB at 1 GHz.
.subckt ctle in_p in_n out_p out_n ibias1 ibias2 en vdd vss
rin_p in_p vss 1meg
rin_n in_n vss 1meg
acomp1 %vd(in_p in_n) %vd(mid_p mid_n) stage
rmid_p mid_p mid_cm 1k
rmid_n mid_n mid_cm 1k
vmid mid_cm vss 1.2
acomp2 %vd(mid_p mid_n) %vd(out_p out_n) stage
rout_p out_p out_cm 1k
rout_n out_n out_cm 1k
vout out_cm vss 1.2
rib1 ibias1 vss 30k
rib2 ibias2 vss 30k
.model stage s_xfer(gain=1.0 num_coeff=[2.387e-10 0.6] den_coeff=[5.066e-21 1.671e-10 1] denormalized_freq=1)
.ends ctle
