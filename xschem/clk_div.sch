v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------
clk_div.sch  Clock divider by 2, 4 and 8 with reset
-----------------------------------------------------------------} -200 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -600 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} -200 -570 0 0 {name=p2 lab=rst}
C {devices/opin.sym} -200 -540 0 0 {name=p3 lab=div2}
C {devices/opin.sym} -200 -510 0 0 {name=p4 lab=div4}
C {devices/opin.sym} -200 -480 0 0 {name=p5 lab=div8}
C {devices/iopin.sym} -200 -450 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -420 0 0 {name=p7 lab=vss}
T {------------------ TSPC toggle, ck / 2 ------------------} -40 -480 0 0 0.25 0.25 {}
T {The kit's timing tables put a kit flop at about 1 ns from clock to
Q_N plus setup at ss_cold, so the 1 GHz stage is a true single-phase
clocked flop with z fed back to its input. z is dynamic while ck is low.} -40 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset cuts the pull-up; 1.26 um
like the other two in the stack} 40 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=rst}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=a1}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three in series charge x well inside
the 500 ps low phase at ss_cold} 40 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=a1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=z}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=a2}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M3 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clock device nearest x, so a2 and
a1 do not share charge onto it} 40 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 lab=a2}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 lab=ck}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 lab=x}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {single device, 0.84 um
pulls x low in under 100 ps} 40 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 lab=z}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reset holds x low, so y stays
precharged and z is cleared} 40 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 70 0 1 {name=l17 lab=x}
C {devices/lab_pin.sym} -20 100 0 0 {name=l18 lab=rst}
C {devices/lab_pin.sym} 20 130 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharges y during ck low,
load is two gates only} 440 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l22 lab=ck}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l23 lab=y}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series pair discharges y early
in the high phase} 440 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l25 lab=y}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l26 lab=x}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l27 lab=nb}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same width as M7} 440 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l29 lab=nb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 420 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M9 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives z, the feedback gates
and the output inverter (about 5 fF)} 840 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l34 lab=y}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l35 lab=z}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M10 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series pair sized so z falls
about as fast as M9 lifts it} 840 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l37 lab=z}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l38 lab=ck}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l39 lab=nc}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M11 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same width as M10} 840 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l41 lab=nc}
C {devices/lab_pin.sym} 780 0 0 0 {name=l42 lab=y}
C {devices/lab_pin.sym} 820 30 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l44 lab=vss}
C {devices/capa.sym} 200 200 0 0 {name=C1 m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} 220 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 170 0 1 {name=l45 lab=ck}
C {devices/lab_pin.sym} 200 230 0 1 {name=l46 lab=vss}
T {------------------ Output buffers and slower stages ------------------} 1100 -480 0 0 0.25 0.25 {}
T {div4 toggles on the falling edge of div2 and div8 on the falling
edge of div4, so each kit flop has a whole input period to toggle.} 1100 -440 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 -360 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {reset polarity for the kit flops} 1260 -390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1160 -360 0 0 {name=l47 lab=rst}
C {devices/lab_pin.sym} 1240 -360 0 1 {name=l48 lab=rst_n}
C {sky130_stdcells/inv_1.sym} 1200 -200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {smallest load on the dynamic node z} 1160 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l49 lab=z}
C {devices/lab_pin.sym} 1240 -200 0 1 {name=l50 lab=div2_n}
C {sky130_stdcells/inv_4.sym} 1450 -200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {drives about 50 fF of latch gates and wire} 1410 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1410 -200 0 0 {name=l51 lab=div2_n}
C {devices/lab_pin.sym} 1490 -200 0 1 {name=l52 lab=div2}
C {sky130_stdcells/dfrbp_1.sym} 1300 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1210 -20 0 0 {name=l53 lab=div2_n}
C {devices/lab_pin.sym} 1210 0 0 0 {name=l54 lab=div4_n}
C {devices/lab_pin.sym} 1210 20 0 0 {name=l55 lab=rst_n}
C {devices/lab_pin.sym} 1390 -20 0 1 {name=l56 lab=div4_q}
C {devices/lab_pin.sym} 1390 0 0 1 {name=l57 lab=div4_n}
C {sky130_stdcells/inv_4.sym} 1550 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {drives about 100 fF of latch gates,
the word clock buffer and wire} 1510 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1510 0 0 0 {name=l58 lab=div4_n}
C {devices/lab_pin.sym} 1590 0 0 1 {name=l59 lab=div4}
C {sky130_stdcells/dfrbp_1.sym} 1300 200 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1210 180 0 0 {name=l60 lab=div4_n}
C {devices/lab_pin.sym} 1210 200 0 0 {name=l61 lab=div8_n}
C {devices/lab_pin.sym} 1210 220 0 0 {name=l62 lab=rst_n}
C {devices/lab_pin.sym} 1390 180 0 1 {name=l63 lab=div8_q}
C {devices/lab_pin.sym} 1390 200 0 1 {name=l64 lab=div8_n}
C {sky130_stdcells/inv_4.sym} 1550 200 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {same buffer as div4} 1510 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1510 200 0 0 {name=l65 lab=div8_n}
C {devices/lab_pin.sym} 1590 200 0 1 {name=l66 lab=div8}
C {devices/capa.sym} 1700 -200 0 0 {name=C2 m=1 value=10f footprint=1206 device="wire estimate"}
T {wire estimate} 1720 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 -230 0 1 {name=l67 lab=div2}
C {devices/lab_pin.sym} 1700 -170 0 1 {name=l68 lab=vss}
C {devices/capa.sym} 1700 0 0 0 {name=C3 m=1 value=10f footprint=1206 device="wire estimate"}
T {wire estimate} 1720 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l69 lab=div4}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l70 lab=vss}
C {devices/capa.sym} 1700 200 0 0 {name=C4 m=1 value=10f footprint=1206 device="wire estimate"}
T {wire estimate} 1720 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l71 lab=div8}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l72 lab=vss}
