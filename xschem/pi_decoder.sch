v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -1300 -960 2700 -960 {}
L 4 -1300 -880 2700 -880 {}
T {pi_decoder.sch  Gray code register and thermometer decoder} -1300 -940 0 0 0.4 0.4 {}
C {devices/ipin.sym} -1200 -800 0 0 {name=p1 lab=g0}
C {devices/ipin.sym} -1200 -780 0 0 {name=p2 lab=g1}
C {devices/ipin.sym} -1200 -760 0 0 {name=p3 lab=g2}
C {devices/ipin.sym} -1200 -740 0 0 {name=p4 lab=g3}
C {devices/ipin.sym} -1200 -720 0 0 {name=p5 lab=g4}
C {devices/ipin.sym} -1200 -700 0 0 {name=p6 lab=g5}
C {devices/ipin.sym} -1200 -680 0 0 {name=p7 lab=ck}
C {devices/opin.sym} -1200 -660 0 0 {name=p8 lab=therm0}
C {devices/opin.sym} -1200 -640 0 0 {name=p9 lab=therm1}
C {devices/opin.sym} -1200 -620 0 0 {name=p10 lab=therm2}
C {devices/opin.sym} -1200 -600 0 0 {name=p11 lab=therm3}
C {devices/opin.sym} -1200 -580 0 0 {name=p12 lab=therm4}
C {devices/opin.sym} -1200 -560 0 0 {name=p13 lab=therm5}
C {devices/opin.sym} -1200 -540 0 0 {name=p14 lab=therm6}
C {devices/opin.sym} -1200 -520 0 0 {name=p15 lab=therm7}
C {devices/opin.sym} -1200 -500 0 0 {name=p16 lab=therm8}
C {devices/opin.sym} -1200 -480 0 0 {name=p17 lab=therm9}
C {devices/opin.sym} -1200 -460 0 0 {name=p18 lab=therm10}
C {devices/opin.sym} -1200 -440 0 0 {name=p19 lab=therm11}
C {devices/opin.sym} -1200 -420 0 0 {name=p20 lab=therm12}
C {devices/opin.sym} -1200 -400 0 0 {name=p21 lab=therm13}
C {devices/opin.sym} -1200 -380 0 0 {name=p22 lab=therm14}
C {devices/opin.sym} -1200 -360 0 0 {name=p23 lab=therm15}
C {devices/opin.sym} -1200 -340 0 0 {name=p24 lab=quad0}
C {devices/opin.sym} -1200 -320 0 0 {name=p25 lab=quad1}
C {devices/iopin.sym} -1200 -300 0 0 {name=p26 lab=vdd}
C {devices/iopin.sym} -1200 -280 0 0 {name=p27 lab=vss}

L 4 -1000 -860 -300 -860 {}
T {Local clock} -1000 -850 0 0 0.3 0.3 {}
L 4 -1000 -815 -300 -815 {}
T {ckl lags ckb by one inverter. A new code needs at least three gates
from the register to the thermometer stage, which covers that skew
while the stage closes.} -1000 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 -680 0 0 {name=MCP1 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 -710 0 1 {name=lcp1s lab=vdd}
C {devices/lab_pin.sym} -920 -680 0 0 {name=lcp1g lab=ck}
C {devices/lab_pin.sym} -880 -650 0 1 {name=lcp1d lab=ckb}
C {devices/lab_pin.sym} -880 -680 0 1 {name=lcp1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -900 -560 0 0 {name=MCN1 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 -590 0 1 {name=lcn1d lab=ckb}
C {devices/lab_pin.sym} -920 -560 0 0 {name=lcn1g lab=ck}
C {devices/lab_pin.sym} -880 -530 0 1 {name=lcn1s lab=vss}
C {devices/lab_pin.sym} -880 -560 0 1 {name=lcn1b lab=vss}
T {6/3 for about 60 fF of
clocked gates and wire} -860 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -680 0 0 {name=MCP2 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -710 0 1 {name=lcp2s lab=vdd}
C {devices/lab_pin.sym} -620 -680 0 0 {name=lcp2g lab=ckb}
C {devices/lab_pin.sym} -580 -650 0 1 {name=lcp2d lab=ckl}
C {devices/lab_pin.sym} -580 -680 0 1 {name=lcp2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 -560 0 0 {name=MCN2 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -590 0 1 {name=lcn2d lab=ckl}
C {devices/lab_pin.sym} -620 -560 0 0 {name=lcn2g lab=ckb}
C {devices/lab_pin.sym} -580 -530 0 1 {name=lcn2s lab=vss}
C {devices/lab_pin.sym} -580 -560 0 1 {name=lcn2b lab=vss}
T {6/3, same load on ckl} -560 -620 0 0 0.2 0.2 {}
C {devices/capa.sym} -400 -620 0 0 {name=CWCK m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} -380 -630 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -400 -650 0 1 {name=lcw1 lab=ck}
C {devices/lab_pin.sym} -400 -590 0 1 {name=lcw2 lab=vss}
C {devices/capa.sym} -300 -620 0 0 {name=CWCB[1:0] m=1 value=10f footprint=1206 device="wire estimate"}
T {wire estimate, 22 columns} -280 -630 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -650 0 1 {name=lcw3 lab=ckb,ckl}
C {devices/lab_pin.sym} -300 -590 0 1 {name=lcw4 lab=vss}

L 4 -1000 -460 -100 -460 {}
T {Code register} -1000 -450 0 0 0.3 0.3 {}
L 4 -1000 -415 -100 -415 {}
T {Clocked-inverter master and slave. Both stages hold their node on gate
capacitance for half a period, so ck must run whenever the outputs are used.} -1000 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -300 0 0 {name=MFP1[5:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -330 0 1 {name=lfp1s lab=vdd}
C {devices/lab_pin.sym} -1020 -300 0 0 {name=lfp1g lab=g5,g4,g3,g2,g1,g0}
C {devices/lab_pin.sym} -980 -270 0 1 {name=lfp1d lab=fa[5:0]}
C {devices/lab_pin.sym} -980 -300 0 1 {name=lfp1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -200 0 0 {name=MFP2[5:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -230 0 1 {name=lfp2s lab=fa[5:0]}
C {devices/lab_pin.sym} -1020 -200 0 0 {name=lfp2g lab=ckl}
C {devices/lab_pin.sym} -980 -170 0 1 {name=lfp2d lab=mst[5:0]}
C {devices/lab_pin.sym} -980 -200 0 1 {name=lfp2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -100 0 0 {name=MFN2[5:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -130 0 1 {name=lfn2d lab=mst[5:0]}
C {devices/lab_pin.sym} -1020 -100 0 0 {name=lfn2g lab=ckb}
C {devices/lab_pin.sym} -980 -70 0 1 {name=lfn2s lab=fb[5:0]}
C {devices/lab_pin.sym} -980 -100 0 1 {name=lfn2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1000 0 0 0 {name=MFN1[5:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -30 0 1 {name=lfn1d lab=fb[5:0]}
C {devices/lab_pin.sym} -1020 0 0 0 {name=lfn1g lab=g5,g4,g3,g2,g1,g0}
C {devices/lab_pin.sym} -980 30 0 1 {name=lfn1s lab=vss}
C {devices/lab_pin.sym} -980 0 0 1 {name=lfn1b lab=vss}
T {master, 0.84/0.42 in two-high stacks,
one small gate of load} -960 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -300 0 0 {name=MFP3[5:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 -330 0 1 {name=lfp3s lab=vdd}
C {devices/lab_pin.sym} -720 -300 0 0 {name=lfp3g lab=mst[5:0]}
C {devices/lab_pin.sym} -680 -270 0 1 {name=lfp3d lab=fc[5:0]}
C {devices/lab_pin.sym} -680 -300 0 1 {name=lfp3b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -700 -200 0 0 {name=MFP4[5:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 -230 0 1 {name=lfp4s lab=fc[5:0]}
C {devices/lab_pin.sym} -720 -200 0 0 {name=lfp4g lab=ckb}
C {devices/lab_pin.sym} -680 -170 0 1 {name=lfp4d lab=slv[5:0]}
C {devices/lab_pin.sym} -680 -200 0 1 {name=lfp4b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -700 -100 0 0 {name=MFN4[5:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 -130 0 1 {name=lfn4d lab=slv[5:0]}
C {devices/lab_pin.sym} -720 -100 0 0 {name=lfn4g lab=ckl}
C {devices/lab_pin.sym} -680 -70 0 1 {name=lfn4s lab=fd[5:0]}
C {devices/lab_pin.sym} -680 -100 0 1 {name=lfn4b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -700 0 0 0 {name=MFN3[5:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 -30 0 1 {name=lfn3d lab=fd[5:0]}
C {devices/lab_pin.sym} -720 0 0 0 {name=lfn3g lab=mst[5:0]}
C {devices/lab_pin.sym} -680 30 0 1 {name=lfn3s lab=vss}
C {devices/lab_pin.sym} -680 0 0 1 {name=lfn3b lab=vss}
T {slave, as the master} -660 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MFP5[5:0] W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -330 0 1 {name=lfp5s lab=vdd}
C {devices/lab_pin.sym} -420 -300 0 0 {name=lfp5g lab=slv[5:0]}
C {devices/lab_pin.sym} -380 -270 0 1 {name=lfp5d lab=r5n,r4n,r3n,r2n,r1n,r0n}
C {devices/lab_pin.sym} -380 -300 0 1 {name=lfp5b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -100 0 0 {name=MFN5[5:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -130 0 1 {name=lfn5d lab=r5n,r4n,r3n,r2n,r1n,r0n}
C {devices/lab_pin.sym} -420 -100 0 0 {name=lfn5g lab=slv[5:0]}
C {devices/lab_pin.sym} -380 -70 0 1 {name=lfn5s lab=vss}
C {devices/lab_pin.sym} -380 -100 0 1 {name=lfn5b lab=vss}
T {2/1, up to 16 decode gates
and the second inverter} -360 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=MFP6[5:0] W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -330 0 1 {name=lfp6s lab=vdd}
C {devices/lab_pin.sym} -220 -300 0 0 {name=lfp6g lab=r5n,r4n,r3n,r2n,r1n,r0n}
C {devices/lab_pin.sym} -180 -270 0 1 {name=lfp6d lab=r5,r4,r3,r2,r1,r0}
C {devices/lab_pin.sym} -180 -300 0 1 {name=lfp6b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=MFN6[5:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -130 0 1 {name=lfn6d lab=r5,r4,r3,r2,r1,r0}
C {devices/lab_pin.sym} -220 -100 0 0 {name=lfn6g lab=r5n,r4n,r3n,r2n,r1n,r0n}
C {devices/lab_pin.sym} -180 -70 0 1 {name=lfn6s lab=vss}
C {devices/lab_pin.sym} -180 -100 0 1 {name=lfn6b lab=vss}
T {2/1, r3 alone loads 16 gates
(about 50 fF)} -160 -350 0 0 0.2 0.2 {}

L 4 -1000 140 -100 140 {}
T {Odd quadrant} -1000 150 0 0 0.3 0.3 {}
L 4 -1000 185 -100 185 {}
T {s = r5 xor r4 (b4), complex gate on both polarities} -1000 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 400 0 0 {name=MXNA[1:0] W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 370 0 1 {name=lxnad lab=s}
C {devices/lab_pin.sym} -920 400 0 0 {name=lxnag lab=r5,r5n}
C {devices/lab_pin.sym} -880 430 0 1 {name=lxnas lab=xs1,xs2}
C {devices/lab_pin.sym} -880 400 0 1 {name=lxnab lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -900 500 0 0 {name=MXNB[1:0] W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 470 0 1 {name=lxnbd lab=xs1,xs2}
C {devices/lab_pin.sym} -920 500 0 0 {name=lxnbg lab=r4,r4n}
C {devices/lab_pin.sym} -880 530 0 1 {name=lxnbs lab=vss}
C {devices/lab_pin.sym} -880 500 0 1 {name=lxnbb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -900 250 0 0 {name=MXPA[1:0] W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 220 0 1 {name=lxpas lab=vdd}
C {devices/lab_pin.sym} -920 250 0 0 {name=lxpag lab=r5,r4}
C {devices/lab_pin.sym} -880 280 0 1 {name=lxpad lab=xs3}
C {devices/lab_pin.sym} -880 250 0 1 {name=lxpab lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -700 250 0 0 {name=MXPB[1:0] W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 220 0 1 {name=lxpbs lab=xs3}
C {devices/lab_pin.sym} -720 250 0 0 {name=lxpbg lab=r5n,r4n}
C {devices/lab_pin.sym} -680 280 0 1 {name=lxpbd lab=s}
C {devices/lab_pin.sym} -680 250 0 1 {name=lxpbb lab=vdd}
T {4/2 in two-high stacks, s loads all 16 decode gates} -860 560 0 0 0.2 0.2 {}

L 4 -1000 640 -100 640 {}
T {Pair signs} -1000 650 0 0 0.3 0.3 {}
L 4 -1000 685 -100 685 {}
T {quad0 follows r4 and quad1 follows r5. Each loads in the high phase, judged on the
outputs still held from the previous code, and holds while that code gives its pair
exactly one unit (wq = 15 for I, wq = 1 for Q), because a one-step move from there
can reach zero weight and flip the bit. At zero weight the sign loads and the
thermometer follows half a period later, so a sign never changes while its pair
carries current. Loading at two or more units cannot change the sign in normal
use and sets it after power-up. The weak keeper holds the sign between loads.} -1000 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 850 0 0 {name=MSP1[1:0] W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 820 0 1 {name=lsp1s lab=vdd}
C {devices/lab_pin.sym} -920 850 0 0 {name=lsp1g lab=r5,r4}
C {devices/lab_pin.sym} -880 880 0 1 {name=lsp1d lab=sa1,sa0}
C {devices/lab_pin.sym} -880 850 0 1 {name=lsp1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -900 950 0 0 {name=MSP2[1:0] W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 920 0 1 {name=lsp2s lab=sa1,sa0}
C {devices/lab_pin.sym} -920 950 0 0 {name=lsp2g lab=therm0,x15}
C {devices/lab_pin.sym} -880 980 0 1 {name=lsp2d lab=sb1,sb0}
C {sky130_fd_pr/pfet_01v8.sym} -760 950 0 0 {name=MSP4[1:0] W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -740 920 0 1 {name=lsp4s lab=sa1,sa0}
C {devices/lab_pin.sym} -780 950 0 0 {name=lsp4g lab=x1,therm14}
C {devices/lab_pin.sym} -740 980 0 1 {name=lsp4d lab=sb1,sb0}
C {devices/lab_pin.sym} -740 950 0 1 {name=lsp4b lab=vdd}
C {devices/lab_pin.sym} -880 950 0 1 {name=lsp2b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -900 1050 0 0 {name=MSP3[1:0] W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 1020 0 1 {name=lsp3s lab=sb1,sb0}
C {devices/lab_pin.sym} -920 1050 0 0 {name=lsp3g lab=ckb}
C {devices/lab_pin.sym} -880 1080 0 1 {name=lsp3d lab=z1,z0}
C {devices/lab_pin.sym} -880 1050 0 1 {name=lsp3b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -900 1150 0 0 {name=MSN3[1:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 1120 0 1 {name=lsn3d lab=z1,z0}
C {devices/lab_pin.sym} -920 1150 0 0 {name=lsn3g lab=ckl}
C {devices/lab_pin.sym} -880 1180 0 1 {name=lsn3s lab=sc1,sc0}
C {devices/lab_pin.sym} -880 1150 0 1 {name=lsn3b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -900 1250 0 0 {name=MSN2[1:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 1220 0 1 {name=lsn2d lab=sc1,sc0}
C {devices/lab_pin.sym} -920 1250 0 0 {name=lsn2g lab=x0,therm15}
C {devices/lab_pin.sym} -880 1280 0 1 {name=lsn2s lab=sd1,sd0}
C {sky130_fd_pr/nfet_01v8.sym} -760 1250 0 0 {name=MSN4[1:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -740 1220 0 1 {name=lsn4d lab=sc1,sc0}
C {devices/lab_pin.sym} -780 1250 0 0 {name=lsn4g lab=therm1,x14}
C {devices/lab_pin.sym} -740 1280 0 1 {name=lsn4s lab=sd1,sd0}
C {devices/lab_pin.sym} -740 1250 0 1 {name=lsn4b lab=vss}
C {devices/lab_pin.sym} -880 1250 0 1 {name=lsn2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -900 1350 0 0 {name=MSN1[1:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 1320 0 1 {name=lsn1d lab=sd1,sd0}
C {devices/lab_pin.sym} -920 1350 0 0 {name=lsn1g lab=r5,r4}
C {devices/lab_pin.sym} -880 1380 0 1 {name=lsn1s lab=vss}
C {devices/lab_pin.sym} -880 1350 0 1 {name=lsn1b lab=vss}
T {1.26/0.84 in three-high stacks,
well above the 0.42/1 keeper} -860 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 950 0 0 {name=MSPO[1:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 920 0 1 {name=lspos lab=vdd}
C {devices/lab_pin.sym} -620 950 0 0 {name=lspog lab=z1,z0}
C {devices/lab_pin.sym} -580 980 0 1 {name=lspod lab=quad1,quad0}
C {devices/lab_pin.sym} -580 950 0 1 {name=lspob lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 1150 0 0 {name=MSNO[1:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 1120 0 1 {name=lsnod lab=quad1,quad0}
C {devices/lab_pin.sym} -620 1150 0 0 {name=lsnog lab=z1,z0}
C {devices/lab_pin.sym} -580 1180 0 1 {name=lsnos lab=vss}
C {devices/lab_pin.sym} -580 1150 0 1 {name=lsnob lab=vss}
T {0.84/0.42, two slice gates and wire} -560 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 950 0 0 {name=MKP[1:0] W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 920 0 1 {name=lkps lab=vdd}
C {devices/lab_pin.sym} -320 950 0 0 {name=lkpg lab=quad1,quad0}
C {devices/lab_pin.sym} -280 980 0 1 {name=lkpd lab=z1,z0}
C {devices/lab_pin.sym} -280 950 0 1 {name=lkpb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 1150 0 0 {name=MKN[1:0] W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1120 0 1 {name=lknd lab=z1,z0}
C {devices/lab_pin.sym} -320 1150 0 0 {name=lkng lab=quad1,quad0}
C {devices/lab_pin.sym} -280 1180 0 1 {name=lkns lab=vss}
C {devices/lab_pin.sym} -280 1150 0 1 {name=lknb lab=vss}
T {keeper, 0.42/1 so that the
tristate overrides it} -260 1200 0 0 0.2 0.2 {}
C {devices/capa.sym} -100 1050 0 0 {name=CWQ[1:0] m=1 value=2f footprint=1206 device="wire estimate"}
T {wire estimate} -80 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -100 1020 0 1 {name=lcwq1 lab=quad1,quad0}
C {devices/lab_pin.sym} -100 1080 0 1 {name=lcwq2 lab=vss}

L 4 400 -860 2600 -860 {}
T {Thermometer decode and output stage} 400 -850 0 0 0.3 0.3 {}
L 4 400 -815 2600 -815 {}
T {Every therm[j] is a five-literal function of s, r3..r0 and r2n..r0n, built as one
complex gate per output (column k holds the k-th literal of every gate). The gate is
clocked (open while ck is low), so the slice sees each code half a period after the
signs, and nothing that moves while ck is high can reach the outputs.} 400 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MU1[15:0] W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -630 0 1 {name=lu1s lab=vdd}
C {devices/lab_pin.sym} 480 -600 0 0 {name=lu1g lab=r3,r3,r3,r3,r3,r3,r3,r3,r3,r3,r3,r3,r3,r3,r3,r0}
C {devices/lab_pin.sym} 520 -570 0 1 {name=lu1d lab=b15,b14,b13,b12,b11,b10,b9,b8,p7_1,p6_1,p5_1,p4_1,p3_1,p2_1,p1_1,p0_1}
C {devices/lab_pin.sym} 520 -600 0 1 {name=lu1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=MU2[15:0] W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 1 {name=lu2s lab=vdd,vdd,vdd,vdd,vdd,vdd,vdd,vdd,p7_1,p6_1,p5_1,p4_1,p3_1,p2_1,p1_1,p0_1}
C {devices/lab_pin.sym} 880 -600 0 0 {name=lu2g lab=s,r2n,r2n,r2n,r2n,r2n,r1,r0,r2,r2,r2,r2,r2,r2,r2,r1}
C {devices/lab_pin.sym} 920 -570 0 1 {name=lu2d lab=b15,b14,b13,b12,p11_1,p10_1,p9_1,p8_1,b7,b6,b5,b4,p3_2,p2_2,p1_2,p0_2}
C {devices/lab_pin.sym} 920 -600 0 1 {name=lu2b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=MU3[15:0] W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=lu3s lab=vdd,vdd,vdd,vdd,p11_1,p10_1,p9_1,p8_1,p7_1,p6_1,p5_1,p4_1,p3_2,p2_2,p1_2,p0_2}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=lu3g lab=r0n,r1n,r1n,r0,r1,r1,r2n,r1,s,r1n,r1n,r0,r1,r1,r1,r2}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=lu3d lab=b15,b14,p13_1,p12_1,b11,b10,p9_2,p8_2,b7,b6,p5_2,p4_2,b3,b2,p1_3,p0_3}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=lu3b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=MU4[15:0] W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -630 0 1 {name=lu4s lab=vdd,vdd,p13_1,p12_1,p11_1,p10_1,p9_2,p8_2,p7_1,p6_1,p5_2,p4_2,p3_2,p2_2,p1_3,p0_3}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=lu4g lab=r1n,s,r0,s,s,s,r0,s,r0n,s,r0,s,s,s,r0,r3}
C {devices/lab_pin.sym} 1720 -570 0 1 {name=lu4d lab=b15,p14_1,b13,p12_2,b11,p10_2,b9,p8_3,b7,p6_2,b5,p4_3,b3,p2_3,b1,p0_4}
C {devices/lab_pin.sym} 1720 -600 0 1 {name=lu4b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -600 0 0 {name=MU5[15:0] W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -630 0 1 {name=lu5s lab=vdd,p14_1,p13_1,p12_2,p11_1,p10_2,p9_2,p8_3,p7_1,p6_2,p5_2,p4_3,p3_2,p2_3,p1_3,p0_4}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=lu5g lab=r2n,r0n,s,r1n,r0n,r0n,s,r2n,r1n,r0n,s,r1n,r0n,r0n,s,s}
C {devices/lab_pin.sym} 2120 -570 0 1 {name=lu5d lab=b15,b14,b13,b12,b11,b10,b9,b8,b7,b6,b5,b4,b3,b2,b1,b0}
C {devices/lab_pin.sym} 2120 -600 0 1 {name=lu5b lab=vdd}
T {pull-up networks, 1.68/0.15, twice the NMOS
because therm0 stacks six PMOS and must settle
within the 500 ps low phase at ss_cold} 500 -680 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MPC[15:0] W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 1 {name=lpcs lab=b15,b14,b13,b12,b11,b10,b9,b8,b7,b6,b5,b4,b3,b2,b1,b0}
C {devices/lab_pin.sym} 480 -400 0 0 {name=lpcg lab=ckl}
C {devices/lab_pin.sym} 520 -370 0 1 {name=lpcd lab=x15,x14,x13,x12,x11,x10,x9,x8,x7,x6,x5,x4,x3,x2,x1,x0}
C {devices/lab_pin.sym} 520 -400 0 1 {name=lpcb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=MNC[15:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 1 {name=lncd lab=x15,x14,x13,x12,x11,x10,x9,x8,x7,x6,x5,x4,x3,x2,x1,x0}
C {devices/lab_pin.sym} 480 -250 0 0 {name=lncg lab=ckb}
C {devices/lab_pin.sym} 520 -220 0 1 {name=lncs lab=a15,a14,a13,a12,a11,a10,a9,a8,a7,a6,a5,a4,a3,a2,a1,a0}
C {devices/lab_pin.sym} 520 -250 0 1 {name=lncb lab=vss}
T {clock devices next to x, so x is cut off from
every stack node while ck is high} 560 -330 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 500 -50 0 0 {name=MD1[15:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -80 0 1 {name=ld1d lab=a15,a14,a13,a12,a11,a10,a9,a8,a7,a6,a5,a4,a3,a2,a1,a0}
C {devices/lab_pin.sym} 480 -50 0 0 {name=ld1g lab=r3,r3,r3,r3,r3,r3,r3,r3,r3,r3,r3,r3,r3,r3,r3,r0}
C {devices/lab_pin.sym} 520 -20 0 1 {name=ld1s lab=n15_1,n14_1,n13_1,n12_1,n11_1,n10_1,n9_1,n8_1,vss,vss,vss,vss,vss,vss,vss,vss}
C {devices/lab_pin.sym} 520 -50 0 1 {name=ld1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -50 0 0 {name=MD2[15:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -80 0 1 {name=ld2d lab=n15_1,n14_1,n13_1,n12_1,n11_1,n10_1,n9_1,n8_1,a7,a6,a5,a4,a3,a2,a1,a0}
C {devices/lab_pin.sym} 880 -50 0 0 {name=ld2g lab=s,r2n,r2n,r2n,r2n,r2n,r1,r0,r2,r2,r2,r2,r2,r2,r2,r1}
C {devices/lab_pin.sym} 920 -20 0 1 {name=ld2s lab=n15_2,n14_2,n13_2,n12_2,vss,vss,vss,vss,n7_1,n6_1,n5_1,n4_1,vss,vss,vss,vss}
C {devices/lab_pin.sym} 920 -50 0 1 {name=ld2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -50 0 0 {name=MD3[15:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=ld3d lab=n15_2,n14_2,n13_2,n12_2,n11_1,n10_1,n9_1,n8_1,n7_1,n6_1,n5_1,n4_1,a3,a2,a1,a0}
C {devices/lab_pin.sym} 1280 -50 0 0 {name=ld3g lab=r0n,r1n,r1n,r0,r1,r1,r2n,r1,s,r1n,r1n,r0,r1,r1,r1,r2}
C {devices/lab_pin.sym} 1320 -20 0 1 {name=ld3s lab=n15_3,n14_3,vss,vss,n11_2,n10_2,vss,vss,n7_2,n6_2,vss,vss,n3_1,n2_1,vss,vss}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=ld3b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -50 0 0 {name=MD4[15:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -80 0 1 {name=ld4d lab=n15_3,n14_3,n13_2,n12_2,n11_2,n10_2,n9_1,n8_1,n7_2,n6_2,n5_1,n4_1,n3_1,n2_1,a1,a0}
C {devices/lab_pin.sym} 1680 -50 0 0 {name=ld4g lab=r1n,s,r0,s,s,s,r0,s,r0n,s,r0,s,s,s,r0,r3}
C {devices/lab_pin.sym} 1720 -20 0 1 {name=ld4s lab=n15_4,vss,n13_3,vss,n11_3,vss,n9_2,vss,n7_3,vss,n5_2,vss,n3_2,vss,n1_1,vss}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=ld4b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -50 0 0 {name=MD5[15:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -80 0 1 {name=ld5d lab=n15_4,n14_3,n13_3,n12_2,n11_3,n10_2,n9_2,n8_1,n7_3,n6_2,n5_2,n4_1,n3_2,n2_1,n1_1,a0}
C {devices/lab_pin.sym} 2080 -50 0 0 {name=ld5g lab=r2n,r0n,s,r1n,r0n,r0n,s,r2n,r1n,r0n,s,r1n,r0n,r0n,s,s}
C {devices/lab_pin.sym} 2120 -20 0 1 {name=ld5s lab=vss}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=ld5b lab=vss}
T {pull-down networks, 0.84/0.15, therm15 stacks six NMOS} 500 20 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=MPO[15:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=lpos lab=vdd}
C {devices/lab_pin.sym} 480 200 0 0 {name=lpog lab=x15,x14,x13,x12,x11,x10,x9,x8,x7,x6,x5,x4,x3,x2,x1,x0}
C {devices/lab_pin.sym} 520 230 0 1 {name=lpod lab=therm15,therm14,therm13,therm12,therm11,therm10,therm9,therm8,therm7,therm6,therm5,therm4,therm3,therm2,therm1,therm0}
C {devices/lab_pin.sym} 520 200 0 1 {name=lpob lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 350 0 0 {name=MNO[15:0] W=0.64 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 320 0 1 {name=lnod lab=therm15,therm14,therm13,therm12,therm11,therm10,therm9,therm8,therm7,therm6,therm5,therm4,therm3,therm2,therm1,therm0}
C {devices/lab_pin.sym} 480 350 0 0 {name=lnog lab=x15,x14,x13,x12,x11,x10,x9,x8,x7,x6,x5,x4,x3,x2,x1,x0}
C {devices/lab_pin.sym} 520 380 0 1 {name=lnos lab=vss}
C {devices/lab_pin.sym} 520 350 0 1 {name=lnob lab=vss}
T {output inverter, 1/0.64, one 1 um switch, one inv_1
and 2 fF of wire in the slice, and it keeps the dynamic
node x away from the slice} 560 260 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 280 0 0 {name=CWT[15:0] m=1 value=2f footprint=1206 device="wire estimate"}
T {wire estimate} 1020 270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 250 0 1 {name=lcwt1 lab=therm15,therm14,therm13,therm12,therm11,therm10,therm9,therm8,therm7,therm6,therm5,therm4,therm3,therm2,therm1,therm0}
C {devices/lab_pin.sym} 1000 310 0 1 {name=lcwt2 lab=vss}
