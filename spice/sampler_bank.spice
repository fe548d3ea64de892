* ------------------------------------------------------------------------------
* sampler_bank.spice  Four slicers with their CML clock converters
* ------------------------------------------------------------------------------

* Each slicer has its own converter, and D1 and E1 take the CML pair swapped.
* Every slicer then fires on the rising edge of an identical path, so the
* duty-cycle error of a converter or buffer cannot enter the data-to-edge
* spacings. The cost is two more converters, about 0.7 mA each, against a
* shared pair using out and outb.

.subckt sampler_bank din_p din_n pii_p pii_n piq_p piq_n en_clk d0 d1 e0 e1
+ cki ckq vdd vss

* ------------------------------------------------------------------------------
* CML to CMOS converters
* ------------------------------------------------------------------------------

xconv_d0 pii_p pii_n en_clk conv_d0 conv_d0_b vdd vss cml_to_cmos
xconv_d1 pii_n pii_p en_clk conv_d1 conv_d1_b vdd vss cml_to_cmos
xconv_e0 piq_p piq_n en_clk conv_e0 conv_e0_b vdd vss cml_to_cmos
xconv_e1 piq_n piq_p en_clk conv_e1 conv_e1_b vdd vss cml_to_cmos

* ------------------------------------------------------------------------------
* Slicer clock buffers
* ------------------------------------------------------------------------------

xbuf_d0_a conv_d0 vss vss vdd vdd ck_d0_b sky130_fd_sc_hd__inv_2
xbuf_d0_b ck_d0_b vss vss vdd vdd ck_d0   sky130_fd_sc_hd__inv_4
xbuf_d1_a conv_d1 vss vss vdd vdd ck_d1_b sky130_fd_sc_hd__inv_2
xbuf_d1_b ck_d1_b vss vss vdd vdd ck_d1   sky130_fd_sc_hd__inv_4
xbuf_e0_a conv_e0 vss vss vdd vdd ck_e0_b sky130_fd_sc_hd__inv_2
xbuf_e0_b ck_e0_b vss vss vdd vdd ck_e0   sky130_fd_sc_hd__inv_4
xbuf_e1_a conv_e1 vss vss vdd vdd ck_e1_b sky130_fd_sc_hd__inv_2
xbuf_e1_b ck_e1_b vss vss vdd vdd ck_e1   sky130_fd_sc_hd__inv_4

* ------------------------------------------------------------------------------
* Clock copies for the demux and the logic
* ------------------------------------------------------------------------------

xcopy_i conv_d0 vss vss vdd vdd cki sky130_fd_sc_hd__clkbuf_4
xcopy_q conv_e0 vss vss vdd vdd ckq sky130_fd_sc_hd__clkbuf_4

* Dummy inputs give D1 and E1 the same converter load as D0 and E0.
xdummy_d1 conv_d1 vss vss vdd vdd dummy_d1 sky130_fd_sc_hd__clkbuf_4
xdummy_e1 conv_e1 vss vss vdd vdd dummy_e1 sky130_fd_sc_hd__clkbuf_4

* ------------------------------------------------------------------------------
* Slicers
* ------------------------------------------------------------------------------

xslice_d0 din_p din_n ck_d0 d0 d0_b vdd vss strongarm_slicer
xslice_d1 din_p din_n ck_d1 d1 d1_b vdd vss strongarm_slicer
xslice_e0 din_p din_n ck_e0 e0 e0_b vdd vss strongarm_slicer
xslice_e1 din_p din_n ck_e1 e1 e1_b vdd vss strongarm_slicer

.ends sampler_bank
