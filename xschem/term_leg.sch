v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------
term_leg.sch  One trimmed 50 ohm termination leg
----------------------------------------------------------} -600 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -600 -280 0 0 {name=p2 lab=ctap}
C {devices/ipin.sym} -600 -260 0 0 {name=p3 lab=trim_b0}
C {devices/ipin.sym} -600 -240 0 0 {name=p4 lab=trim_b1}
C {devices/ipin.sym} -600 -220 0 0 {name=p5 lab=trim_b2}
C {devices/ipin.sym} -600 -200 0 0 {name=p6 lab=trim_b3}
C {devices/ipin.sym} -600 -180 0 0 {name=p7 lab=trim_b4}
C {devices/iopin.sym} -600 -160 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -600 -140 0 0 {name=p9 lab=vss}
T {A higher trim code (trim = NOT trim_b) must lower the resistance. Segment K is on while trim_bK is low.
At typical the leg is 64 ohm at code 0, 50 ohm near code 15 and 40 ohm at code 31, in steps of at most 1.9%.
All resistors have nearly the same length and head share, so the binary weights hold at the resistor corners.
The switches sit at the centre-tap end with their n-well on ctap. Gate drive is then the common mode itself,
and the switch junctions hang on the decoupled tap. vdd is unused and kept for the lane port order.} -600 -100 0 0 0.25 0.25 {}

T {Fixed part} -60 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 200 0 0 {name=R1 L=2.11 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l1 lab=pad}
C {devices/lab_pin.sym} 0 230 0 0 {name=l2 lab=ctap}
C {devices/lab_pin.sym} -20 200 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 200 0 0 {name=R2 L=2.11 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 170 0 0 {name=l4 lab=pad}
C {devices/lab_pin.sym} 120 230 0 0 {name=l5 lab=ctap}
C {devices/lab_pin.sym} 100 200 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 240 200 0 0 {name=R3 L=2.11 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 170 0 0 {name=l7 lab=pad}
C {devices/lab_pin.sym} 240 230 0 0 {name=l8 lab=ctap}
C {devices/lab_pin.sym} 220 200 0 0 {name=l9 lab=vss}
T {three 192.6 ohm in parallel give 64.2 ohm at code 0.
L=2.11 puts the 58.8 ohm head at 31% of each, close to the trim segments} -40 260 0 0 0.2 0.2 {}

T {Trim segments} 380 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 200 0 0 {name=R4 L=2.067 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l10 lab=pad}
C {devices/lab_pin.sym} 400 230 0 0 {name=l11 lab=seg0}
C {devices/lab_pin.sym} 380 200 0 0 {name=l12 lab=vss}
T {3024 ohm, weight 1} 420 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 330 0 0 {name=M1 W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 300 0 1 {name=l13 lab=ctap}
C {devices/lab_pin.sym} 400 360 0 1 {name=l14 lab=seg0}
C {devices/lab_pin.sym} 400 330 0 1 {name=l15 lab=ctap}
C {devices/lab_pin.sym} 360 330 0 0 {name=l16 lab=trim_b0}
T {315 ohm on at Vgs = -1.2 V, 10% of its segment} 420 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p69.sym} 700 200 0 0 {name=R5 L=2.090 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 170 0 0 {name=l17 lab=pad}
C {devices/lab_pin.sym} 700 230 0 0 {name=l18 lab=seg1}
C {devices/lab_pin.sym} 680 200 0 0 {name=l19 lab=vss}
T {1512 ohm, weight 2} 720 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 330 0 0 {name=M2 W=48 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 300 0 1 {name=l20 lab=ctap}
C {devices/lab_pin.sym} 700 360 0 1 {name=l21 lab=seg1}
C {devices/lab_pin.sym} 700 330 0 1 {name=l22 lab=ctap}
C {devices/lab_pin.sym} 660 330 0 0 {name=l23 lab=trim_b1}
T {twice M1, keeps the 10% share} 720 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_1p41.sym} 1000 200 0 0 {name=R6 L=2.070 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l24 lab=pad}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l25 lab=seg2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l26 lab=vss}
T {756 ohm, weight 4} 1020 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 330 0 0 {name=M3 W=96 L=0.15 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 300 0 1 {name=l27 lab=ctap}
C {devices/lab_pin.sym} 1000 360 0 1 {name=l28 lab=seg2}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l29 lab=ctap}
C {devices/lab_pin.sym} 960 330 0 0 {name=l30 lab=trim_b2}
T {4 x M1} 1020 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_2p85.sym} 1300 200 0 0 {name=R7 L=2.058 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l31 lab=pad}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l32 lab=seg3}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l33 lab=vss}
T {378 ohm, weight 8} 1320 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 330 0 0 {name=M4 W=192 L=0.15 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l34 lab=ctap}
C {devices/lab_pin.sym} 1300 360 0 1 {name=l35 lab=seg3}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l36 lab=ctap}
C {devices/lab_pin.sym} 1260 330 0 0 {name=l37 lab=trim_b3}
T {8 x M1} 1320 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_5p73.sym} 1600 200 0 0 {name=R8 L=2.049 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l38 lab=pad}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l39 lab=seg4}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l40 lab=vss}
T {189 ohm, weight 16} 1620 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 330 0 0 {name=M5 W=384 L=0.15 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 300 0 1 {name=l41 lab=ctap}
C {devices/lab_pin.sym} 1600 360 0 1 {name=l42 lab=seg4}
C {devices/lab_pin.sym} 1600 330 0 1 {name=l43 lab=ctap}
C {devices/lab_pin.sym} 1560 330 0 0 {name=l44 lab=trim_b4}
T {16 x M1, 6 um fingers with the drains inside} 1620 380 0 0 0.2 0.2 {}

T {Wire estimate} -60 460 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 560 0 0 {name=C1 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 530 0 1 {name=l45 lab=pad}
C {devices/lab_pin.sym} 0 590 0 1 {name=l46 lab=vss}
T {wire estimate, pad bus to the leg} 20 550 0 0 0.2 0.2 {}
