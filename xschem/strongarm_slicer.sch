v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------
strongarm_slicer.sch  StrongARM latch with NAND SR latch
-----------------------------------------------------------------} -200 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -600 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -200 -570 0 0 {name=p2 lab=in_n}
C {devices/ipin.sym} -200 -540 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -200 -510 0 0 {name=p4 lab=out_p}
C {devices/opin.sym} -200 -480 0 0 {name=p5 lab=out_n}
C {devices/iopin.sym} -200 -450 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -420 0 0 {name=p7 lab=vss}
T {------------------ tail and input pair ------------------} 240 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail sets the regeneration current,
sized with the pair for clk-to-q} 440 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 420 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=M2 W=8 L=0.25 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 um2 of gate each, pair offset
sigma near 7 mV with the latch} 40 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l5 lab=fp}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l6 lab=in_p}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=M3 W=8 L=0.25 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches M2} 540 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l9 lab=fn}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l10 lab=in_n}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l12 lab=vss}
T {------------------ regenerative latch ------------------} 240 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M4 W=2 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {a quarter of the pair width, longer
than minimum to cut its share of offset} 40 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l13 lab=sn}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l14 lab=rn}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l15 lab=fp}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=M5 W=2 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches M4} 540 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l17 lab=rn}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l18 lab=sn}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l19 lab=fn}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -450 0 0 {name=M6 W=2 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same size as M4, it only
holds the winning side at vdd} 340 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l22 lab=rn}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l23 lab=sn}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -450 0 0 {name=M7 W=2 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches M6} 540 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -480 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l26 lab=sn}
C {devices/lab_pin.sym} 520 -420 0 1 {name=l27 lab=rn}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l28 lab=vdd}
T {------------------ precharge ------------------} 40 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -450 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1 left 16 mV of memory from the last
decision at ss_cold and 1.45 V common mode} -120 -500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 80 -450 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 120 -420 0 1 {name=l31 lab=sn}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -450 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches M8} 740 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -480 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l35 lab=rn}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -250 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {The pair drains are precharged as well, so no
charge from the last decision is left to pull
the next one.} -160 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l39 lab=fp}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -250 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches M10} 740 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l43 lab=fn}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l44 lab=vdd}
T {------------------ SR latch ------------------} 900 -560 0 0 0.25 0.25 {}
T {sn falls when in_p wins and sets out_p. The decision nodes
go to pin B, the bottom device of each stack, because pin A
loads them differently with the latch state and adds hysteresis.} 900 -540 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 1000 -450 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 940 -470 0 0 {name=l45 lab=out_n}
C {devices/lab_pin.sym} 940 -430 0 0 {name=l46 lab=sn}
C {devices/lab_pin.sym} 1060 -450 0 1 {name=l47 lab=out_p}
C {sky130_stdcells/nand2_2.sym} 1000 -250 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 940 -270 0 0 {name=l48 lab=out_p}
C {devices/lab_pin.sym} 940 -230 0 0 {name=l49 lab=rn}
C {devices/lab_pin.sym} 1060 -250 0 1 {name=l50 lab=out_n}
