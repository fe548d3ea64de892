* ------------------------------------------------------------------------------
* term_cal.spice  Termination calibration: replica, bias and comparator
* ------------------------------------------------------------------------------

.subckt term_cal trim0 trim1 trim2 trim3 trim4 strobe en ctap_copy rext cal_hi
+ vdd vss

* trim code to active-low switch drive
xinv0 trim0 vss vss vdd vdd trim_b0 sky130_fd_sc_hd__inv_1
xinv1 trim1 vss vss vdd vdd trim_b1 sky130_fd_sc_hd__inv_1
xinv2 trim2 vss vss vdd vdd trim_b2 sky130_fd_sc_hd__inv_1
xinv3 trim3 vss vss vdd vdd trim_b3 sky130_fd_sc_hd__inv_1
xinv4 trim4 vss vss vdd vdd trim_b4 sky130_fd_sc_hd__inv_1
xinv5 en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Reference current
* ------------------------------------------------------------------------------

* About 10 uA at tt from vdd less one NMOS threshold over 110 kohm of
* res_xhigh_po. Its value sets the size of the replica drop but not the
* comparison, because one current runs through both the replica and rext.
* Long diodes (2 um) for steady mirror ratios; enable devices at minimum.
xmref_on ref_top en_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xrref ref_top ngate vss sky130_fd_pr__res_xhigh_po_0p35 l=19 mult=1 m=1
xmref_diode ngate ngate vss vss sky130_fd_pr__nfet_01v8 l=2 w=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xmref_off ngate en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xmturn pgate ngate vss vss sky130_fd_pr__nfet_01v8 l=2 w=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xmsource_diode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=16 nf=2
+ ad=2.32 as=4.64 pd=9.16 ps=18.32 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
xmsource_off pgate en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* ------------------------------------------------------------------------------
* Replica current into the replica top, on through the tap to rext
* ------------------------------------------------------------------------------

* Twelve times the diode. With the top at 1.3 to 1.4 V the source runs at the
* edge of saturation and gives 90 uA at tt (0.14 V across 1.6 kohm), which is
* enough for the comparator and costs no accuracy.
xmsource top pgate vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=16 nf=2 m=12
+ ad=2.32 as=4.64 pd=9.16 ps=18.32 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0

* ------------------------------------------------------------------------------
* Tap copy: the replica's switch end follows ctap_copy
* ------------------------------------------------------------------------------

* A PMOS follower carries the replica current from the tap down to rext. Its
* gate comes from a diode-connected unit of the same 4/0.5 um finger whose
* source is ctap_copy, at about the follower's current density, so the two
* sources sit within 12 to 25 mV. ctap_copy, driven by the vcm_bias buffer
* with an 18 uA tail, supplies only the unit's 2 uA.
xmsink shift_gate ngate vss vss sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xmcopy_on copy_source en_b ctap_copy ctap_copy sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xmcopy shift_gate shift_gate copy_source copy_source sky130_fd_pr__pfet_01v8 l=0.5 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xmfollow rext shift_gate tap tap sky130_fd_pr__pfet_01v8 l=0.5 w=4 nf=1 m=60
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* The comparator draws charge from the tap at every strobe. Through the
* follower's gate capacitance this reaches shift_gate, which only the 2 uA
* unit holds, and would settle with 14 ns. The 2 pF MIM capacitor holds the
* gate still, so the tap settles with the follower's own 1/gm.
xcshift shift_gate vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mf=1 m=1

* Disabled, the copy is cut from ctap_copy and the follower gate and the tap
* go to vss, so that no node of the replica or the comparator inputs floats.
* The gate then starts below its working level, where the copy pulls it up
* with all the current the vcm_bias buffer gives. From vdd, the 2 uA sink
* took 3 us to bring it down.
xmshift_off shift_gate en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xmtap_off tap en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* ------------------------------------------------------------------------------
* Replica and comparator
* ------------------------------------------------------------------------------

xreplica top tap trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 vdd vss term_replica
xcomparator top tap rext vss strobe en cal_hi vdd vss cal_comparator

* wire estimates
cw_top  top  vss 20f
cw_tap  tap  vss 20f
cw_rext rext vss 50f

.ends term_cal
