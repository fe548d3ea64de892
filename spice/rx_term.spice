* ------------------------------------------------------------------------------
* rx_term.spice  Line input: pads, trimmed termination, centre tap
* ------------------------------------------------------------------------------

.subckt rx_term pad_p pad_n core_p core_n ctap_copy trim0 trim1 trim2 trim3 trim4
+ en vdd vss

* pads
xpad_p pad_p core_p vdd vss rx_pad
xpad_n pad_n core_n vdd vss rx_pad

* trim code to active-low switch drive
xinv0 trim0 vss vss vdd vdd trim_b0 sky130_fd_sc_hd__inv_1
xinv1 trim1 vss vss vdd vdd trim_b1 sky130_fd_sc_hd__inv_1
xinv2 trim2 vss vss vdd vdd trim_b2 sky130_fd_sc_hd__inv_1
xinv3 trim3 vss vss vdd vdd trim_b3 sky130_fd_sc_hd__inv_1
xinv4 trim4 vss vss vdd vdd trim_b4 sky130_fd_sc_hd__inv_1

* termination legs
xleg_p core_p ctap trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 vdd vss term_leg
xleg_n core_n ctap trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 vdd vss term_leg

* centre tap
xvcm ctap ctap_copy en vdd vss vcm_bias

.ends rx_term
