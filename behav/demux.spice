* ------------------------------------------------------------------------------
* demux.spice  Behavioural retiming and 1:4 demux for lane bring-up
* ------------------------------------------------------------------------------

.subckt demux d0 d1 e0 e1 cki rst data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 clk_250 vdd vss
asense [d0 d1 e0 e1 cki rst] [xd0 xd1 xe0 xe1 ck reset] sense

* retime on the I clock, then four-deep shift registers
ar_d0 xd0 ck null null sd0_0 nr0 flop
ar_d1 xd1 ck null null sd1_0 nr1 flop
ar_e0 xe0 ck null null se0_0 nr2 flop
ar_e1 xe1 ck null null se1_0 nr3 flop
as_d0_1 sd0_0 ck null null sd0_1 n10 flop
as_d0_2 sd0_1 ck null null sd0_2 n11 flop
as_d0_3 sd0_2 ck null null sd0_3 n12 flop
as_d1_1 sd1_0 ck null null sd1_1 n13 flop
as_d1_2 sd1_1 ck null null sd1_2 n14 flop
as_d1_3 sd1_2 ck null null sd1_3 n15 flop
as_e0_1 se0_0 ck null null se0_1 n16 flop
as_e0_2 se0_1 ck null null se0_2 n17 flop
as_e0_3 se0_2 ck null null se0_3 n18 flop
as_e1_1 se1_0 ck null null se1_1 n19 flop
as_e1_2 se1_1 ck null null se1_2 n20 flop
as_e1_3 se1_2 ck null null se1_3 n21 flop

* word clock and word register; the port clock rises two cycles after capture
adiv ck word divide
ao0 sd0_3 word null null w0 m0 flop
ao1 sd1_3 word null null w1 m1 flop
ao2 sd0_2 word null null w2 m2 flop
ao3 sd1_2 word null null w3 m3 flop
ao4 sd0_1 word null null w4 m4 flop
ao5 sd1_1 word null null w5 m5 flop
ao6 sd0_0 word null null w6 m6 flop
ao7 sd1_0 word null null w7 m7 flop
ap0 se0_3 word null null x0 k0 flop
ap1 se1_3 word null null x1 k1 flop
ap2 se0_2 word null null x2 k2 flop
ap3 se1_2 word null null x3 k3 flop
ap4 se0_1 word null null x4 k4 flop
ap5 se1_1 word null null x5 k5 flop
ap6 se0_0 word null null x6 k6 flop
ap7 se1_0 word null null x7 k7 flop
ainv word word_b invert
adrive [w0 w1 w2 w3 w4 w5 w6 w7 x0 x1 x2 x3 x4 x5 x6 x7 word_b]
+ [data0 data1 data2 data3 data4 data5 data6 data7 edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 clk_250] drive
.model sense adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=50p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model divide d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends demux
