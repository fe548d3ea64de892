v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------
bias_gen.sch  Reference mirror and six 20 uA bias outputs
----------------------------------------------------------} -600 -860 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 -660 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -600 -640 0 0 {name=p2 lab=en}
C {devices/opin.sym} -600 -620 0 0 {name=p3 lab=ibias_ctle1}
C {devices/opin.sym} -600 -600 0 0 {name=p4 lab=ibias_ctle2}
C {devices/opin.sym} -600 -580 0 0 {name=p5 lab=ibias_pi_i}
C {devices/opin.sym} -600 -560 0 0 {name=p6 lab=ibias_pi_q}
C {devices/opin.sym} -600 -540 0 0 {name=p7 lab=ibias_ck_i}
C {devices/opin.sym} -600 -520 0 0 {name=p8 lab=ibias_ck_q}
C {devices/iopin.sym} -600 -500 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -600 -480 0 0 {name=p10 lab=vss}
T {NMOS reference and sinks} -340 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=M1 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=2 for matching, W=8 for a low Vdsat in the sinks} -260 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 70 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -320 100 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} -280 130 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -280 100 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=M2 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of M1 for the cascode bias} -60 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 70 0 1 {name=l5 lab=cascode}
C {devices/lab_pin.sym} -120 100 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} -80 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -80 100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M3 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of M1 for the clock reference} 140 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 70 0 1 {name=l9 lab=mirror_clock}
C {devices/lab_pin.sym} 80 100 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 120 130 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 120 100 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of M1 for the switched reference} 340 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 70 0 1 {name=l13 lab=sink}
C {devices/lab_pin.sym} 280 100 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 320 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch, a few mV at 20 uA} 340 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l17 lab=mirror_switched}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 320 30 0 1 {name=l19 lab=sink}
C {devices/lab_pin.sym} 320 0 0 1 {name=l20 lab=vss}
T {Enable inverter} -340 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum length, drives four small gates} -260 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -330 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} -280 -270 0 1 {name=l23 lab=disable}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -150 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of M6} -260 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -180 0 1 {name=l25 lab=disable}
C {devices/lab_pin.sym} -320 -150 0 0 {name=l26 lab=en}
C {devices/lab_pin.sym} -280 -120 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} -280 -150 0 1 {name=l28 lab=vss}
T {Cascode bias and PMOS references} -140 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=M8 W=3 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {under a quarter of the mirror W/L, so the mirrors keep some Vds} -60 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l30 lab=cascode}
C {devices/lab_pin.sym} -80 -270 0 1 {name=l31 lab=cascode}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=M9 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as the output mirrors} 140 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l34 lab=mirror_clock}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l35 lab=clock_mid}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M10 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as the output cascodes} 140 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l37 lab=clock_mid}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l38 lab=cascode}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l39 lab=mirror_clock}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M11 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as the output mirrors} 340 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l42 lab=mirror_switched}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l43 lab=switched_mid}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M12 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as the output cascodes} 340 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l45 lab=switched_mid}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l46 lab=cascode}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l47 lab=mirror_switched}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pulls the switched mirror gates to vdd when en is low} 340 -520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l50 lab=en}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l51 lab=mirror_switched}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -500 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {0.2 pF holds the shared cascode gate while en toggles} -60 -520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -100 -530 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} -100 -470 0 1 {name=l54 lab=cascode}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -500 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {as C1, for the clock mirror gate} 140 -520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -530 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 100 -470 0 1 {name=l56 lab=mirror_clock}
T {Switched outputs} 460 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M14 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=1 for matching, W=16 because the PMOS threshold is near 1 V} 540 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l58 lab=mirror_switched}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l59 lab=ctle1_mid}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M15 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode, same size as the mirror} 540 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l61 lab=ctle1_mid}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l62 lab=cascode}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l63 lab=ibias_ctle1}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M16 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the block's diode at vss when off} 540 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l65 lab=ibias_ctle1}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l66 lab=disable}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l68 lab=vss}
C {devices/capa.sym} 600 -100 0 0 {name=C3 m=1 value=10f footprint=1206 device="wire estimate"}
T {wire estimate} 620 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l69 lab=ibias_ctle1}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M17 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M14} 740 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l72 lab=mirror_switched}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l73 lab=ctle2_mid}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M18 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M15} 740 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l75 lab=ctle2_mid}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l76 lab=cascode}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l77 lab=ibias_ctle2}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M16} 740 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l79 lab=ibias_ctle2}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l80 lab=disable}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l82 lab=vss}
C {devices/capa.sym} 800 -100 0 0 {name=C4 m=1 value=10f footprint=1206 device="wire estimate"}
T {wire estimate} 820 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l83 lab=ibias_ctle2}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M20 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M14} 940 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l86 lab=mirror_switched}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l87 lab=pi_i_mid}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M21 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M15} 940 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l89 lab=pi_i_mid}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l90 lab=cascode}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l91 lab=ibias_pi_i}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M22 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M16} 940 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l93 lab=ibias_pi_i}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l94 lab=disable}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l96 lab=vss}
C {devices/capa.sym} 1000 -100 0 0 {name=C5 m=1 value=10f footprint=1206 device="wire estimate"}
T {wire estimate} 1020 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -130 0 1 {name=l97 lab=ibias_pi_i}
C {devices/lab_pin.sym} 1000 -70 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=M23 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M14} 1140 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l100 lab=mirror_switched}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l101 lab=pi_q_mid}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M24 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M15} 1140 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l103 lab=pi_q_mid}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l104 lab=cascode}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l105 lab=ibias_pi_q}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=M25 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M16} 1140 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l107 lab=ibias_pi_q}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l108 lab=disable}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l110 lab=vss}
C {devices/capa.sym} 1200 -100 0 0 {name=C6 m=1 value=10f footprint=1206 device="wire estimate"}
T {wire estimate} 1220 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l111 lab=ibias_pi_q}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l112 lab=vss}
T {Clock outputs, never switched} 1260 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=M26 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M14, on the clock mirror gate} 1340 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l114 lab=mirror_clock}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l115 lab=ck_i_mid}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M27 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M15} 1340 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l117 lab=ck_i_mid}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l118 lab=cascode}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l119 lab=ibias_ck_i}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l120 lab=vdd}
C {devices/capa.sym} 1400 -100 0 0 {name=C7 m=1 value=10f footprint=1206 device="wire estimate"}
T {wire estimate} 1420 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -130 0 1 {name=l121 lab=ibias_ck_i}
C {devices/lab_pin.sym} 1400 -70 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M28 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M26} 1540 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l124 lab=mirror_clock}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l125 lab=ck_q_mid}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l126 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M29 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M15} 1540 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l127 lab=ck_q_mid}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l128 lab=cascode}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l129 lab=ibias_ck_q}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l130 lab=vdd}
C {devices/capa.sym} 1600 -100 0 0 {name=C8 m=1 value=10f footprint=1206 device="wire estimate"}
T {wire estimate} 1620 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -130 0 1 {name=l131 lab=ibias_ck_q}
C {devices/lab_pin.sym} 1600 -70 0 1 {name=l132 lab=vss}
