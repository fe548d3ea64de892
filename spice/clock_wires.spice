* ------------------------------------------------------------------------------
* clock_wires.spice  Clock-net wire estimates between blocks
* ------------------------------------------------------------------------------

* About 150 um of route a net at 0.2 fF/um: the receivers' CML outputs to the
* interpolator (cki, ckq) and the interpolator's outputs to the sampler bank
* (pii, piq). The lane, its phase table and aperture decks, and the pi,
* pi_boundary and sampler benches all place this one cell, so the code the
* loop picks on the model is the code the transistors see.
.subckt clock_wires cki_p cki_n ckq_p ckq_n pii_p pii_n piq_p piq_n vss
cw_cki_p cki_p vss 30f
cw_cki_n cki_n vss 30f
cw_ckq_p ckq_p vss 30f
cw_ckq_n ckq_n vss 30f
cw_pii_p pii_p vss 30f
cw_pii_n pii_n vss 30f
cw_piq_p piq_p vss 30f
cw_piq_n piq_n vss 30f
.ends clock_wires
