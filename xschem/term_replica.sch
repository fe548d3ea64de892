v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------
term_replica.sch  Replica of one termination leg, 32 times its resistance
----------------------------------------------------------} -600 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -600 -280 0 0 {name=p2 lab=ctap_copy}
C {devices/ipin.sym} -600 -260 0 0 {name=p3 lab=trim_b0}
C {devices/ipin.sym} -600 -240 0 0 {name=p4 lab=trim_b1}
C {devices/ipin.sym} -600 -220 0 0 {name=p5 lab=trim_b2}
C {devices/ipin.sym} -600 -200 0 0 {name=p6 lab=trim_b3}
C {devices/ipin.sym} -600 -180 0 0 {name=p7 lab=trim_b4}
C {devices/iopin.sym} -600 -160 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -600 -140 0 0 {name=p9 lab=vss}
T {Each branch of term_leg is copied as 32 of its own segments in series, so every branch keeps the leg's
head and body shares and the replica stays at 32 times the leg over the resistor corners and temperature.
The replica is 2.05 kohm at code 0, 1.59 kohm at code 15 and 1.28 kohm at code 31 at typical (50 ohm x 32 = 1.6 kohm).
A higher trim code (trim = NOT trim_b) lowers the resistance, as in the legs.
Switches are the leg's width over 32 at the same length, at the ctap_copy end with their n-well on ctap_copy,
which the level holds at the centre-tap voltage, so they see the legs' gate drive.
vdd is unused and kept for the port order of the leaf cells.} -600 -100 0 0 0.25 0.25 {}
T {Fixed part} -60 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 80 0 0 {name=R1[31:0] L=2.11 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 50 0 1 {name=l1 lab=top,f0[31:1]}
C {devices/lab_pin.sym} 0 110 0 1 {name=l2 lab=f0[31:1],ctap_copy}
C {devices/lab_pin.sym} -20 80 0 0 {name=l3 lab=vss}
T {32 of the leg's 5.73/2.11 segment in series, 6.16 kohm} 120 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 220 0 0 {name=R2[31:0] L=2.11 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 190 0 1 {name=l4 lab=top,f1[31:1]}
C {devices/lab_pin.sym} 0 250 0 1 {name=l5 lab=f1[31:1],ctap_copy}
C {devices/lab_pin.sym} -20 220 0 0 {name=l6 lab=vss}
T {as R1} 120 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 360 0 0 {name=R3[31:0] L=2.11 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 330 0 1 {name=l7 lab=top,f2[31:1]}
C {devices/lab_pin.sym} 0 390 0 1 {name=l8 lab=f2[31:1],ctap_copy}
C {devices/lab_pin.sym} -20 360 0 0 {name=l9 lab=vss}
T {as R1} 120 340 0 0 0.2 0.2 {}
T {Trim segment 0} 540 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 80 0 0 {name=R4[31:0] L=2.067 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 50 0 1 {name=l10 lab=top,t0[31:1]}
C {devices/lab_pin.sym} 600 110 0 1 {name=l11 lab=t0[31:1],seg0}
C {devices/lab_pin.sym} 580 80 0 0 {name=l12 lab=vss}
T {3024 ohm x 32, weight 1} 720 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 220 0 0 {name=M1 W=0.75 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 190 0 1 {name=l13 lab=ctap_copy}
C {devices/lab_pin.sym} 580 220 0 0 {name=l14 lab=trim_b0}
C {devices/lab_pin.sym} 620 250 0 1 {name=l15 lab=seg0}
C {devices/lab_pin.sym} 620 220 0 1 {name=l16 lab=ctap_copy}
T {24 um of the leg over 32, so 10 % of its segment as in the
leg} 720 200 0 0 0.2 0.2 {}
T {Trim segment 1} 1140 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 80 0 0 {name=R5[31:0] L=2.09 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 50 0 1 {name=l17 lab=top,t1[31:1]}
C {devices/lab_pin.sym} 1200 110 0 1 {name=l18 lab=t1[31:1],seg1}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l19 lab=vss}
T {1512 ohm x 32, weight 2} 1320 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 220 0 0 {name=M2 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l20 lab=ctap_copy}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l21 lab=trim_b1}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l22 lab=seg1}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l23 lab=ctap_copy}
T {48/32 um, as M1 per unit weight} 1320 200 0 0 0.2 0.2 {}
T {Trim segment 2} 1740 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 80 0 0 {name=R6[31:0] L=2.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 50 0 1 {name=l24 lab=top,t2[31:1]}
C {devices/lab_pin.sym} 1800 110 0 1 {name=l25 lab=t2[31:1],seg2}
C {devices/lab_pin.sym} 1780 80 0 0 {name=l26 lab=vss}
T {756 ohm x 32, weight 4} 1920 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=M3 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l27 lab=ctap_copy}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l28 lab=trim_b2}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l29 lab=seg2}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l30 lab=ctap_copy}
T {96/32 um, as M1 per unit weight} 1920 200 0 0 0.2 0.2 {}
T {Trim segment 3} 2340 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2400 80 0 0 {name=R7[31:0] L=2.058 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 50 0 1 {name=l31 lab=top,t3[31:1]}
C {devices/lab_pin.sym} 2400 110 0 1 {name=l32 lab=t3[31:1],seg3}
C {devices/lab_pin.sym} 2380 80 0 0 {name=l33 lab=vss}
T {378 ohm x 32, weight 8} 2520 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 220 0 0 {name=M4 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 190 0 1 {name=l34 lab=ctap_copy}
C {devices/lab_pin.sym} 2380 220 0 0 {name=l35 lab=trim_b3}
C {devices/lab_pin.sym} 2420 250 0 1 {name=l36 lab=seg3}
C {devices/lab_pin.sym} 2420 220 0 1 {name=l37 lab=ctap_copy}
T {192/32 um, as M1 per unit weight} 2520 200 0 0 0.2 0.2 {}
T {Trim segment 4} 2940 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 80 0 0 {name=R8[31:0] L=2.049 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 50 0 1 {name=l38 lab=top,t4[31:1]}
C {devices/lab_pin.sym} 3000 110 0 1 {name=l39 lab=t4[31:1],seg4}
C {devices/lab_pin.sym} 2980 80 0 0 {name=l40 lab=vss}
T {189 ohm x 32, weight 16} 3120 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 220 0 0 {name=M5 W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 190 0 1 {name=l41 lab=ctap_copy}
C {devices/lab_pin.sym} 2980 220 0 0 {name=l42 lab=trim_b4}
C {devices/lab_pin.sym} 3020 250 0 1 {name=l43 lab=seg4}
C {devices/lab_pin.sym} 3020 220 0 1 {name=l44 lab=ctap_copy}
T {384/32 um, as M1 per unit weight} 3120 200 0 0 0.2 0.2 {}
T {Wire estimate} -60 700 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 780 0 0 {name=C1 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 750 0 1 {name=l45 lab=top}
C {devices/lab_pin.sym} 0 810 0 1 {name=l46 lab=vss}
T {wire estimate, 32-segment strings to the top node} 120 760 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 900 0 0 {name=C2 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 870 0 1 {name=l47 lab=ctap_copy}
C {devices/lab_pin.sym} 0 930 0 1 {name=l48 lab=vss}
T {wire estimate, switch sources to the tap} 120 880 0 0 0.2 0.2 {}
