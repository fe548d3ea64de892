v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------------------
* pi_slice.sch  Current-mode interpolator slice, signs in the tails
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1400 -900 0 0 {name=p1 lab=i_p}
C {devices/ipin.sym} -1400 -880 0 0 {name=p2 lab=i_n}
C {devices/ipin.sym} -1400 -860 0 0 {name=p3 lab=q_p}
C {devices/ipin.sym} -1400 -840 0 0 {name=p4 lab=q_n}
C {devices/ipin.sym} -1400 -820 0 0 {name=p5 lab=therm0}
C {devices/ipin.sym} -1400 -800 0 0 {name=p6 lab=therm1}
C {devices/ipin.sym} -1400 -780 0 0 {name=p7 lab=therm2}
C {devices/ipin.sym} -1400 -760 0 0 {name=p8 lab=therm3}
C {devices/ipin.sym} -1400 -740 0 0 {name=p9 lab=therm4}
C {devices/ipin.sym} -1400 -720 0 0 {name=p10 lab=therm5}
C {devices/ipin.sym} -1400 -700 0 0 {name=p11 lab=therm6}
C {devices/ipin.sym} -1400 -680 0 0 {name=p12 lab=therm7}
C {devices/ipin.sym} -1400 -660 0 0 {name=p13 lab=therm8}
C {devices/ipin.sym} -1400 -640 0 0 {name=p14 lab=therm9}
C {devices/ipin.sym} -1400 -620 0 0 {name=p15 lab=therm10}
C {devices/ipin.sym} -1400 -600 0 0 {name=p16 lab=therm11}
C {devices/ipin.sym} -1400 -580 0 0 {name=p17 lab=therm12}
C {devices/ipin.sym} -1400 -560 0 0 {name=p18 lab=therm13}
C {devices/ipin.sym} -1400 -540 0 0 {name=p19 lab=therm14}
C {devices/ipin.sym} -1400 -520 0 0 {name=p20 lab=therm15}
C {devices/ipin.sym} -1400 -500 0 0 {name=p21 lab=sign0}
C {devices/ipin.sym} -1400 -480 0 0 {name=p22 lab=sign1}
C {devices/iopin.sym} -1400 -460 0 0 {name=p23 lab=ibias}
C {devices/ipin.sym} -1400 -440 0 0 {name=p24 lab=en}
C {devices/opin.sym} -1400 -420 0 0 {name=p25 lab=out_p}
C {devices/opin.sym} -1400 -400 0 0 {name=p26 lab=out_n}
C {devices/iopin.sym} -1400 -380 0 0 {name=p27 lab=vdd}
C {devices/iopin.sym} -1400 -360 0 0 {name=p28 lab=vss}
T {------------------ bias ------------------} -1100 -960 0 0 0.25 0.25 {}
T {The tail current is ibias plus a share from RB, whose current follows
vdd over a res_high_po. The bleed sources carry a copy of ibias alone.
The load drop is the unit current less the bleed current, so it rises
with vdd and falls at high resistance, which holds the output common
mode within 1.30 to 1.39 V over the corners.} -1100 -930 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -1000 -700 0 0 {name=XENB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -1040 -700 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} -960 -700 0 1 {name=l2 lab=en_b}
T {inv_1, static} -1040 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -560 0 0 {name=MBI W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -590 0 1 {name=l3 lab=ibias}
C {devices/lab_pin.sym} -1120 -560 0 0 {name=l4 lab=ibias}
C {devices/lab_pin.sym} -1080 -530 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} -1080 -560 0 1 {name=l6 lab=vss}
T {8/1 diode for the 20 uA ibias, long for matching
to MRI} -1040 -612 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -420 0 0 {name=MRI W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -450 0 1 {name=l7 lab=bleed_g}
C {devices/lab_pin.sym} -1120 -420 0 0 {name=l8 lab=ibias}
C {devices/lab_pin.sym} -1080 -390 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} -1080 -420 0 1 {name=l10 lab=vss}
T {two copies of MBI, 40 uA, so the PMOS gates
settle in a few ns} -1040 -472 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -280 0 0 {name=MIOFF W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -310 0 1 {name=l11 lab=ibias}
C {devices/lab_pin.sym} -1120 -280 0 0 {name=l12 lab=en_b}
C {devices/lab_pin.sym} -1080 -250 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} -1080 -280 0 1 {name=l14 lab=vss}
T {minimum, holds the ibias diode off} -1040 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -140 0 0 {name=MPOFF W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -170 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -1120 -140 0 0 {name=l16 lab=en}
C {devices/lab_pin.sym} -1080 -110 0 1 {name=l17 lab=bleed_g}
C {devices/lab_pin.sym} -1080 -140 0 1 {name=l18 lab=vdd}
T {minimum, lifts the PMOS gates to vdd when
disabled} -1040 -192 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 0 0 0 {name=MPD W=11.6 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -1120 0 0 0 {name=l20 lab=bleed_g}
C {devices/lab_pin.sym} -1080 30 0 1 {name=l21 lab=bleed_g}
C {devices/lab_pin.sym} -1080 0 0 1 {name=l22 lab=vdd}
T {11.6/0.5 diode at 40 uA, 0.25 V overdrive so the
bleed stays saturated 0.3 V below vdd} -1040 -52 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 140 0 0 {name=MPI W=5.8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 110 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} -1120 140 0 0 {name=l24 lab=bleed_g}
C {devices/lab_pin.sym} -1080 170 0 1 {name=l25 lab=nb}
C {devices/lab_pin.sym} -1080 140 0 1 {name=l26 lab=vdd}
T {half of MPD, puts 20 uA into the unit diode} -1040 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 280 0 0 {name=MPEN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 250 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} -1120 280 0 0 {name=l28 lab=en_b}
C {devices/lab_pin.sym} -1080 310 0 1 {name=l29 lab=rb_top}
C {devices/lab_pin.sym} -1080 280 0 1 {name=l30 lab=vdd}
T {2/0.15, a few mV at 80 uA, opens RB when
disabled} -1040 228 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1100 420 0 0 {name=RB L=13.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1100 390 0 1 {name=l31 lab=rb_top}
C {devices/lab_pin.sym} -1100 450 0 1 {name=l32 lab=nb}
C {devices/lab_pin.sym} -1120 420 0 0 {name=l33 lab=vss}
T {about 15 kohm, near 75 uA at tt, long so the
body dominates the heads} -1060 368 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 560 0 0 {name=MB W=32 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 530 0 1 {name=l34 lab=nb}
C {devices/lab_pin.sym} -1120 560 0 0 {name=l35 lab=nb}
C {devices/lab_pin.sym} -1080 590 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} -1080 560 0 1 {name=l37 lab=vss}
T {unit diode, same as MT} -1040 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 700 0 0 {name=MOFF W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 670 0 1 {name=l38 lab=nb}
C {devices/lab_pin.sym} -1120 700 0 0 {name=l39 lab=en_b}
C {devices/lab_pin.sym} -1080 730 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} -1080 700 0 1 {name=l41 lab=vss}
T {minimum, holds the unit gates off} -1040 660 0 0 0.2 0.2 {}
T {------------------ unit cells ------------------} -500 -960 0 0 0.25 0.25 {}
T {therm[j] high sends unit j to the Q tail (tq),
low to the I tail (ti).} -500 -942 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -700 0 0 {name=MT[15:0] W=32 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -730 0 1 {name=l42 lab=unit[15:0]}
C {devices/lab_pin.sym} -520 -700 0 0 {name=l43 lab=nb}
C {devices/lab_pin.sym} -480 -670 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} -480 -700 0 1 {name=l45 lab=vss}
T {32/1, about 85 uA a unit, Vdsat near 0.15 V for
the 0.3 V left at ss_cold} -440 -752 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -500 0 0 {name=MSI[15:0] W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -530 0 1 {name=l46 lab=ti}
C {devices/lab_pin.sym} -520 -500 0 0 {name=l47 lab=therm_b[15:0]}
C {devices/lab_pin.sym} -480 -470 0 1 {name=l48 lab=unit[15:0]}
C {devices/lab_pin.sym} -480 -500 0 1 {name=l49 lab=vss}
T {3/0.15, about 25 mV at 85 uA with full gate
drive} -440 -552 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -300 0 0 {name=MSQ[15:0] W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -330 0 1 {name=l50 lab=tq}
C {devices/lab_pin.sym} -520 -300 0 0 {name=l51 lab=therm15,therm14,therm13,therm12,therm11,therm10,therm9,therm8,therm7,therm6,therm5,therm4,therm3,therm2,therm1,therm0}
C {devices/lab_pin.sym} -480 -270 0 1 {name=l52 lab=unit[15:0]}
C {devices/lab_pin.sym} -480 -300 0 1 {name=l53 lab=vss}
T {as MSI} -440 -340 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -480 -120 0 0 {name=XTB[15:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -520 -120 0 0 {name=l54 lab=therm15,therm14,therm13,therm12,therm11,therm10,therm9,therm8,therm7,therm6,therm5,therm4,therm3,therm2,therm1,therm0}
C {devices/lab_pin.sym} -440 -120 0 1 {name=l55 lab=therm_b[15:0]}
T {inv_1, one 3 um gate} -520 -90 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 -120 0 0 {name=CWT[1:0] m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} -300 -150 0 1 {name=l56 lab=ti,tq}
C {devices/lab_pin.sym} -300 -90 0 1 {name=l57 lab=vss}
T {wire estimate, tail buses along the units} -280 -130 0 0 0.2 0.2 {}
T {------------------ quadrant signs
------------------} -500 28 0 0 0.25 0.25 {}
T {Each tail goes to the straight pair or its crossed copy, so the sign is
chosen in the current and no switch sits in the clock path. A sign only
changes while its tail carries no unit.} -500 70 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -480 220 0 0 {name=XSB[1:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -520 220 0 0 {name=l58 lab=sign1,sign0}
C {devices/lab_pin.sym} -440 220 0 1 {name=l59 lab=sign1_b,sign0_b}
T {inv_1, a 20 um switch and a 10 um dummy} -520 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 380 0 0 {name=MSP[1:0] W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 350 0 1 {name=l60 lab=tail_qp,tail_ip}
C {devices/lab_pin.sym} -520 380 0 0 {name=l61 lab=sign1_b,sign0_b}
C {devices/lab_pin.sym} -480 410 0 1 {name=l62 lab=tq,ti}
C {devices/lab_pin.sym} -480 380 0 1 {name=l63 lab=vss}
T {20/0.15, about 60 ohm, 80 mV at the full 1.4 mA,
small enough that its charge stays under 15 fC} -440 328 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 540 0 0 {name=MSN[1:0] W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 510 0 1 {name=l64 lab=tail_qn,tail_in}
C {devices/lab_pin.sym} -520 540 0 0 {name=l65 lab=sign1,sign0}
C {devices/lab_pin.sym} -480 570 0 1 {name=l66 lab=tq,ti}
C {devices/lab_pin.sym} -480 540 0 1 {name=l67 lab=vss}
T {as MSP} -440 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 700 0 0 {name=MDP[1:0] W=10.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 670 0 1 {name=l68 lab=tail_qp,tail_ip}
C {devices/lab_pin.sym} -520 700 0 0 {name=l69 lab=sign1,sign0}
C {devices/lab_pin.sym} -480 730 0 1 {name=l70 lab=tail_qp,tail_ip}
C {devices/lab_pin.sym} -480 700 0 1 {name=l71 lab=vss}
T {half of MSP, takes back the charge that MSP puts
on its tail as it turns off} -440 648 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 860 0 0 {name=MDN[1:0] W=10.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 830 0 1 {name=l72 lab=tail_qn,tail_in}
C {devices/lab_pin.sym} -520 860 0 0 {name=l73 lab=sign1_b,sign0_b}
C {devices/lab_pin.sym} -480 890 0 1 {name=l74 lab=tail_qn,tail_in}
C {devices/lab_pin.sym} -480 860 0 1 {name=l75 lab=vss}
T {as MDP, for MSN} -440 820 0 0 0.2 0.2 {}
T {------------------ input pairs
------------------} 100 -972 0 0 0.25 0.25 {}
T {The straight pairs drive out_n from the positive input, the crossed copies
out_p. The idle copy's gate and drain capacitance stays on, so the inputs
and outputs see the same load at every code.} 100 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -700 0 0 {name=MIP W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -730 0 1 {name=l76 lab=out_n}
C {devices/lab_pin.sym} 80 -700 0 0 {name=l77 lab=i_p}
C {devices/lab_pin.sym} 120 -670 0 1 {name=l78 lab=tail_ip}
C {devices/lab_pin.sym} 120 -700 0 1 {name=l79 lab=vss}
T {24/0.15, source near 0.38 V at ss_cold, and hard
switching from 0.6 Vppd} 160 -752 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -560 0 0 {name=MIN W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -590 0 1 {name=l80 lab=out_p}
C {devices/lab_pin.sym} 80 -560 0 0 {name=l81 lab=i_n}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l82 lab=tail_ip}
C {devices/lab_pin.sym} 120 -560 0 1 {name=l83 lab=vss}
T {as MIP} 160 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -420 0 0 {name=MIXP W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l84 lab=out_p}
C {devices/lab_pin.sym} 80 -420 0 0 {name=l85 lab=i_p}
C {devices/lab_pin.sym} 120 -390 0 1 {name=l86 lab=tail_in}
C {devices/lab_pin.sym} 120 -420 0 1 {name=l87 lab=vss}
T {as MIP, crossed} 160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -280 0 0 {name=MIXN W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -310 0 1 {name=l88 lab=out_n}
C {devices/lab_pin.sym} 80 -280 0 0 {name=l89 lab=i_n}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l90 lab=tail_in}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l91 lab=vss}
T {as MIP, crossed} 160 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -140 0 0 {name=MQP W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l92 lab=out_n}
C {devices/lab_pin.sym} 80 -140 0 0 {name=l93 lab=q_p}
C {devices/lab_pin.sym} 120 -110 0 1 {name=l94 lab=tail_qp}
C {devices/lab_pin.sym} 120 -140 0 1 {name=l95 lab=vss}
T {as MIP} 160 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MQN W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l96 lab=out_p}
C {devices/lab_pin.sym} 80 0 0 0 {name=l97 lab=q_n}
C {devices/lab_pin.sym} 120 30 0 1 {name=l98 lab=tail_qp}
C {devices/lab_pin.sym} 120 0 0 1 {name=l99 lab=vss}
T {as MIP} 160 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=MQXP W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 110 0 1 {name=l100 lab=out_p}
C {devices/lab_pin.sym} 80 140 0 0 {name=l101 lab=q_p}
C {devices/lab_pin.sym} 120 170 0 1 {name=l102 lab=tail_qn}
C {devices/lab_pin.sym} 120 140 0 1 {name=l103 lab=vss}
T {as MIP, crossed} 160 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 280 0 0 {name=MQXN W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 250 0 1 {name=l104 lab=out_n}
C {devices/lab_pin.sym} 80 280 0 0 {name=l105 lab=q_n}
C {devices/lab_pin.sym} 120 310 0 1 {name=l106 lab=tail_qn}
C {devices/lab_pin.sym} 120 280 0 1 {name=l107 lab=vss}
T {as MIP, crossed} 160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 440 0 0 {name=MK[3:0] W=3 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 410 0 1 {name=l108 lab=tail_qn,tail_qp,tail_in,tail_ip}
C {devices/lab_pin.sym} 80 440 0 0 {name=l109 lab=nb}
C {devices/lab_pin.sym} 120 470 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 120 440 0 1 {name=l111 lab=vss}
T {3/1, about 8 uA, keeps an idle pair's tail at
its working level. The straight and crossed
pairs draw the same, so it cancels at the output} 160 376 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 600 0 0 {name=CWI[3:0] m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 100 570 0 1 {name=l112 lab=q_n,q_p,i_n,i_p}
C {devices/lab_pin.sym} 100 630 0 1 {name=l113 lab=vss}
T {wire estimate} 120 590 0 0 0.2 0.2 {}
T {------------------ loads ------------------} 700 -960 0 0 0.25 0.25 {}
T {The outputs integrate the steered square currents. A pole near 300 ps
makes the crossings move evenly with the weights, and the crossing slope
is then set by the tail current over the output capacitance.} 700 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 700 -700 0 0 {name=RL[1:0] L=9.0 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -730 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 700 -670 0 1 {name=l115 lab=out_n,out_p}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l116 lab=vss}
T {about 1.28 kohm, 0.45 V drop at tt from 0.35 mA
net per side} 740 -752 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -540 0 0 {name=MPB[1:0] W=11.6 L=0.5 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 680 -540 0 0 {name=l118 lab=bleed_g}
C {devices/lab_pin.sym} 720 -510 0 1 {name=l119 lab=out_n,out_p}
C {devices/lab_pin.sym} 720 -540 0 1 {name=l120 lab=vdd}
T {8 copies of MPD, 0.32 mA each, lets RL be larger
for more swing} 760 -592 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -380 0 0 {name=CO[1:0] W=9.75 L=9.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -410 0 1 {name=l121 lab=out_n,out_p}
C {devices/lab_pin.sym} 700 -350 0 1 {name=l122 lab=vss}
T {9.75 um square, about 200 fF, with drains and
load a 300 ps pole} 740 -432 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 -240 0 0 {name=CWO[1:0] m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l123 lab=out_n,out_p}
C {devices/lab_pin.sym} 700 -210 0 1 {name=l124 lab=vss}
T {wire estimate} 720 -250 0 0 0.2 0.2 {}
