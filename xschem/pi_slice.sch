v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -1100 -860 1700 -860 {}
L 4 -1100 -780 1700 -780 {}
T {pi_slice.sch  Current-mode quadrature phase interpolator slice} -1100 -840 0 0 0.4 0.4 {}
C {devices/ipin.sym} -1000 -700 0 0 {name=p1 lab=i_p}
C {devices/ipin.sym} -1000 -680 0 0 {name=p2 lab=i_n}
C {devices/ipin.sym} -1000 -660 0 0 {name=p3 lab=q_p}
C {devices/ipin.sym} -1000 -640 0 0 {name=p4 lab=q_n}
C {devices/ipin.sym} -1000 -620 0 0 {name=p5 lab=therm0}
C {devices/ipin.sym} -1000 -600 0 0 {name=p6 lab=therm1}
C {devices/ipin.sym} -1000 -580 0 0 {name=p7 lab=therm2}
C {devices/ipin.sym} -1000 -560 0 0 {name=p8 lab=therm3}
C {devices/ipin.sym} -1000 -540 0 0 {name=p9 lab=therm4}
C {devices/ipin.sym} -1000 -520 0 0 {name=p10 lab=therm5}
C {devices/ipin.sym} -1000 -500 0 0 {name=p11 lab=therm6}
C {devices/ipin.sym} -1000 -480 0 0 {name=p12 lab=therm7}
C {devices/ipin.sym} -1000 -460 0 0 {name=p13 lab=therm8}
C {devices/ipin.sym} -1000 -440 0 0 {name=p14 lab=therm9}
C {devices/ipin.sym} -1000 -420 0 0 {name=p15 lab=therm10}
C {devices/ipin.sym} -1000 -400 0 0 {name=p16 lab=therm11}
C {devices/ipin.sym} -1000 -380 0 0 {name=p17 lab=therm12}
C {devices/ipin.sym} -1000 -360 0 0 {name=p18 lab=therm13}
C {devices/ipin.sym} -1000 -340 0 0 {name=p19 lab=therm14}
C {devices/ipin.sym} -1000 -320 0 0 {name=p20 lab=therm15}
C {devices/ipin.sym} -1000 -300 0 0 {name=p21 lab=quad0}
C {devices/ipin.sym} -1000 -280 0 0 {name=p22 lab=quad1}
C {devices/iopin.sym} -1000 -260 0 0 {name=p23 lab=ibias}
C {devices/ipin.sym} -1000 -240 0 0 {name=p24 lab=en}
C {devices/opin.sym} -1000 -220 0 0 {name=p25 lab=out_p}
C {devices/opin.sym} -1000 -200 0 0 {name=p26 lab=out_n}
C {devices/iopin.sym} -1000 -180 0 0 {name=p27 lab=vdd}
C {devices/iopin.sym} -1000 -160 0 0 {name=p28 lab=vss}

T {Bias and enable} -700 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -200 0 0 {name=MEN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2/0.15, drops a few mV at 20 uA} -560 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 -230 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -620 -200 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} -580 -170 0 1 {name=l3 lab=nb}
C {devices/lab_pin.sym} -580 -200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 0 0 0 {name=MB W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2/0.5 diode, long for mirror accuracy, Vgs near 0.7 V at 20 uA} -560 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 -30 0 1 {name=l5 lab=nb}
C {devices/lab_pin.sym} -620 0 0 0 {name=l6 lab=nb}
C {devices/lab_pin.sym} -580 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -580 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 200 0 0 {name=MOFF W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, only holds nb at vss when disabled} -560 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 170 0 1 {name=l9 lab=nb}
C {devices/lab_pin.sym} -620 200 0 0 {name=l10 lab=en_b}
C {devices/lab_pin.sym} -580 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -580 200 0 1 {name=l12 lab=vss}
C {sky130_stdcells/inv_1.sym} -600 360 0 0 {name=XENB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {inv_1, static} -620 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -640 360 0 0 {name=l13 lab=en}
C {devices/lab_pin.sym} -560 360 0 1 {name=l14 lab=en_b}

T {Input sign swap and shaping} -300 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -500 0 0 {name=MSS[3:0] W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4/0.15 PMOS, 1.2 V or more of drive at the CML common mode} -160 -580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -530 0 1 {name=l15 lab=q_n,q_p,i_n,i_p}
C {devices/lab_pin.sym} -220 -500 0 0 {name=l16 lab=quad1,quad1,quad0,quad0}
C {devices/lab_pin.sym} -180 -470 0 1 {name=l17 lab=aq_nx,aq_px,ai_nx,ai_px}
C {devices/lab_pin.sym} -180 -500 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=MSX[3:0] W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MSS, crossed} -160 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l19 lab=q_p,q_n,i_p,i_n}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l20 lab=quad1_b,quad1_b,quad0_b,quad0_b}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l21 lab=aq_nx,aq_px,ai_nx,ai_px}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l22 lab=vdd}
C {sky130_stdcells/inv_1.sym} -200 -120 0 0 {name=XQB[1:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {inv_1, four 4 um gates} -220 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -240 -120 0 0 {name=l23 lab=quad1,quad0}
C {devices/lab_pin.sym} -160 -120 0 1 {name=l24 lab=quad1_b,quad0_b}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 -500 0 0 {name=RF[3:0] L=0.8 model=res_high_po_0p69 spiceprefix=X mult=1}
T {about 0.9 kohm, with CF sets a 120 ps pole that rounds the input edges} 120 -580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -530 0 1 {name=l25 lab=aq_nx,aq_px,ai_nx,ai_px}
C {devices/lab_pin.sym} 100 -470 0 1 {name=l26 lab=aq_n,aq_p,ai_n,ai_p}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -300 0 0 {name=CF[3:0] W=6.9 L=6.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {100 fF, plus 30 fF of pair gates} 120 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -330 0 1 {name=l28 lab=aq_n,aq_p,ai_n,ai_p}
C {devices/lab_pin.sym} 100 -270 0 1 {name=l29 lab=vss}

T {Loads} 500 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -500 0 0 {name=RL[1:0] L=1.7 model=res_high_po_1p41 spiceprefix=X mult=1}
T {about 670 ohm, 1.2 mA puts the output common mode near 1.4 V} 620 -580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -530 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 600 -470 0 1 {name=l31 lab=out_n,out_p}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=CO[1:0] W=6.4 L=6.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {85 fF, with 45 fF of load and wire a 130 ps pole for linear interpolation} 620 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l33 lab=out_n,out_p}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l34 lab=vss}
C {devices/capa.sym} 900 -300 0 0 {name=CWO[1:0] m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} 920 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l35 lab=out_n,out_p}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l36 lab=vss}
C {devices/capa.sym} 900 -500 0 0 {name=CWI[3:0] m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} 920 -510 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -530 0 1 {name=l37 lab=q_n,q_p,i_n,i_p}
C {devices/lab_pin.sym} 900 -470 0 1 {name=l38 lab=vss}

T {Unit cells} -100 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MT[15:0] W=2 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four copies of MB, 80 uA a unit} 40 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l39 lab=tail[15:0]}
C {devices/lab_pin.sym} -20 600 0 0 {name=l40 lab=nb}
C {devices/lab_pin.sym} 20 630 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MSI[15:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/0.15, full gate drive, under 50 mV at 80 uA} 40 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 1 {name=l43 lab=si[15:0]}
C {devices/lab_pin.sym} -20 400 0 0 {name=l44 lab=therm_b[15:0]}
C {devices/lab_pin.sym} 20 430 0 1 {name=l45 lab=tail[15:0]}
C {devices/lab_pin.sym} 20 400 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MSQ[15:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MSI} 440 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 370 0 1 {name=l47 lab=sq[15:0]}
C {devices/lab_pin.sym} 380 400 0 0 {name=l48 lab=therm15,therm14,therm13,therm12,therm11,therm10,therm9,therm8,therm7,therm6,therm5,therm4,therm3,therm2,therm1,therm0}
C {devices/lab_pin.sym} 420 430 0 1 {name=l49 lab=tail[15:0]}
C {devices/lab_pin.sym} 420 400 0 1 {name=l50 lab=vss}
C {sky130_stdcells/inv_1.sym} 800 600 0 0 {name=XTB[15:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {inv_1, one 1 um gate} 780 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 600 0 0 {name=l51 lab=therm15,therm14,therm13,therm12,therm11,therm10,therm9,therm8,therm7,therm6,therm5,therm4,therm3,therm2,therm1,therm0}
C {devices/lab_pin.sym} 840 600 0 1 {name=l52 lab=therm_b[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MIP[15:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/0.15, overdrive near 0.25 V keeps the pair linear over the shaped input} 40 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l53 lab=out_n}
C {devices/lab_pin.sym} -20 200 0 0 {name=l54 lab=ai_p}
C {devices/lab_pin.sym} 20 230 0 1 {name=l55 lab=si[15:0]}
C {devices/lab_pin.sym} 20 200 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MIN[15:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MIP} 240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 170 0 1 {name=l57 lab=out_p}
C {devices/lab_pin.sym} 180 200 0 0 {name=l58 lab=ai_n}
C {devices/lab_pin.sym} 220 230 0 1 {name=l59 lab=si[15:0]}
C {devices/lab_pin.sym} 220 200 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MQP[15:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MIP} 440 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 170 0 1 {name=l61 lab=out_n}
C {devices/lab_pin.sym} 380 200 0 0 {name=l62 lab=aq_p}
C {devices/lab_pin.sym} 420 230 0 1 {name=l63 lab=sq[15:0]}
C {devices/lab_pin.sym} 420 200 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MQN[15:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MIP} 640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 1 {name=l65 lab=out_p}
C {devices/lab_pin.sym} 580 200 0 0 {name=l66 lab=aq_n}
C {devices/lab_pin.sym} 620 230 0 1 {name=l67 lab=sq[15:0]}
C {devices/lab_pin.sym} 620 200 0 1 {name=l68 lab=vss}
