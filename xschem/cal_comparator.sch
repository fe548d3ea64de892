v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------
cal_comparator.sch  Clocked differential-difference comparator
----------------------------------------------------------} -600 -460 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=rep_p}
C {devices/ipin.sym} -600 -280 0 0 {name=p2 lab=rep_n}
C {devices/ipin.sym} -600 -260 0 0 {name=p3 lab=ext_p}
C {devices/ipin.sym} -600 -240 0 0 {name=p4 lab=ext_n}
C {devices/ipin.sym} -600 -220 0 0 {name=p5 lab=clk}
C {devices/ipin.sym} -600 -200 0 0 {name=p6 lab=en}
C {devices/opin.sym} -600 -180 0 0 {name=p7 lab=out}
C {devices/iopin.sym} -600 -160 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -600 -140 0 0 {name=p9 lab=vss}
T {out is high when rep_p - rep_n exceeds ext_p - ext_n. The two drops meet only as charge on the inputs
x_p and x_n, so their common modes (1.2 V and 0 V) never reach a transistor pair.
While clk is low, x_p, x_n, g_p and g_n are held at vdd and the capacitor bottoms sit at rep_p and ext_n
(x_p side) and at rep_n and ext_p (x_n side). C11 and C12 then hold the output offset of stage 1.
When clk rises these nodes float, and one delay later every bottom moves to its other node, so x_p moves
by ext - rep and x_n by rep - ext. At the threshold they do not move at all, so the gate capacitance of
the pair adds no error. The latch fires when clk falls, after 16 ns of settling for a two-cycle strobe,
and the SR latch holds the decision. en low holds the sampling phase and turns the bias off.} -600 -100 0 0 0.25 0.25 {}
T {Clock phases} -60 0 0 0 0.3 0.3 {}
C {sky130_stdcells/and2_1.sym} 0 80 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 60 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} -60 100 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 60 80 0 1 {name=l3 lab=ck}
T {and2_1, en low holds the sampling phase} 120 60 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 200 0 0 {name=l4 lab=ck}
C {devices/lab_pin.sym} 40 200 0 1 {name=l5 lab=ck_d1}
T {delay cell, about 0.6 ns at tt} 120 180 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 320 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 320 0 0 {name=l6 lab=ck_d1}
C {devices/lab_pin.sym} 40 320 0 1 {name=l7 lab=ck_d2}
T {delay cell, about 0.6 ns at tt} 120 300 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 0 440 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 420 0 0 {name=l8 lab=ck}
C {devices/lab_pin.sym} -60 460 0 0 {name=l9 lab=ck_d2}
C {devices/lab_pin.sym} 60 440 0 1 {name=l10 lab=hold}
T {inputs float from the clk edge until the bottoms are back} 120 420 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 560 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 560 0 0 {name=l11 lab=ck_d1}
C {devices/lab_pin.sym} 40 560 0 1 {name=l12 lab=flip_b}
T {bottoms move one delay after the inputs float} 120 540 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 680 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 680 0 0 {name=l13 lab=flip_b}
C {devices/lab_pin.sym} 40 680 0 1 {name=l14 lab=flip}
C {sky130_stdcells/inv_2.sym} 0 800 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 800 0 0 {name=l15 lab=ck}
C {devices/lab_pin.sym} 40 800 0 1 {name=l16 lab=fire}
T {inv_2 for the tail and four precharge gates} 120 780 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 920 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 920 0 0 {name=l17 lab=en}
C {devices/lab_pin.sym} 40 920 0 1 {name=l18 lab=en_b}
T {Input reset} 740 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 80 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 50 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 780 80 0 0 {name=l20 lab=hold}
C {devices/lab_pin.sym} 820 110 0 1 {name=l21 lab=x_p}
C {devices/lab_pin.sym} 820 80 0 1 {name=l22 lab=vdd}
T {holds x_p at vdd while sampling; matched to M2 so that its
charge is common mode} 920 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 220 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 190 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 780 220 0 0 {name=l24 lab=hold}
C {devices/lab_pin.sym} 820 250 0 1 {name=l25 lab=x_n}
C {devices/lab_pin.sym} 820 220 0 1 {name=l26 lab=vdd}
T {as M1} 920 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 360 0 0 {name=C1 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 330 0 1 {name=l27 lab=x_p}
C {devices/lab_pin.sym} 800 390 0 1 {name=l28 lab=b1}
T {14x14 um MIM, about 0.39 pF; the top plate (c0) on the
floating input} 920 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 500 0 0 {name=C2 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 470 0 1 {name=l29 lab=x_p}
C {devices/lab_pin.sym} 800 530 0 1 {name=l30 lab=b2}
T {as C1} 920 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 640 0 0 {name=C3 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 610 0 1 {name=l31 lab=x_n}
C {devices/lab_pin.sym} 800 670 0 1 {name=l32 lab=b3}
T {as C1} 920 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 780 0 0 {name=C4 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 750 0 1 {name=l33 lab=x_n}
C {devices/lab_pin.sym} 800 810 0 1 {name=l34 lab=b4}
T {as C1} 920 760 0 0 0.2 0.2 {}
T {Bottom plates} 1540 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 80 0 0 {name=M3 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l35 lab=rep_p}
C {devices/lab_pin.sym} 1580 80 0 0 {name=l36 lab=flip}
C {devices/lab_pin.sym} 1620 110 0 1 {name=l37 lab=b1}
C {devices/lab_pin.sym} 1620 80 0 1 {name=l38 lab=vdd}
T {rep nodes sit near 1.2 V, so PMOS; 8 um keeps the bottom
within 0.3 ns of its source} 1720 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 220 0 0 {name=M4 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l39 lab=rep_n}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l40 lab=flip_b}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l41 lab=b1}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l42 lab=vdd}
T {as M3} 1720 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 360 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l43 lab=b2}
C {devices/lab_pin.sym} 1580 360 0 0 {name=l44 lab=flip_b}
C {devices/lab_pin.sym} 1620 390 0 1 {name=l45 lab=ext_n}
C {devices/lab_pin.sym} 1620 360 0 1 {name=l46 lab=vss}
T {ext nodes sit near 0 V, so NMOS, sized to switch with M3} 1720 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l47 lab=b2}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l48 lab=flip}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l49 lab=ext_p}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l50 lab=vss}
T {as M5} 1720 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 640 0 0 {name=M7 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 610 0 1 {name=l51 lab=rep_n}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l52 lab=flip}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l53 lab=b3}
C {devices/lab_pin.sym} 1620 640 0 1 {name=l54 lab=vdd}
T {as M3} 1720 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 780 0 0 {name=M8 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l55 lab=rep_p}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l56 lab=flip_b}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l57 lab=b3}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l58 lab=vdd}
T {as M3} 1720 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 920 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 890 0 1 {name=l59 lab=b4}
C {devices/lab_pin.sym} 1580 920 0 0 {name=l60 lab=flip_b}
C {devices/lab_pin.sym} 1620 950 0 1 {name=l61 lab=ext_p}
C {devices/lab_pin.sym} 1620 920 0 1 {name=l62 lab=vss}
T {as M5} 1720 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1060 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l63 lab=b4}
C {devices/lab_pin.sym} 1580 1060 0 0 {name=l64 lab=flip}
C {devices/lab_pin.sym} 1620 1090 0 1 {name=l65 lab=ext_n}
C {devices/lab_pin.sym} 1620 1060 0 1 {name=l66 lab=vss}
T {as M5} 1720 1040 0 0 0.2 0.2 {}
T {Preamplifier} 2340 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 80 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 50 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2380 80 0 0 {name=l68 lab=en_b}
C {devices/lab_pin.sym} 2420 110 0 1 {name=l69 lab=bias_top}
C {devices/lab_pin.sym} 2420 80 0 1 {name=l70 lab=vdd}
T {bias switch, off with en} 2520 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 220 0 0 {name=R1 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 190 0 1 {name=l71 lab=bias_top}
C {devices/lab_pin.sym} 2400 250 0 1 {name=l72 lab=nbias}
C {devices/lab_pin.sym} 2380 220 0 0 {name=l73 lab=vss}
T {about 200 kohm, 6 uA at tt} 2520 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 360 0 0 {name=M23 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l74 lab=nbias}
C {devices/lab_pin.sym} 2380 360 0 0 {name=l75 lab=nbias}
C {devices/lab_pin.sym} 2420 390 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 2420 360 0 1 {name=l77 lab=vss}
T {bias diode, long for the mirror ratios} 2520 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 1 {name=l78 lab=nbias}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l79 lab=en_b}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l81 lab=vss}
T {holds the tails off with en low} 2520 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 640 0 0 {name=M25 W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 610 0 1 {name=l82 lab=tail1}
C {devices/lab_pin.sym} 2380 640 0 0 {name=l83 lab=nbias}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 2420 640 0 1 {name=l85 lab=vss}
T {stage 1 tail, four times M23} 2520 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 780 0 0 {name=M26 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l86 lab=a_n}
C {devices/lab_pin.sym} 2380 780 0 0 {name=l87 lab=x_p}
C {devices/lab_pin.sym} 2420 810 0 1 {name=l88 lab=tail1}
C {devices/lab_pin.sym} 2420 780 0 1 {name=l89 lab=vss}
T {static pair, so no clocked charge reaches x_p and x_n; its
offset is stored on C11 and C12} 2520 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 920 0 0 {name=M27 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 890 0 1 {name=l90 lab=a_p}
C {devices/lab_pin.sym} 2380 920 0 0 {name=l91 lab=x_n}
C {devices/lab_pin.sym} 2420 950 0 1 {name=l92 lab=tail1}
C {devices/lab_pin.sym} 2420 920 0 1 {name=l93 lab=vss}
T {as M26} 2520 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 1060 0 0 {name=R2 L=5.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1030 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 2400 1090 0 1 {name=l95 lab=a_n}
C {devices/lab_pin.sym} 2380 1060 0 0 {name=l96 lab=vss}
T {about 30 kohm, a 0.35 V drop keeps the pair saturated with
its gates at vdd; gain near 8} 2520 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 1200 0 0 {name=R3 L=5.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1170 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 2400 1230 0 1 {name=l98 lab=a_p}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l99 lab=vss}
T {as R2} 2520 1180 0 0 0.2 0.2 {}
T {Offset storage and gain stages 2 and 3} 3140 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 80 0 0 {name=C11 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 50 0 1 {name=l100 lab=a_p}
C {devices/lab_pin.sym} 3200 110 0 1 {name=l101 lab=g_p}
T {about 0.4 pF against 0.1 pF of stage 2 gate; holds the
output of stage 1, offset included, from the sampling phase} 3320 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 220 0 0 {name=C12 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 190 0 1 {name=l102 lab=a_n}
C {devices/lab_pin.sym} 3200 250 0 1 {name=l103 lab=g_n}
T {as C11} 3320 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 360 0 0 {name=M34 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 330 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 3180 360 0 0 {name=l105 lab=hold}
C {devices/lab_pin.sym} 3220 390 0 1 {name=l106 lab=g_p}
C {devices/lab_pin.sym} 3220 360 0 1 {name=l107 lab=vdd}
T {resets g_p with x_p and x_n, so only the change of stage 1
passes on} 3320 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 500 0 0 {name=M35 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 470 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 3180 500 0 0 {name=l109 lab=hold}
C {devices/lab_pin.sym} 3220 530 0 1 {name=l110 lab=g_n}
C {devices/lab_pin.sym} 3220 500 0 1 {name=l111 lab=vdd}
T {as M34} 3320 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 640 0 0 {name=M28 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 610 0 1 {name=l112 lab=tail2}
C {devices/lab_pin.sym} 3180 640 0 0 {name=l113 lab=nbias}
C {devices/lab_pin.sym} 3220 670 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 3220 640 0 1 {name=l115 lab=vss}
T {stage 2 tail, twice M23} 3320 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 780 0 0 {name=M29 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 750 0 1 {name=l116 lab=c_n}
C {devices/lab_pin.sym} 3180 780 0 0 {name=l117 lab=g_p}
C {devices/lab_pin.sym} 3220 810 0 1 {name=l118 lab=tail2}
C {devices/lab_pin.sym} 3220 780 0 1 {name=l119 lab=vss}
T {16/1 um, its offset is divided by the gain of stage 1, about
8} 3320 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 920 0 0 {name=M30 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 890 0 1 {name=l120 lab=c_p}
C {devices/lab_pin.sym} 3180 920 0 0 {name=l121 lab=g_n}
C {devices/lab_pin.sym} 3220 950 0 1 {name=l122 lab=tail2}
C {devices/lab_pin.sym} 3220 920 0 1 {name=l123 lab=vss}
T {as M29} 3320 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3200 1060 0 0 {name=R4 L=10.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 1030 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 3200 1090 0 1 {name=l125 lab=c_n}
C {devices/lab_pin.sym} 3180 1060 0 0 {name=l126 lab=vss}
T {about 60 kohm at half the current of R2, same drop} 3320 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3200 1200 0 0 {name=R5 L=10.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 1170 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 3200 1230 0 1 {name=l128 lab=c_p}
C {devices/lab_pin.sym} 3180 1200 0 0 {name=l129 lab=vss}
T {as R4} 3320 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1340 0 0 {name=M31 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1310 0 1 {name=l130 lab=tail3}
C {devices/lab_pin.sym} 3180 1340 0 0 {name=l131 lab=nbias}
C {devices/lab_pin.sym} 3220 1370 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 3220 1340 0 1 {name=l133 lab=vss}
T {stage 3 tail, as M28} 3320 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1480 0 0 {name=M32 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1450 0 1 {name=l134 lab=e_n}
C {devices/lab_pin.sym} 3180 1480 0 0 {name=l135 lab=c_p}
C {devices/lab_pin.sym} 3220 1510 0 1 {name=l136 lab=tail3}
C {devices/lab_pin.sym} 3220 1480 0 1 {name=l137 lab=vss}
T {as M29} 3320 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1620 0 0 {name=M33 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1590 0 1 {name=l138 lab=e_p}
C {devices/lab_pin.sym} 3180 1620 0 0 {name=l139 lab=c_n}
C {devices/lab_pin.sym} 3220 1650 0 1 {name=l140 lab=tail3}
C {devices/lab_pin.sym} 3220 1620 0 1 {name=l141 lab=vss}
T {as M29} 3320 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3200 1760 0 0 {name=R6 L=10.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 1730 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 3200 1790 0 1 {name=l143 lab=e_n}
C {devices/lab_pin.sym} 3180 1760 0 0 {name=l144 lab=vss}
T {as R4} 3320 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3200 1900 0 0 {name=R7 L=10.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 1870 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 3200 1930 0 1 {name=l146 lab=e_p}
C {devices/lab_pin.sym} 3180 1900 0 0 {name=l147 lab=vss}
T {as R4} 3320 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 2040 0 0 {name=C13 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 2010 0 1 {name=l148 lab=e_p}
C {devices/lab_pin.sym} 3200 2070 0 1 {name=l149 lab=vss}
T {about 50 fF; the kick of the latch lands here as charge and
stays below 0.3 V} 3320 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 2180 0 0 {name=C14 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 2150 0 1 {name=l150 lab=e_n}
C {devices/lab_pin.sym} 3200 2210 0 1 {name=l151 lab=vss}
T {as C13} 3320 2160 0 0 0.2 0.2 {}
T {StrongARM latch} 3940 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 80 0 0 {name=M11 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 50 0 1 {name=l152 lab=tail}
C {devices/lab_pin.sym} 3980 80 0 0 {name=l153 lab=fire}
C {devices/lab_pin.sym} 4020 110 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 4020 80 0 1 {name=l155 lab=vss}
T {tail, on while clk is low} 4120 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 220 0 0 {name=M12 W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 190 0 1 {name=l156 lab=d_p}
C {devices/lab_pin.sym} 3980 220 0 0 {name=l157 lab=e_p}
C {devices/lab_pin.sym} 4020 250 0 1 {name=l158 lab=tail}
C {devices/lab_pin.sym} 4020 220 0 1 {name=l159 lab=vss}
T {latch pair; its offset and its kick meet three stages of
gain} 4120 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 360 0 0 {name=M13 W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 330 0 1 {name=l160 lab=d_n}
C {devices/lab_pin.sym} 3980 360 0 0 {name=l161 lab=e_n}
C {devices/lab_pin.sym} 4020 390 0 1 {name=l162 lab=tail}
C {devices/lab_pin.sym} 4020 360 0 1 {name=l163 lab=vss}
T {as M12} 4120 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 500 0 0 {name=M14 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 470 0 1 {name=l164 lab=o_p}
C {devices/lab_pin.sym} 3980 500 0 0 {name=l165 lab=o_n}
C {devices/lab_pin.sym} 4020 530 0 1 {name=l166 lab=d_p}
C {devices/lab_pin.sym} 4020 500 0 1 {name=l167 lab=vss}
T {cross-coupled pair} 4120 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 640 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 610 0 1 {name=l168 lab=o_n}
C {devices/lab_pin.sym} 3980 640 0 0 {name=l169 lab=o_p}
C {devices/lab_pin.sym} 4020 670 0 1 {name=l170 lab=d_n}
C {devices/lab_pin.sym} 4020 640 0 1 {name=l171 lab=vss}
T {as M14} 4120 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 780 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 750 0 1 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 3980 780 0 0 {name=l173 lab=o_n}
C {devices/lab_pin.sym} 4020 810 0 1 {name=l174 lab=o_p}
C {devices/lab_pin.sym} 4020 780 0 1 {name=l175 lab=vdd}
T {cross-coupled pair} 4120 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 920 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 890 0 1 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 3980 920 0 0 {name=l177 lab=o_p}
C {devices/lab_pin.sym} 4020 950 0 1 {name=l178 lab=o_n}
C {devices/lab_pin.sym} 4020 920 0 1 {name=l179 lab=vdd}
T {as M16} 4120 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1060 0 0 {name=M18 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1030 0 1 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 3980 1060 0 0 {name=l181 lab=fire}
C {devices/lab_pin.sym} 4020 1090 0 1 {name=l182 lab=o_p}
C {devices/lab_pin.sym} 4020 1060 0 1 {name=l183 lab=vdd}
T {precharge, 2/0.15 as in the slicer so that no decision is
remembered} 4120 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1200 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1170 0 1 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 3980 1200 0 0 {name=l185 lab=fire}
C {devices/lab_pin.sym} 4020 1230 0 1 {name=l186 lab=o_n}
C {devices/lab_pin.sym} 4020 1200 0 1 {name=l187 lab=vdd}
T {as M18} 4120 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1340 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1310 0 1 {name=l188 lab=vdd}
C {devices/lab_pin.sym} 3980 1340 0 0 {name=l189 lab=fire}
C {devices/lab_pin.sym} 4020 1370 0 1 {name=l190 lab=d_p}
C {devices/lab_pin.sym} 4020 1340 0 1 {name=l191 lab=vdd}
T {as M18} 4120 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1480 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1450 0 1 {name=l192 lab=vdd}
C {devices/lab_pin.sym} 3980 1480 0 0 {name=l193 lab=fire}
C {devices/lab_pin.sym} 4020 1510 0 1 {name=l194 lab=d_n}
C {devices/lab_pin.sym} 4020 1480 0 1 {name=l195 lab=vdd}
T {as M18} 4120 1460 0 0 0.2 0.2 {}
T {SR latch and output} 4740 0 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 4800 80 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 4740 60 0 0 {name=l196 lab=q_b}
C {devices/lab_pin.sym} 4740 100 0 0 {name=l197 lab=o_n}
C {devices/lab_pin.sym} 4860 80 0 1 {name=l198 lab=q}
T {o_n falls when rep exceeds ext and sets q; decision nodes on
pin B, the bottom device} 4920 60 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 4800 200 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 4740 180 0 0 {name=l199 lab=q}
C {devices/lab_pin.sym} 4740 220 0 0 {name=l200 lab=o_p}
C {devices/lab_pin.sym} 4860 200 0 1 {name=l201 lab=q_b}
T {as x8} 4920 180 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 4800 320 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 4760 320 0 0 {name=l202 lab=q}
C {devices/lab_pin.sym} 4840 320 0 1 {name=l203 lab=out}
T {buf_2 drives the route to the logic} 4920 300 0 0 0.2 0.2 {}
T {Wire estimates} 4740 600 0 0 0.3 0.3 {}
C {devices/capa.sym} 4800 680 0 0 {name=C5 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4800 650 0 1 {name=l204 lab=x_p}
C {devices/lab_pin.sym} 4800 710 0 1 {name=l205 lab=vss}
T {wire estimate, capacitors to the pair} 4920 660 0 0 0.2 0.2 {}
C {devices/capa.sym} 4800 800 0 0 {name=C6 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4800 770 0 1 {name=l206 lab=x_n}
C {devices/lab_pin.sym} 4800 830 0 1 {name=l207 lab=vss}
T {wire estimate} 4920 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 4800 920 0 0 {name=C7 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4800 890 0 1 {name=l208 lab=rep_p}
C {devices/lab_pin.sym} 4800 950 0 1 {name=l209 lab=vss}
T {wire estimate, route from the replica} 4920 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 4800 1040 0 0 {name=C8 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4800 1010 0 1 {name=l210 lab=rep_n}
C {devices/lab_pin.sym} 4800 1070 0 1 {name=l211 lab=vss}
T {wire estimate} 4920 1020 0 0 0.2 0.2 {}
C {devices/capa.sym} 4800 1160 0 0 {name=C9 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4800 1130 0 1 {name=l212 lab=ext_p}
C {devices/lab_pin.sym} 4800 1190 0 1 {name=l213 lab=vss}
T {wire estimate, route from the rext pad} 4920 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 4800 1280 0 0 {name=C10 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4800 1250 0 1 {name=l214 lab=out}
C {devices/lab_pin.sym} 4800 1310 0 1 {name=l215 lab=vss}
T {wire estimate} 4920 1260 0 0 0.2 0.2 {}
