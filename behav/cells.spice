* ------------------------------------------------------------------------------
* cells.spice  Behavioural leaf stand-ins for lane bring-up
* ------------------------------------------------------------------------------

.subckt bias_gen iref en ibias_ctle1 ibias_ctle2 ibias_pi_i ibias_pi_q ibias_ck_i ibias_ck_q vdd vss
riref iref vss 30k
.ends bias_gen

.subckt strongarm_slicer in_p in_n clk out_p out_n vdd vss
cin_p in_p vss 8f
cin_n in_n vss 8f
.ends strongarm_slicer
