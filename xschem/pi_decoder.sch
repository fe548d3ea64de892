v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -1300 -960 1900 -960 {}
L 4 -1300 -880 1900 -880 {}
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

T {Half-rate register clock} -900 -820 0 0 0.3 0.3 {}
T {The registers run on ck divided by two. The code moves at most once
per 8 ns, so every step is still captured, and each stage gets 2 ns.
This halves the clock power of the 29 registers.} -900 -780 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxbp_1.sym} -800 -600 0 0 {name=XDIV VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {dfxbp_1, toggles on every rising edge of ck} -860 -640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -890 -610 0 0 {name=l1 lab=ck}
C {devices/lab_pin.sym} -890 -590 0 0 {name=l2 lab=ck2_b}
C {devices/lab_pin.sym} -710 -610 0 1 {name=l3 lab=ck2_raw}
C {devices/lab_pin.sym} -710 -590 0 1 {name=l4 lab=ck2_b}
C {sky130_stdcells/clkbuf_4.sym} -500 -600 0 0 {name=XCKB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {clkbuf_4, 29 clock pins and wire, about 80 fF} -540 -640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -540 -600 0 0 {name=l5 lab=ck2_raw}
C {devices/lab_pin.sym} -460 -600 0 1 {name=l6 lab=ck2}
C {devices/capa.sym} -300 -600 0 0 {name=CWCK m=1 value=10f footprint=1206 device="wire estimate"}
T {wire estimate} -280 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -630 0 1 {name=l7 lab=ck2}
C {devices/lab_pin.sym} -300 -570 0 1 {name=l8 lab=vss}
C {devices/capa.sym} -200 -600 0 0 {name=CWIN m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} -180 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -200 -630 0 1 {name=l9 lab=ck}
C {devices/lab_pin.sym} -200 -570 0 1 {name=l10 lab=vss}

T {Code register} -900 -380 0 0 0.3 0.3 {}
C {sky130_stdcells/dfxtp_1.sym} -800 -300 0 0 {name=XG[5:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {dfxtp_1, Gray code so only one bit can be caught changing} -860 -340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -890 -310 0 0 {name=l11 lab=ck2}
C {devices/lab_pin.sym} -890 -290 0 0 {name=l12 lab=g5,g4,g3,g2,g1,g0}
C {devices/lab_pin.sym} -710 -310 0 1 {name=l13 lab=gr[5:0]}

T {Gray to binary} -500 -480 0 0 0.3 0.3 {}
C {sky130_stdcells/xor2_1.sym} -400 -400 0 0 {name=XB4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {xor2_1, b4} -440 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -460 -420 0 0 {name=l14 lab=gr[5]}
C {devices/lab_pin.sym} -460 -380 0 0 {name=l15 lab=gr[4]}
C {devices/lab_pin.sym} -340 -400 0 1 {name=l16 lab=b4_d}
C {sky130_stdcells/xor2_1.sym} -400 -250 0 0 {name=XK2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {xor2_1} -440 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -460 -270 0 0 {name=l17 lab=gr[3]}
C {devices/lab_pin.sym} -460 -230 0 0 {name=l18 lab=gr[2]}
C {devices/lab_pin.sym} -340 -250 0 1 {name=l19 lab=k2_d}
C {sky130_stdcells/xor2_1.sym} -400 -100 0 0 {name=XX10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {xor2_1} -440 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -460 -120 0 0 {name=l20 lab=gr[1]}
C {devices/lab_pin.sym} -460 -80 0 0 {name=l21 lab=gr[0]}
C {devices/lab_pin.sym} -340 -100 0 1 {name=l22 lab=x10}
C {sky130_stdcells/xor2_1.sym} -100 -250 0 0 {name=XK1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {xor2_1} -140 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -160 -270 0 0 {name=l23 lab=k2_d}
C {devices/lab_pin.sym} -160 -230 0 0 {name=l24 lab=gr[1]}
C {devices/lab_pin.sym} -40 -250 0 1 {name=l25 lab=k1_d}
C {sky130_stdcells/xor2_1.sym} -100 -100 0 0 {name=XK0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {xor2_1} -140 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -160 -120 0 0 {name=l26 lab=k2_d}
C {devices/lab_pin.sym} -160 -80 0 0 {name=l27 lab=x10}
C {devices/lab_pin.sym} -40 -100 0 1 {name=l28 lab=k0_d}
C {sky130_stdcells/dfxtp_1.sym} 200 -200 0 0 {name=XK[4:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {dfxtp_1, b4 drives 16 gates within 2 ns} 140 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 110 -210 0 0 {name=l29 lab=ck2}
C {devices/lab_pin.sym} 110 -190 0 0 {name=l30 lab=b4_d,gr[3],k2_d,k1_d,k0_d}
C {devices/lab_pin.sym} 290 -210 0 1 {name=l31 lab=b4,k3,k2,k1,k0}

T {Pair signs} -500 20 0 0 0.3 0.3 {}
T {A sign register loads only while the new code gives its pair a nonzero
weight, and it loads one register clock before the thermometer
register. A sign therefore changes only while its pair carries no current.} -500 -40 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} -400 100 0 0 {name=XLOW VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {nor3_1} -440 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -460 60 0 0 {name=l32 lab=gr[2]}
C {devices/lab_pin.sym} -460 100 0 0 {name=l33 lab=gr[1]}
C {devices/lab_pin.sym} -460 140 0 0 {name=l34 lab=gr[0]}
C {devices/lab_pin.sym} -340 100 0 1 {name=l35 lab=low}
C {sky130_stdcells/and3_1.sym} -400 300 0 0 {name=XZI VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {and3_1, codes 16 and 48} -440 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -460 260 0 0 {name=l36 lab=b4_d}
C {devices/lab_pin.sym} -460 300 0 0 {name=l37 lab=gr[3]}
C {devices/lab_pin.sym} -460 340 0 0 {name=l38 lab=low}
C {devices/lab_pin.sym} -340 300 0 1 {name=l39 lab=zero_i}
C {sky130_stdcells/nor3b_1.sym} -400 500 0 0 {name=XZQ VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {nor3b_1, codes 0 and 32} -440 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -460 460 0 0 {name=l40 lab=b4_d}
C {devices/lab_pin.sym} -460 500 0 0 {name=l41 lab=gr[3]}
C {devices/lab_pin.sym} -460 540 0 0 {name=l42 lab=low}
C {devices/lab_pin.sym} -340 500 0 1 {name=l43 lab=zero_q}
C {sky130_stdcells/mux2_1.sym} -100 300 0 0 {name=XSM[1:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {mux2_1, holds the sign at zero weight} -140 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -140 280 0 0 {name=l44 lab=gr[5],gr[4]}
C {devices/lab_pin.sym} -140 320 0 0 {name=l45 lab=quad1,quad0}
C {devices/lab_pin.sym} -140 360 0 0 {name=l46 lab=zero_q,zero_i}
C {devices/lab_pin.sym} -60 300 0 1 {name=l47 lab=quad1_d,quad0_d}
C {sky130_stdcells/dfxtp_1.sym} 200 300 0 0 {name=XS[1:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {dfxtp_1} 140 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 110 290 0 0 {name=l48 lab=ck2}
C {devices/lab_pin.sym} 110 310 0 0 {name=l49 lab=quad1_d,quad0_d}
C {devices/lab_pin.sym} 290 290 0 1 {name=l50 lab=quad1,quad0}
C {devices/capa.sym} 500 300 0 0 {name=CWQ[1:0] m=1 value=2f footprint=1206 device="wire estimate"}
T {wire estimate} 520 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 270 0 1 {name=l51 lab=quad1,quad0}
C {devices/lab_pin.sym} 500 330 0 1 {name=l52 lab=vss}

T {Thermometer of k} 400 -700 0 0 0.3 0.3 {}
C {sky130_stdcells/or2_1.sym} 500 -600 0 0 {name=XO10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {or2_1} 460 -630 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 -620 0 0 {name=l53 lab=k1}
C {devices/lab_pin.sym} 440 -580 0 0 {name=l54 lab=k0}
C {devices/lab_pin.sym} 560 -600 0 1 {name=l55 lab=o10}
C {sky130_stdcells/and2_1.sym} 500 -450 0 0 {name=XA10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {and2_1} 460 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 -470 0 0 {name=l56 lab=k1}
C {devices/lab_pin.sym} 440 -430 0 0 {name=l57 lab=k0}
C {devices/lab_pin.sym} 560 -450 0 1 {name=l58 lab=a10}
C {sky130_stdcells/or2_1.sym} 500 -300 0 0 {name=XT3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {or2_1} 460 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 -320 0 0 {name=l59 lab=k3}
C {devices/lab_pin.sym} 440 -280 0 0 {name=l60 lab=k2}
C {devices/lab_pin.sym} 560 -300 0 1 {name=l61 lab=t3}
C {sky130_stdcells/and2_1.sym} 500 -150 0 0 {name=XT11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {and2_1} 460 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 -170 0 0 {name=l62 lab=k3}
C {devices/lab_pin.sym} 440 -130 0 0 {name=l63 lab=k2}
C {devices/lab_pin.sym} 560 -150 0 1 {name=l64 lab=t11}
C {sky130_stdcells/or2_1.sym} 800 -600 0 0 {name=XTA[2:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {or2_1, t0 to t2} 760 -630 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 -620 0 0 {name=l65 lab=t3}
C {devices/lab_pin.sym} 740 -580 0 0 {name=l66 lab=a10,k1,o10}
C {devices/lab_pin.sym} 860 -600 0 1 {name=l67 lab=t2,t1,t0}
C {sky130_stdcells/a21o_1.sym} 800 -400 0 0 {name=XTB[2:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {a21o_1, t4 to t6} 760 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -440 0 0 {name=l68 lab=k2}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l69 lab=a10,k1,o10}
C {devices/lab_pin.sym} 720 -360 0 0 {name=l70 lab=k3}
C {devices/lab_pin.sym} 880 -400 0 1 {name=l71 lab=t6,t5,t4}
C {sky130_stdcells/o21a_1.sym} 800 -200 0 0 {name=XTC[2:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {o21a_1, t8 to t10} 760 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -240 0 0 {name=l72 lab=k2}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l73 lab=a10,k1,o10}
C {devices/lab_pin.sym} 720 -160 0 0 {name=l74 lab=k3}
C {devices/lab_pin.sym} 880 -200 0 1 {name=l75 lab=t10,t9,t8}
C {sky130_stdcells/and2_1.sym} 800 0 0 0 {name=XTD[2:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {and2_1, t12 to t14} 760 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 -20 0 0 {name=l76 lab=t11}
C {devices/lab_pin.sym} 740 20 0 0 {name=l77 lab=a10,k1,o10}
C {devices/lab_pin.sym} 860 0 0 1 {name=l78 lab=t14,t13,t12}

T {Quadrant fold and output register} 1000 -700 0 0 0.3 0.3 {}
T {therm[j] is t[j] in quadrants 0 and 2 and t[j-1] in 1 and 3 (b4 high).
t7 is k3.} 1000 -670 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 1100 -600 0 0 {name=XN0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {or2_1} 1060 -630 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1040 -620 0 0 {name=l79 lab=b4}
C {devices/lab_pin.sym} 1040 -580 0 0 {name=l80 lab=t0}
C {devices/lab_pin.sym} 1160 -600 0 1 {name=l81 lab=n[0]}
C {sky130_stdcells/and2_1.sym} 1100 -450 0 0 {name=XN15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {and2_1} 1060 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1040 -470 0 0 {name=l82 lab=b4}
C {devices/lab_pin.sym} 1040 -430 0 0 {name=l83 lab=t14}
C {devices/lab_pin.sym} 1160 -450 0 1 {name=l84 lab=n[15]}
C {sky130_stdcells/mux2_1.sym} 1100 -200 0 0 {name=XNM[14:1] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {mux2_1} 1060 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 -220 0 0 {name=l85 lab=t14,t13,t12,t11,t10,t9,t8,k3,t6,t5,t4,t3,t2,t1}
C {devices/lab_pin.sym} 1060 -180 0 0 {name=l86 lab=t13,t12,t11,t10,t9,t8,k3,t6,t5,t4,t3,t2,t1,t0}
C {devices/lab_pin.sym} 1060 -140 0 0 {name=l87 lab=b4}
C {devices/lab_pin.sym} 1140 -200 0 1 {name=l88 lab=n[14:1]}
C {sky130_stdcells/dfxtp_1.sym} 1500 -200 0 0 {name=XT[15:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {dfxtp_1, registered so the slice never sees a decode glitch} 1440 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1410 -210 0 0 {name=l89 lab=ck2}
C {devices/lab_pin.sym} 1410 -190 0 0 {name=l90 lab=n[15:0]}
C {devices/lab_pin.sym} 1590 -210 0 1 {name=l91 lab=therm15,therm14,therm13,therm12,therm11,therm10,therm9,therm8,therm7,therm6,therm5,therm4,therm3,therm2,therm1,therm0}
C {devices/capa.sym} 1800 -200 0 0 {name=CWT[15:0] m=1 value=2f footprint=1206 device="wire estimate"}
T {wire estimate} 1820 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -230 0 1 {name=l92 lab=therm15,therm14,therm13,therm12,therm11,therm10,therm9,therm8,therm7,therm6,therm5,therm4,therm3,therm2,therm1,therm0}
C {devices/lab_pin.sym} 1800 -170 0 1 {name=l93 lab=vss}
