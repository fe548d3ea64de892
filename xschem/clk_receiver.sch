v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
clk_receiver.sch  Terminated CML buffer for a bench clock
--------------------------------------------------------------} -600 -760 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -560 0 0 {name=p1 lab=ck_p}
C {devices/ipin.sym} -600 -540 0 0 {name=p2 lab=ck_n}
C {devices/opin.sym} -600 -520 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -600 -500 0 0 {name=p4 lab=out_n}
C {devices/iopin.sym} -600 -480 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -600 -460 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 -440 0 0 {name=p7 lab=vss}
T {Termination} -520 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} -480 -100 0 0 {name=R1 L=2.24 model=res_high_po_5p73 spiceprefix=X mult=1}
T {one of four 200 ohm segments in parallel for 50 ohm,
wide so the heads stay small} -500 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -480 -130 0 1 {name=l1 lab=ck_p}
C {devices/lab_pin.sym} -480 -70 0 1 {name=l2 lab=center}
C {devices/lab_pin.sym} -500 -100 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -420 -100 0 0 {name=R7 L=2.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -420 -130 0 1 {name=l41 lab=ck_p}
C {devices/lab_pin.sym} -420 -70 0 1 {name=l42 lab=center}
C {devices/lab_pin.sym} -440 -100 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -360 -100 0 0 {name=R8 L=2.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -360 -130 0 1 {name=l44 lab=ck_p}
C {devices/lab_pin.sym} -360 -70 0 1 {name=l45 lab=center}
C {devices/lab_pin.sym} -380 -100 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -300 -100 0 0 {name=R9 L=2.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -130 0 1 {name=l47 lab=ck_p}
C {devices/lab_pin.sym} -300 -70 0 1 {name=l48 lab=center}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -480 100 0 0 {name=R2 L=2.24 model=res_high_po_5p73 spiceprefix=X mult=1}
T {as R1, R7, R8 and R9} -500 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -480 70 0 1 {name=l4 lab=ck_n}
C {devices/lab_pin.sym} -480 130 0 1 {name=l5 lab=center}
C {devices/lab_pin.sym} -500 100 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -420 100 0 0 {name=R10 L=2.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -420 70 0 1 {name=l50 lab=ck_n}
C {devices/lab_pin.sym} -420 130 0 1 {name=l51 lab=center}
C {devices/lab_pin.sym} -440 100 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -360 100 0 0 {name=R11 L=2.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -360 70 0 1 {name=l53 lab=ck_n}
C {devices/lab_pin.sym} -360 130 0 1 {name=l54 lab=center}
C {devices/lab_pin.sym} -380 100 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -300 100 0 0 {name=R12 L=2.24 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 70 0 1 {name=l56 lab=ck_n}
C {devices/lab_pin.sym} -300 130 0 1 {name=l57 lab=center}
C {devices/lab_pin.sym} -320 100 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.8 pF, under 0.2 ohm at 1 GHz, so the floating centre stays quiet} -130 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -150 -30 0 1 {name=l7 lab=center}
C {devices/lab_pin.sym} -150 30 0 1 {name=l8 lab=vss}
T {Loads} 60 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -500 0 0 {name=R3 L=2.8 model=res_high_po_1p41 spiceprefix=X mult=1}
T {900 ohm carries the whole tail and sets the output common mode near 1.35 V} 220 -510 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -530 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 200 -470 0 1 {name=l10 lab=top}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 -350 0 0 {name=R4 L=3.24 model=res_high_po_1p41 spiceprefix=X mult=1}
T {1 kohm, about 0.6 Vppd at a 310 uA tail} 120 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -380 0 1 {name=l12 lab=top}
C {devices/lab_pin.sym} 100 -320 0 1 {name=l13 lab=out_n}
C {devices/lab_pin.sym} 80 -350 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -350 0 0 {name=R5 L=3.24 model=res_high_po_1p41 spiceprefix=X mult=1}
T {as R4} 320 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -380 0 1 {name=l15 lab=top}
C {devices/lab_pin.sym} 300 -320 0 1 {name=l16 lab=out_p}
C {devices/lab_pin.sym} 280 -350 0 0 {name=l17 lab=vss}
T {Input pair and tail} 60 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 -200 0 0 {name=M1 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=8 keeps the tail node above 0.4 V at a 1.3 V input} -100 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -230 0 1 {name=l18 lab=out_n}
C {devices/lab_pin.sym} 60 -200 0 0 {name=l19 lab=ck_p}
C {devices/lab_pin.sym} 100 -170 0 1 {name=l20 lab=tail}
C {devices/lab_pin.sym} 100 -200 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 -200 0 0 {name=M2 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M1} 320 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l22 lab=out_p}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l23 lab=ck_n}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l24 lab=tail}
C {devices/lab_pin.sym} 300 -200 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 -50 0 0 {name=M3 W=6 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 copies of M4, 310 uA from 39 uA in the diode} 220 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -80 0 1 {name=l26 lab=tail}
C {devices/lab_pin.sym} 160 -50 0 0 {name=l27 lab=ibias}
C {devices/lab_pin.sym} 200 -20 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M4 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bias diode, L=0.5 for matching, near 0.77 V with ibias and R6} -200 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l30 lab=ibias}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l31 lab=ibias}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l33 lab=vss}
C {devices/capa.sym} 450 -300 0 0 {name=C2 m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} 470 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 450 -330 0 1 {name=l34 lab=out_p}
C {devices/lab_pin.sym} 450 -270 0 1 {name=l35 lab=vss}
C {devices/capa.sym} 550 -300 0 0 {name=C3 m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} 570 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 550 -330 0 1 {name=l36 lab=out_n}
C {devices/lab_pin.sym} 550 -270 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 -250 0 0 {name=R6 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
T {51 kohm adds a vdd-tracking current to ibias. Its share of the tail
drop is a ratio of R6 to the loads, so the output common mode stays
within 1.2 to 1.5 V over the supply and resistor corners.} -80 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -100 -280 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} -100 -220 0 1 {name=l39 lab=ibias}
C {devices/lab_pin.sym} -120 -250 0 0 {name=l40 lab=vss}
