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

xck_n   cki   vss vss vdd vdd ck_n  sky130_fd_sc_hd__clkinv_4
xck_p   ck_n  vss vss vdd vdd ck_p  sky130_fd_sc_hd__clkinv_4

* ------------------------------------------------------------------------------
* Retiming staircase
* ------------------------------------------------------------------------------

* The first level of every demux_1to4 samples its stream on both edges of
* div2, about 300 ps after each rising and falling edge of cki at tt. E1
* changes about 350 ps before that and goes straight in. The other streams
* are moved into the same window by kit latches, each transparent while its
* input changes or opening only after it has settled, so no latch output
* moves on the edge that closes the next stage.

* D0 is held one extra period so that a word carries D0, E0, D1 and E1 of
* the same sample. The first latch follows D0 while cki is high, the second
* opens when cki falls and closes when it rises.
xd0_high   d0       ck_p  vss vss vdd vdd d0_high     sky130_fd_sc_hd__dlxtp_1
xd0_low    d0_high  ck_n  vss vss vdd vdd d0_retimed  sky130_fd_sc_hd__dlxtp_1

* E0 and D1, transparent while ck_p is low
xe0_low    e0       ck_p  vss vss vdd vdd e0_retimed  sky130_fd_sc_hd__dlxtn_1
xd1_low    d1       ck_p  vss vss vdd vdd d1_retimed  sky130_fd_sc_hd__dlxtn_1

* ------------------------------------------------------------------------------
* Divider and word clock
* ------------------------------------------------------------------------------

* The divider takes cki itself rather than ck_p. Its delay then places the
* div2 edges midway between the staircase outputs at every corner, where
* the extra 120 ps of ck_p would leave about 140 ps of hold at ss_cold.
xdiv       cki rst div2 div4 div8 vdd vss clk_div

* clk_250 is div4 inverted, so it rises 2 ns after the words change.
xclk_250   div4 vss vss vdd vdd clk_250 sky130_fd_sc_hd__clkinv_2

* ------------------------------------------------------------------------------
* Demultiplexers
* ------------------------------------------------------------------------------

xdemux_d0  d0_retimed ck_n div2 div4 data0 data2 data4 data6 vdd vss demux_1to4
xdemux_e0  e0_retimed ck_n div2 div4 edge0 edge2 edge4 edge6 vdd vss demux_1to4
xdemux_d1  d1_retimed ck_n div2 div4 data1 data3 data5 data7 vdd vss demux_1to4
xdemux_e1  e1         ck_n div2 div4 edge1 edge3 edge5 edge7 vdd vss demux_1to4

.ends demux
