v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------------------
* ctle_stage.sch  Degenerated NMOS pair with RC peaking
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -500 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -900 -480 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -900 -460 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -900 -440 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -900 -420 0 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -900 -400 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -900 -380 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -900 -360 0 0 {name=p8 lab=vss}
T {Output common mode is vdd less 1.5 mA per side into the 350 ohm loads.
Loaded by four clocked slicers, the ctle bench gives 1.26 V at tt, 1.12 V at
ss_hot, 1.16 V at ss_cold and 1.43 V at ff_cold, inside the slicers' 1.10 to
1.45 V. The supply and resistor corners use nearly all of that window, so a
larger drop across the loads needs a tail that tracks them.} -900 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -400 0 0 {name=R1 L=5.0 model=res_high_po_5p73 spiceprefix=X mult=1}
T {350 ohm drops 0.53 V at 1.5 mA, and the 5.73 um width keeps the current near 0.26 mA/um} 20 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l2 lab=out_p}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 -400 0 0 {name=R2 L=5.0 model=res_high_po_5p73 spiceprefix=X mult=1}
T {matches R1} 320 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -430 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 300 -370 0 1 {name=l5 lab=out_n}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1 W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {60 um gives gm/Id near 11 at 1.5 mA and puts the source at 0.32 V
from a 1.2 V input, which leaves the tail about 0.2 V at ss_cold} 40 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l7 lab=out_n}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l8 lab=in_p}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l9 lab=src_p}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M2 W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches M1} 340 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l11 lab=out_p}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l12 lab=in_n}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l13 lab=src_n}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 160 -60 0 0 {name=R3 L=3.5 model=res_high_po_2p85 spiceprefix=X mult=1}
T {527 ohm sets the DC gain near 0 dB per stage} 180 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 -90 0 1 {name=l15 lab=src_p}
C {devices/lab_pin.sym} 160 -30 0 1 {name=l16 lab=src_n}
C {devices/lab_pin.sym} 140 -60 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 460 -60 0 0 {name=R4 L=0.6 model=res_high_po_5p73 spiceprefix=X mult=1}
T {102 ohm each half limits the high-frequency
gain so the pole sits 2.5 times above the zero} 480 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 -90 0 1 {name=l18 lab=src_p}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l19 lab=deg_a}
C {devices/lab_pin.sym} 440 -60 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -60 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {2 x 0.83 pF with R3 to R5 puts the zero
near 130 MHz and the peak near 1.1 GHz} 580 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 -90 0 1 {name=l21 lab=deg_a}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l22 lab=deg_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -60 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {C1 and C2 are placed head to tail so that the bottom-plate
parasitic, which the model leaves out, loads both sides equally} 580 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 -90 0 1 {name=l23 lab=deg_b}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l24 lab=deg_a}
C {sky130_fd_pr/res_high_po_5p73.sym} 760 -60 0 0 {name=R5 L=0.6 model=res_high_po_5p73 spiceprefix=X mult=1}
T {matches R4} 780 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 -90 0 1 {name=l25 lab=deg_b}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l26 lab=src_n}
C {devices/lab_pin.sym} 740 -60 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M3 W=4 L=0.5 nf=1 mult=80 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {80 units of M5 for 1.5 mA. Five units over the ideal 75 make up
for DIBL, because the tail drain sits near 0.3 V against 0.75 V
on M5. Still saturated at 0.2 V, the ss_cold drain voltage} 40 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 70 0 1 {name=l28 lab=src_p}
C {devices/lab_pin.sym} -20 100 0 0 {name=l29 lab=tail_gate}
C {devices/lab_pin.sym} 20 130 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 W=4 L=0.5 nf=1 mult=80 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches M3} 340 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 70 0 1 {name=l32 lab=src_n}
C {devices/lab_pin.sym} 280 100 0 0 {name=l33 lab=tail_gate}
C {devices/lab_pin.sym} 320 130 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=M5 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror unit, 0.5 um long for output resistance} -260 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 70 0 1 {name=l36 lab=ibias}
C {devices/lab_pin.sym} -320 100 0 0 {name=l37 lab=ibias}
C {devices/lab_pin.sym} -280 130 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} -280 100 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gate line switch, carries no DC current} -260 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l40 lab=ibias}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l42 lab=tail_gate}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -500 -100 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PMOS half keeps the switch on when the NMOS body
effect is worst (0.81 V gate line at ss_cold)} -700 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -480 -70 0 1 {name=l44 lab=tail_gate}
C {devices/lab_pin.sym} -520 -100 0 0 {name=l45 lab=en_b}
C {devices/lab_pin.sym} -480 -130 0 1 {name=l46 lab=ibias}
C {devices/lab_pin.sym} -480 -100 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 100 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the tail gates at vss in idle while M5 stays
on, so ibias never floats up toward vdd} -700 150 0 0 0.2 0.2 {}
T {Wake-up after en rises takes about 130 ns at tt, because the 20 uA must
recharge about 3 pF of tail gate after charge sharing pulls ibias near vss.
The sequencer must allow for it before the slicers are used.} -700 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -480 70 0 1 {name=l48 lab=tail_gate}
C {devices/lab_pin.sym} -520 100 0 0 {name=l49 lab=en_b}
C {devices/lab_pin.sym} -480 130 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} -480 100 0 1 {name=l51 lab=vss}
C {sky130_stdcells/inv_1.sym} -700 -250 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {drives only two small gates} -740 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -740 -250 0 0 {name=l52 lab=en}
C {devices/lab_pin.sym} -660 -250 0 1 {name=l53 lab=en_b}
C {devices/capa.sym} 500 -400 0 0 {name=C3 m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} 520 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -430 0 1 {name=l54 lab=out_p}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l55 lab=vss}
C {devices/capa.sym} 640 -400 0 0 {name=C4 m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} 660 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 -430 0 1 {name=l56 lab=out_n}
C {devices/lab_pin.sym} 640 -370 0 1 {name=l57 lab=vss}
