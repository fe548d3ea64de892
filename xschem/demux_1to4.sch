v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------
demux_1to4.sch  Two-level TSPC flop demultiplexer, 1 Gb/s to 250 Mb/s
-----------------------------------------------------------------} -400 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=ck}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=div2}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=div4}
C {devices/opin.sym} -400 -480 0 0 {name=p5 lab=q0}
C {devices/opin.sym} -400 -450 0 0 {name=p6 lab=q1}
C {devices/opin.sym} -400 -420 0 0 {name=p7 lab=q2}
C {devices/opin.sym} -400 -390 0 0 {name=p8 lab=q3}
C {devices/iopin.sym} -400 -360 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -330 0 0 {name=p10 lab=vss}
T {------------------ Flop array ------------------} -60 -600 0 0 0.25 0.25 {}
T {Nine positive-edge TSPC flops share one drawing. Entry k of every
net list below belongs to flop k, in the order

  flop     even   odd_capture  odd          q0_capture  q1_capture  q0          q1          q2    q3
  input    d      d            odd_capture  odd         even        q0_capture  q1_capture  odd   even
  clock    div2   div2_n       div2         div4_n      div4_n      div4        div4        div4  div4

The first level samples d directly on both edges of div2, which the
level places mid-bit, so ck carries only its wire load here. Every
flop captures well away from its input's change, so no flop samples
on the edge that launches its input. The pair captured at the falling
edge of div4 is the earlier one and is moved to the rising edge through
q0_capture and q1_capture, so all four outputs change together.} -60 -560 0 0 0.2 0.2 {}
T {------------------ Stage 1, input held while the clock is high ------------------} -60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1[8:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=d,d,odd_capture,odd,even,q0_capture,q1_capture,odd,even}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=even_s1,odd_capture_s1,odd_s1,q0_capture_s1,q1_capture_s1,q0_s1,q1_s1,q2_s1,q3_s1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {0.84, two PMOS in series
charge x in the low phase} -20 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2[8:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=even_s1,odd_capture_s1,odd_s1,q0_capture_s1,q1_capture_s1,q0_s1,q1_s1,q2_s1,q3_s1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=div2,div2_n,div2,div4_n,div4_n,div4,div4,div4,div4}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=even_x,odd_capture_x,odd_x,q0_capture_x,q1_capture_x,q0_x,q1_x,q2_x,q3_x}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
T {same as M1, clock next to x
so the stack node stays off it} -20 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3[8:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=even_x,odd_capture_x,odd_x,q0_capture_x,q1_capture_x,q0_x,q1_x,q2_x,q3_x}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=d,d,odd_capture,odd,even,q0_capture,q1_capture,odd,even}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {minimum width, a single NMOS
matches the PMOS pair} -20 460 0 0 0.15 0.15 {}
T {------------------ Stage 2, y precharged while the clock is low ------------------} 300 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M4[8:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=div2,div2_n,div2,div4_n,div4_n,div4,div4,div4,div4}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 lab=even_y,odd_capture_y,odd_y,q0_capture_y,q1_capture_y,q0_y,q1_y,q2_y,q3_y}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 lab=vdd}
T {0.84, precharges y well inside
the shortest low phase (500 ps)} 380 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M5[8:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l17 lab=even_y,odd_capture_y,odd_y,q0_capture_y,q1_capture_y,q0_y,q1_y,q2_y,q3_y}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 lab=even_x,odd_capture_x,odd_x,q0_capture_x,q1_capture_x,q0_x,q1_x,q2_x,q3_x}
C {devices/lab_pin.sym} 420 230 0 1 {name=l19 lab=even_s2,odd_capture_s2,odd_s2,q0_capture_s2,q1_capture_s2,q0_s2,q1_s2,q2_s2,q3_s2}
C {devices/lab_pin.sym} 420 200 0 1 {name=l20 lab=vss}
T {0.84 pair, y must fall well
before z can dip} 380 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M6[8:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l21 lab=even_s2,odd_capture_s2,odd_s2,q0_capture_s2,q1_capture_s2,q0_s2,q1_s2,q2_s2,q3_s2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l22 lab=div2,div2_n,div2,div4_n,div4_n,div4,div4,div4,div4}
C {devices/lab_pin.sym} 420 430 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l24 lab=vss}
T {same as M5} 380 460 0 0 0.15 0.15 {}
T {------------------ Stage 3 and output inverter ------------------} 700 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M7[8:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 lab=even_y,odd_capture_y,odd_y,q0_capture_y,q1_capture_y,q0_y,q1_y,q2_y,q3_y}
C {devices/lab_pin.sym} 820 30 0 1 {name=l27 lab=even_z,odd_capture_z,odd_z,q0_capture_z,q1_capture_z,q0_z,q1_z,q2_z,q3_z}
C {devices/lab_pin.sym} 820 0 0 1 {name=l28 lab=vdd}
T {0.84, lifts z into one
inverter and its wire} 780 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M8[8:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l29 lab=even_z,odd_capture_z,odd_z,q0_capture_z,q1_capture_z,q0_z,q1_z,q2_z,q3_z}
C {devices/lab_pin.sym} 780 200 0 0 {name=l30 lab=div2,div2_n,div2,div4_n,div4_n,div4,div4,div4,div4}
C {devices/lab_pin.sym} 820 230 0 1 {name=l31 lab=even_s3,odd_capture_s3,odd_s3,q0_capture_s3,q1_capture_s3,q0_s3,q1_s3,q2_s3,q3_s3}
C {devices/lab_pin.sym} 820 200 0 1 {name=l32 lab=vss}
T {minimum width, keeps the dip on z
short while y is still falling} 780 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M9[8:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l33 lab=even_s3,odd_capture_s3,odd_s3,q0_capture_s3,q1_capture_s3,q0_s3,q1_s3,q2_s3,q3_s3}
C {devices/lab_pin.sym} 780 400 0 0 {name=l34 lab=even_y,odd_capture_y,odd_y,q0_capture_y,q1_capture_y,q0_y,q1_y,q2_y,q3_y}
C {devices/lab_pin.sym} 820 430 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l36 lab=vss}
T {same as M8} 780 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M10[8:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l38 lab=even_z,odd_capture_z,odd_z,q0_capture_z,q1_capture_z,q0_z,q1_z,q2_z,q3_z}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l39 lab=even,odd_capture,odd,q0_capture,q1_capture,q0,q1,q2,q3}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l40 lab=vdd}
T {0.84, sized for the q outputs,
10 fF of logic and 5 fF of wire} 1080 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M11[8:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l41 lab=even,odd_capture,odd,q0_capture,q1_capture,q0,q1,q2,q3}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l42 lab=even_z,odd_capture_z,odd_z,q0_capture_z,q1_capture_z,q0_z,q1_z,q2_z,q3_z}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l44 lab=vss}
T {minimum width, falls as fast
as M10 rises} 1080 260 0 0 0.15 0.15 {}
T {------------------ Falling-edge clocks ------------------} 1400 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M12[1:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l46 lab=div2,div4}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l47 lab=div2_n,div4_n}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l48 lab=vdd}
T {0.84, each drives the clock gates
of one or two flops (6 fF)} 1480 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M13[1:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l49 lab=div2_n,div4_n}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l50 lab=div2,div4}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l52 lab=vss}
T {minimum width} 1480 260 0 0 0.15 0.15 {}
T {------------------ Wire estimates ------------------} 1800 -140 0 0 0.25 0.25 {}
C {devices/capa.sym} 1800 0 0 0 {name=C1 m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} 1820 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l53 lab=ck}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l54 lab=vss}
C {devices/capa.sym} 1950 0 0 0 {name=C2 m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} 1970 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1950 -30 0 1 {name=l55 lab=div2}
C {devices/lab_pin.sym} 1950 30 0 1 {name=l56 lab=vss}
C {devices/capa.sym} 2100 0 0 0 {name=C3 m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} 2120 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l57 lab=div4}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l58 lab=vss}
C {devices/capa.sym} 1800 200 0 0 {name=C4 m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} 1820 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l59 lab=q0}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l60 lab=vss}
C {devices/capa.sym} 1950 200 0 0 {name=C5 m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} 1970 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1950 170 0 1 {name=l61 lab=q1}
C {devices/lab_pin.sym} 1950 230 0 1 {name=l62 lab=vss}
C {devices/capa.sym} 2100 200 0 0 {name=C6 m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} 2120 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l63 lab=q2}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l64 lab=vss}
C {devices/capa.sym} 2250 200 0 0 {name=C7 m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} 2270 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2250 170 0 1 {name=l65 lab=q3}
C {devices/lab_pin.sym} 2250 230 0 1 {name=l66 lab=vss}
