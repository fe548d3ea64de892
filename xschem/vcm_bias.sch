v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------
vcm_bias.sch  Centre-tap divider and buffered copy
----------------------------------------------------------} -600 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 -240 0 0 {name=p1 lab=ctap}
C {devices/opin.sym} -600 -220 0 0 {name=p2 lab=ctap_copy}
C {devices/ipin.sym} -600 -200 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -600 -180 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -160 0 0 {name=p5 lab=vss}
T {The divider stays on when en is low, so the termination keeps its common mode in idle.
Only the buffer is switched off, and ctap_copy is then pulled to vss.} -600 -120 0 0 0.25 0.25 {}

T {Divider and decoupling} -60 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 100 0 0 {name=R1 L=9.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 130 0 0 {name=l2 lab=ctap}
C {devices/lab_pin.sym} -20 100 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 220 0 0 {name=R2 L=9.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 190 0 0 {name=l4 lab=ctap}
C {devices/lab_pin.sym} 0 250 0 0 {name=l5 lab=divider_mid}
C {devices/lab_pin.sym} -20 220 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 340 0 0 {name=R3 L=9.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 310 0 0 {name=l7 lab=divider_mid}
C {devices/lab_pin.sym} 0 370 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} -20 340 0 0 {name=l9 lab=vss}
T {three equal 30 kohm units for exactly 2/3 vdd,
20 uA, 20 kohm source resistance} 20 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 220 0 0 {name=C1 model=cap_mim_m3_1 W=62 L=62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 190 0 0 {name=l10 lab=ctap}
C {devices/lab_pin.sym} 200 250 0 0 {name=l11 lab=vss}
T {7.9 pF, below 25 ohm of common-mode
impedance above 1 GHz} 220 260 0 0 0.2 0.2 {}

T {Enable and reference} 440 -20 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 520 40 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 480 40 0 0 {name=l12 lab=en}
C {devices/lab_pin.sym} 560 40 0 1 {name=l13 lab=en_b}
C {sky130_fd_pr/pfet_01v8.sym} 500 160 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 520 190 0 1 {name=l15 lab=reference_top}
C {devices/lab_pin.sym} 520 160 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 480 160 0 0 {name=l17 lab=en_b}
T {reference switch} 540 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 280 0 0 {name=R4 L=15 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 250 0 0 {name=l18 lab=reference_top}
C {devices/lab_pin.sym} 520 310 0 0 {name=l19 lab=nbias}
C {devices/lab_pin.sym} 500 280 0 0 {name=l20 lab=vss}
T {110 kohm sets about 9 uA} 540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l21 lab=nbias}
C {devices/lab_pin.sym} 480 400 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 520 430 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 520 400 0 1 {name=l24 lab=vss}
T {L=1 for a steady mirror ratio} 540 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=M3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l25 lab=nbias}
C {devices/lab_pin.sym} 680 400 0 0 {name=l26 lab=en_b}
C {devices/lab_pin.sym} 720 430 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 720 400 0 1 {name=l28 lab=vss}
T {holds the tail off in idle} 740 420 0 0 0.2 0.2 {}

T {Unity-gain buffer} 940 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M4 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 980 400 0 0 {name=l30 lab=nbias}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l32 lab=vss}
T {2 x M2, 18 uA tail} 1040 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=M5 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l33 lab=mirror}
C {devices/lab_pin.sym} 980 260 0 0 {name=l34 lab=ctap}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=M6 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l37 lab=ctap_copy}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l38 lab=ctap_copy}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l40 lab=vss}
T {input pair, L=0.5 against the
Vds step between its two drains} 1240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 120 0 0 {name=M7 W=16 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l42 lab=mirror}
C {devices/lab_pin.sym} 980 120 0 0 {name=l43 lab=mirror}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 120 0 0 {name=M8 W=16 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l46 lab=ctap_copy}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l47 lab=mirror}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l48 lab=vdd}
T {wide load lifts the mirror node toward
the output and cuts the systematic offset} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l49 lab=ctap_copy}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l50 lab=en_b}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l52 lab=vss}
T {output to vss in idle} 1440 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 400 0 0 {name=C2 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1600 370 0 1 {name=l53 lab=ctap_copy}
C {devices/lab_pin.sym} 1600 430 0 1 {name=l54 lab=vss}
T {wire estimate} 1620 390 0 0 0.2 0.2 {}
