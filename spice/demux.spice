* ------------------------------------------------------------------------------
* demux.spice  Retiming staircase, shared divider and four 1:4 demuxes
* ------------------------------------------------------------------------------

.subckt demux d0 d1 e0 e1 cki rst
+ data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7
+ clk_250 vdd vss

* ------------------------------------------------------------------------------
* Clock buffers
* ------------------------------------------------------------------------------

* The divider counts the falling edges of cki, so div2 and div4 change about
* half a period after the retimed data and each first-level latch closes near
* the middle of its bit.
xck_n   cki   vss vss vdd vdd ck_n  sky130_fd_sc_hd__clkinv_4
xck_p   ck_n  vss vss vdd vdd ck_p  sky130_fd_sc_hd__clkinv_4

* ------------------------------------------------------------------------------
* Retiming staircase
* ------------------------------------------------------------------------------

* Every stream ends in the input latch of its demux_1to4, transparent while
* cki is high, so all four leave on the same rising edge of cki. D0, E0 and
* D1 are brought to that latch here. D0 is held one extra period so that a
* word carries D0, E0, D1 and E1 of the same sample.

* D0, transparent while cki is high
xd0_set    d0         ck_p        vss vss vdd vdd d0_set_n    sky130_fd_sc_hd__nand2_1
xd0_reset  d0_set_n   ck_p        vss vss vdd vdd d0_reset_n  sky130_fd_sc_hd__nand2_1
xd0_q      d0_set_n   d0_high_n   vss vss vdd vdd d0_high     sky130_fd_sc_hd__nand2_1
xd0_qn     d0_reset_n d0_high     vss vss vdd vdd d0_high_n   sky130_fd_sc_hd__nand2_1

* The buffer keeps D0 clear of the rising edge of ck_p, which closes the next
* latch about 130 ps after cki while D0 follows cki by only the slicer delay.
xd0_delay  d0_high    vss vss vdd vdd d0_delayed  sky130_fd_sc_hd__buf_1

* D0 and E0, transparent while cki is low. These latches open on the edge
* that closes the demux input latches, so their gate-to-output delay plus one
* buffer is that latch's hold time. A kit latch and buf_1 give about 185 ps
* at ff_cold and still arrive 350 ps before the closing edge at ss_cold.
xd0_low    d0_delayed ck_p  vss vss vdd vdd d0_launched sky130_fd_sc_hd__dlxtn_1
xe0_low    e0         ck_p  vss vss vdd vdd e0_launched sky130_fd_sc_hd__dlxtn_1
xd0_hold   d0_launched vss vss vdd vdd d0_retimed   sky130_fd_sc_hd__buf_1
xe0_hold   e0_launched vss vss vdd vdd e0_retimed   sky130_fd_sc_hd__buf_1

* D1, transparent while cki is low
xd1_set    d1         ck_n        vss vss vdd vdd d1_set_n     sky130_fd_sc_hd__nand2_1
xd1_reset  d1_set_n   ck_n        vss vss vdd vdd d1_reset_n   sky130_fd_sc_hd__nand2_1
xd1_q      d1_set_n   d1_latched_n vss vss vdd vdd d1_latched  sky130_fd_sc_hd__nand2_1
xd1_qn     d1_reset_n d1_latched  vss vss vdd vdd d1_latched_n sky130_fd_sc_hd__nand2_1
xd1_hold   d1_latched vss vss vdd vdd d1_retimed   sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Divider and word clock
* ------------------------------------------------------------------------------

xdiv       ck_n rst div2 div4 div8 vdd vss clk_div

* clk_250 is div4 inverted, so it rises 2 ns after the words change.
xclk_250   div4 vss vss vdd vdd clk_250 sky130_fd_sc_hd__clkinv_2

* ------------------------------------------------------------------------------
* Demultiplexers
* ------------------------------------------------------------------------------

xdemux_d0  d0_retimed ck_p div2 div4 data0 data2 data4 data6 vdd vss demux_1to4
xdemux_e0  e0_retimed ck_p div2 div4 edge0 edge2 edge4 edge6 vdd vss demux_1to4
xdemux_d1  d1_retimed ck_p div2 div4 data1 data3 data5 data7 vdd vss demux_1to4
xdemux_e1  e1         ck_p div2 div4 edge1 edge3 edge5 edge7 vdd vss demux_1to4

.ends demux
