v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------
cml_to_cmos.sch  CML clock to gated CMOS clock
-----------------------------------------------------------------} -200 -960 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -800 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -200 -770 0 0 {name=p2 lab=in_n}
C {devices/ipin.sym} -200 -740 0 0 {name=p3 lab=en}
C {devices/opin.sym} -200 -710 0 0 {name=p4 lab=out}
C {devices/opin.sym} -200 -680 0 0 {name=p5 lab=outb}
C {devices/iopin.sym} -200 -650 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -620 0 0 {name=p7 lab=vss}
T {------------------ input pair ------------------} -360 -680 0 0 0.25 0.25 {}
T {The crossing of in_p and in_n is taken by a differential
pair, so the sampling instant no longer rests on the trip
point of single-ended inverters and their mismatch.} -360 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -300 -550 0 0 {name=R3 L=6.8 model=res_high_po_0p69 spiceprefix=X mult=1}
T {about 4 kohm, 0.8 V swing
per side at 200 uA} -460 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -580 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} -300 -520 0 0 {name=l93 lab=on}
C {devices/lab_pin.sym} -320 -550 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -100 -550 0 0 {name=R4 L=6.8 model=res_high_po_0p69 spiceprefix=X mult=1}
T {matches R3} -80 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -100 -580 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} -100 -520 0 1 {name=l96 lab=op}
C {devices/lab_pin.sym} -120 -550 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -400 0 0 {name=M15 W=4 L=0.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.2 um2 each, offset sigma of a few mV
against 6 mV/ps of differential slope} -470 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -430 0 1 {name=l98 lab=on}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l99 lab=in_p}
C {devices/lab_pin.sym} -280 -370 0 1 {name=l100 lab=tail}
C {devices/lab_pin.sym} -280 -400 0 1 {name=l101 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 -400 0 0 {name=M16 W=4 L=0.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches M15} -60 -390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 -430 0 1 {name=l102 lab=op}
C {devices/lab_pin.sym} -120 -400 0 0 {name=l103 lab=in_n}
C {devices/lab_pin.sym} -80 -370 0 1 {name=l104 lab=tail}
C {devices/lab_pin.sym} -80 -400 0 1 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -200 -250 0 0 {name=R5 L=2.2 model=res_high_po_0p69 spiceprefix=X mult=1}
T {about 1.7 kohm, 200 uA of tail current. The
steeper edge at xp and xn divides the gain
inverters' trip mismatch, which is largest at
ss_cold, where they run near threshold.} -180 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -200 -280 0 0 {name=l106 lab=tail}
C {devices/lab_pin.sym} -200 -220 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} -220 -250 0 0 {name=l108 lab=vss}
T {------------------ AC coupling ------------------} 40 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -600 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {about 55 fF, four times the
gain stage gate load} 20 -700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -630 0 0 {name=l1 lab=op}
C {devices/lab_pin.sym} 100 -570 0 0 {name=l2 lab=xp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -200 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {matches C1 so both pair
outputs see the same load} 20 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l3 lab=on}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l4 lab=xn}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -600 0 0 {name=R1 L=3.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {about 26 kohm, high-pass corner near
110 MHz, bias settles in a few ns} 140 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -630 0 1 {name=l5 lab=vrep}
C {devices/lab_pin.sym} 200 -570 0 1 {name=l6 lab=xp}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -200 0 0 {name=R2 L=3.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l8 lab=vrep}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l9 lab=xn}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l10 lab=vss}
T {------------------ trip-point replica ------------------} 40 -120 0 0 0.25 0.25 {}
T {The coupled nodes are biased from a shorted copy of the gain
stage, not from its own output, so no signal current flows in
R1 and R2 and the bias does not drift with the clock pattern.} 40 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M14 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 80 0 0 0 {name=l85 lab=vrep}
C {devices/lab_pin.sym} 120 30 0 1 {name=l86 lab=vrep}
C {devices/lab_pin.sym} 120 0 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=M13 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of M1 and M2, so its trip point follows
theirs; at half their size its mismatch added 40 %} 140 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 120 0 1 {name=l88 lab=vrep}
C {devices/lab_pin.sym} 80 150 0 0 {name=l89 lab=vrep}
C {devices/lab_pin.sym} 120 180 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 120 150 0 1 {name=l91 lab=vss}
T {------------------ gain stage ------------------} 260 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -650 0 0 {name=M2 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 280 -650 0 0 {name=l12 lab=xp}
C {devices/lab_pin.sym} 320 -620 0 1 {name=l13 lab=ap}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {biased at the replica trip point; its
trip mismatch sets most of the skew} 340 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l15 lab=ap}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l16 lab=xp}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=M4 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l20 lab=xn}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l21 lab=an}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of M1 and M2} 340 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l23 lab=an}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l24 lab=xn}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l26 lab=vss}
T {------------------ restoring stage ------------------} 460 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -650 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -680 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 480 -650 0 0 {name=l28 lab=ap}
C {devices/lab_pin.sym} 520 -620 0 1 {name=l29 lab=bp}
C {devices/lab_pin.sym} 520 -650 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -500 0 0 {name=M5 W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {PMOS at 3.3 times the NMOS offsets the
unequal rise and fall of the output gates.
The NMOS is 1.2 um because the steeper gain
stage edges left out high 15 ps too long
at ss_cold with 1 um. At 1.5 um the spacings
never settled in the sampler bench at ff_cold.} 540 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l31 lab=bp}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l32 lab=ap}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -250 0 0 {name=M8 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l36 lab=an}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l37 lab=bn}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M7 W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of M5 and M6} 540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l39 lab=bn}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l40 lab=an}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l42 lab=vss}
T {------------------ cross-coupled duty correction ------------------} 660 -760 0 0 0.25 0.25 {}
T {The keepers tie the two halves together, so a trip-point
error that moves one edge early in one half and late in
the other is averaged out at bp and bn.} 660 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -650 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -680 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 680 -650 0 0 {name=l44 lab=bp}
C {devices/lab_pin.sym} 720 -620 0 1 {name=l45 lab=bn}
C {devices/lab_pin.sym} 720 -650 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {well below M5 and M6, strong
enough to average the edges,
too weak to latch against them} 740 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l47 lab=bn}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l48 lab=bp}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -250 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l52 lab=bn}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l53 lab=bp}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of M9 and M10} 740 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l55 lab=bp}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l56 lab=bn}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l58 lab=vss}
T {------------------ glitch-free clock gate ------------------} 900 -760 0 0 0.25 0.25 {}
T {en passes a latch open while bp is high and then one open
while bp is low, so the gate input only moves early in the
low phase, even when en changes just before a rising edge.
nand2_2 and inv_4 keep the edge fast, which cuts their
share of the delay mismatch.} 900 -740 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxtp_1.sym} 1000 -600 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 910 -610 0 0 {name=l59 lab=en}
C {devices/lab_pin.sym} 910 -590 0 0 {name=l60 lab=bp}
C {devices/lab_pin.sym} 1090 -610 0 1 {name=l61 lab=en_sync}
C {sky130_stdcells/dlxtn_1.sym} 1000 -400 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 910 -410 0 0 {name=l62 lab=en_sync}
C {devices/lab_pin.sym} 910 -390 0 0 {name=l63 lab=bp}
C {devices/lab_pin.sym} 1090 -410 0 1 {name=l64 lab=en_gate}
T {outb is taken from out through one inverter and
lags it by one gate delay. A NOR-based outb had 75 ps
of duty error from its series PMOS.} 1200 -740 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 1300 -600 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1240 -620 0 0 {name=l66 lab=bp}
C {devices/lab_pin.sym} 1240 -580 0 0 {name=l67 lab=en_gate}
C {devices/lab_pin.sym} 1360 -600 0 1 {name=l68 lab=out_gated_b}
C {sky130_stdcells/inv_4.sym} 1500 -600 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 -600 0 0 {name=l69 lab=out_gated_b}
C {devices/lab_pin.sym} 1540 -600 0 1 {name=l70 lab=out}
C {sky130_stdcells/inv_2.sym} 1500 -400 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 -400 0 0 {name=l74 lab=out}
C {devices/lab_pin.sym} 1540 -400 0 1 {name=l75 lab=outb}
