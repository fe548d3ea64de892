v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------
demux_1to4.sch  Two-level latch demultiplexer, 1 Gb/s to 250 Mb/s
-----------------------------------------------------------------} -200 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -600 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -200 -570 0 0 {name=p2 lab=ck}
C {devices/ipin.sym} -200 -540 0 0 {name=p3 lab=div2}
C {devices/ipin.sym} -200 -510 0 0 {name=p4 lab=div4}
C {devices/opin.sym} -200 -480 0 0 {name=p5 lab=q0}
C {devices/opin.sym} -200 -450 0 0 {name=p6 lab=q1}
C {devices/opin.sym} -200 -420 0 0 {name=p7 lab=q2}
C {devices/opin.sym} -200 -390 0 0 {name=p8 lab=q3}
C {devices/iopin.sym} -200 -360 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -200 -330 0 0 {name=p10 lab=vss}
T {------------------ Input latch on ck ------------------} -60 -480 0 0 0.25 0.25 {}
T {Transparent while ck is high. It is the last step of the retiming
staircase, so every stream leaves it at the same ck edge. It is built
from NAND gates because the kit's timing tables put a kit latch at
about 0.6 ns at ss_cold.} -60 -440 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 -300 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 -320 0 0 {name=l1 lab=d}
C {devices/lab_pin.sym} -60 -280 0 0 {name=l2 lab=ck}
C {devices/lab_pin.sym} 60 -300 0 1 {name=l3 lab=set_n}
C {sky130_stdcells/nand2_1.sym} 0 -150 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 -170 0 0 {name=l4 lab=set_n}
C {devices/lab_pin.sym} -60 -130 0 0 {name=l5 lab=ck}
C {devices/lab_pin.sym} 60 -150 0 1 {name=l6 lab=reset_n}
T {_1 drive, each gate loads
two gate inputs} -60 -90 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 250 -300 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 190 -320 0 0 {name=l7 lab=set_n}
C {devices/lab_pin.sym} 190 -280 0 0 {name=l8 lab=data_n}
C {devices/lab_pin.sym} 310 -300 0 1 {name=l9 lab=data}
C {sky130_stdcells/nand2_1.sym} 250 -150 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 190 -170 0 0 {name=l10 lab=reset_n}
C {devices/lab_pin.sym} 190 -130 0 0 {name=l11 lab=data}
C {devices/lab_pin.sym} 310 -150 0 1 {name=l12 lab=data_n}
T {_1 drive, data loads two
latch inputs and one gate} 190 -90 0 0 0.2 0.2 {}
T {------------------ First level, 1:2 on div2 ------------------} 500 -480 0 0 0.25 0.25 {}
T {Both halves leave on the rising edge of div2, the odd half through a
third latch, so the second level sees 2 ns bits that change together.} 500 -440 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxtn_1.sym} 600 -300 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 510 -310 0 0 {name=l13 lab=data}
C {devices/lab_pin.sym} 510 -290 0 0 {name=l14 lab=div2}
C {devices/lab_pin.sym} 690 -310 0 1 {name=l15 lab=even_early}
C {sky130_stdcells/dlxtp_1.sym} 900 -300 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 -310 0 0 {name=l16 lab=even_capture}
C {devices/lab_pin.sym} 810 -290 0 0 {name=l17 lab=div2}
C {devices/lab_pin.sym} 990 -310 0 1 {name=l18 lab=even}
C {sky130_stdcells/dlxtp_1.sym} 600 -100 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 510 -110 0 0 {name=l19 lab=data}
C {devices/lab_pin.sym} 510 -90 0 0 {name=l20 lab=div2}
C {devices/lab_pin.sym} 690 -110 0 1 {name=l21 lab=odd_early}
C {sky130_stdcells/dlxtn_1.sym} 900 -100 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 -110 0 0 {name=l22 lab=odd_capture}
C {devices/lab_pin.sym} 810 -90 0 0 {name=l23 lab=div2}
C {devices/lab_pin.sym} 990 -110 0 1 {name=l24 lab=odd_hold_early}
C {sky130_stdcells/dlxtp_1.sym} 1200 -100 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1110 -110 0 0 {name=l25 lab=odd_hold}
C {devices/lab_pin.sym} 1110 -90 0 0 {name=l26 lab=div2}
C {devices/lab_pin.sym} 1290 -110 0 1 {name=l27 lab=odd}
T {_1 latches throughout, 500 MHz
into a few fF needs no more drive} 1100 -330 0 0 0.2 0.2 {}
T {------------------ Second level, 1:2 on div4 ------------------} 500 80 0 0 0.25 0.25 {}
T {The pair held at a falling edge of div4 is the earlier one. It becomes
q0 (odd stream) and q1 (even stream) through a third latch that releases
it at the next rising edge, together with q2 and q3 captured there.} 500 110 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxtn_1.sym} 600 200 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 510 190 0 0 {name=l28 lab=odd}
C {devices/lab_pin.sym} 510 210 0 0 {name=l29 lab=div4}
C {devices/lab_pin.sym} 690 190 0 1 {name=l30 lab=q2_early}
C {sky130_stdcells/dlxtp_1.sym} 900 200 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 190 0 0 {name=l31 lab=q2_capture}
C {devices/lab_pin.sym} 810 210 0 0 {name=l32 lab=div4}
C {devices/lab_pin.sym} 990 190 0 1 {name=l33 lab=q2}
C {sky130_stdcells/dlxtn_1.sym} 600 350 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 510 340 0 0 {name=l34 lab=even}
C {devices/lab_pin.sym} 510 360 0 0 {name=l35 lab=div4}
C {devices/lab_pin.sym} 690 340 0 1 {name=l36 lab=q3_early}
C {sky130_stdcells/dlxtp_1.sym} 900 350 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 340 0 0 {name=l37 lab=q3_capture}
C {devices/lab_pin.sym} 810 360 0 0 {name=l38 lab=div4}
C {devices/lab_pin.sym} 990 340 0 1 {name=l39 lab=q3}
C {sky130_stdcells/dlxtp_1.sym} 600 500 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 510 490 0 0 {name=l40 lab=odd}
C {devices/lab_pin.sym} 510 510 0 0 {name=l41 lab=div4}
C {devices/lab_pin.sym} 690 490 0 1 {name=l42 lab=q0_early}
C {sky130_stdcells/dlxtn_1.sym} 900 500 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 490 0 0 {name=l43 lab=q0_capture}
C {devices/lab_pin.sym} 810 510 0 0 {name=l44 lab=div4}
C {devices/lab_pin.sym} 990 490 0 1 {name=l45 lab=q0_hold_early}
C {sky130_stdcells/dlxtp_1.sym} 1200 500 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1110 490 0 0 {name=l46 lab=q0_hold}
C {devices/lab_pin.sym} 1110 510 0 0 {name=l47 lab=div4}
C {devices/lab_pin.sym} 1290 490 0 1 {name=l48 lab=q0}
C {sky130_stdcells/dlxtp_1.sym} 600 650 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 510 640 0 0 {name=l49 lab=even}
C {devices/lab_pin.sym} 510 660 0 0 {name=l50 lab=div4}
C {devices/lab_pin.sym} 690 640 0 1 {name=l51 lab=q1_early}
C {sky130_stdcells/dlxtn_1.sym} 900 650 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 640 0 0 {name=l52 lab=q1_capture}
C {devices/lab_pin.sym} 810 660 0 0 {name=l53 lab=div4}
C {devices/lab_pin.sym} 990 640 0 1 {name=l54 lab=q1_hold_early}
C {sky130_stdcells/dlxtp_1.sym} 1200 650 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1110 640 0 0 {name=l55 lab=q1_hold}
C {devices/lab_pin.sym} 1110 660 0 0 {name=l56 lab=div4}
C {devices/lab_pin.sym} 1290 640 0 1 {name=l57 lab=q1}
T {_1 latches, 250 MHz outputs into
10 fF of logic and the wire} 1100 180 0 0 0.2 0.2 {}
T {------------------ Wire estimates ------------------} 1500 -480 0 0 0.25 0.25 {}
C {devices/capa.sym} 1500 -300 0 0 {name=C1 m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} 1520 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l58 lab=ck}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l59 lab=vss}
C {devices/capa.sym} 1650 -300 0 0 {name=C2 m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} 1670 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1650 -330 0 1 {name=l60 lab=div2}
C {devices/lab_pin.sym} 1650 -270 0 1 {name=l61 lab=vss}
C {devices/capa.sym} 1800 -300 0 0 {name=C3 m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} 1820 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l62 lab=div4}
C {devices/lab_pin.sym} 1800 -270 0 1 {name=l63 lab=vss}
C {devices/capa.sym} 1500 -100 0 0 {name=C4 m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} 1520 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -130 0 1 {name=l64 lab=q0}
C {devices/lab_pin.sym} 1500 -70 0 1 {name=l65 lab=vss}
C {devices/capa.sym} 1650 -100 0 0 {name=C5 m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} 1670 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1650 -130 0 1 {name=l66 lab=q1}
C {devices/lab_pin.sym} 1650 -70 0 1 {name=l67 lab=vss}
C {devices/capa.sym} 1800 -100 0 0 {name=C6 m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} 1820 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -130 0 1 {name=l68 lab=q2}
C {devices/lab_pin.sym} 1800 -70 0 1 {name=l69 lab=vss}
C {devices/capa.sym} 1950 -100 0 0 {name=C7 m=1 value=5f footprint=1206 device="wire estimate"}
T {wire estimate} 1970 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1950 -130 0 1 {name=l70 lab=q3}
C {devices/lab_pin.sym} 1950 -70 0 1 {name=l71 lab=vss}
T {------------------ Hold delays ------------------} 1500 120 0 0 0.25 0.25 {}
T {A slave latch closes on the edge that opens its master, so its hold
time is the master's gate-to-output delay, 186 ps in the tt run and
about 125 ps scaled to ff_cold. Each delay cell adds about 140 ps at
ff_cold, and setup in these paths stays above 1 ns.} 1500 150 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 1560 300 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1520 300 0 0 {name=l72 lab=even_early}
C {devices/lab_pin.sym} 1600 300 0 1 {name=l73 lab=even_capture}
C {sky130_stdcells/dlygate4sd1_1.sym} 1860 300 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1820 300 0 0 {name=l74 lab=odd_early}
C {devices/lab_pin.sym} 1900 300 0 1 {name=l75 lab=odd_capture}
C {sky130_stdcells/dlygate4sd1_1.sym} 2160 300 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2120 300 0 0 {name=l76 lab=odd_hold_early}
C {devices/lab_pin.sym} 2200 300 0 1 {name=l77 lab=odd_hold}
C {sky130_stdcells/dlygate4sd1_1.sym} 1560 400 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1520 400 0 0 {name=l78 lab=q2_early}
C {devices/lab_pin.sym} 1600 400 0 1 {name=l79 lab=q2_capture}
C {sky130_stdcells/dlygate4sd1_1.sym} 1860 400 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1820 400 0 0 {name=l80 lab=q3_early}
C {devices/lab_pin.sym} 1900 400 0 1 {name=l81 lab=q3_capture}
C {sky130_stdcells/dlygate4sd1_1.sym} 2160 400 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2120 400 0 0 {name=l82 lab=q0_early}
C {devices/lab_pin.sym} 2200 400 0 1 {name=l83 lab=q0_capture}
C {sky130_stdcells/dlygate4sd1_1.sym} 1560 500 0 0 {name=x26 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1520 500 0 0 {name=l84 lab=q0_hold_early}
C {devices/lab_pin.sym} 1600 500 0 1 {name=l85 lab=q0_hold}
C {sky130_stdcells/dlygate4sd1_1.sym} 1860 500 0 0 {name=x27 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1820 500 0 0 {name=l86 lab=q1_early}
C {devices/lab_pin.sym} 1900 500 0 1 {name=l87 lab=q1_capture}
C {sky130_stdcells/dlygate4sd1_1.sym} 2160 500 0 0 {name=x28 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2120 500 0 0 {name=l88 lab=q1_hold_early}
C {devices/lab_pin.sym} 2200 500 0 1 {name=l89 lab=q1_hold}
