v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------
rx_pad.sch  Input pad metal and ESD diodes
----------------------------------------------------------} -600 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 -240 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -600 -220 0 0 {name=p2 lab=core}
C {devices/iopin.sym} -600 -200 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -600 -180 0 0 {name=p4 lab=vss}
T {About 200 fF per side at typical with the pad at 1.2 V: 122 fF of pad metal and 78 fF of diodes.
The diodes are long 0.5 um stripes, so most of their current-carrying edge comes with little area.} -600 -140 0 0 0.25 0.25 {}

T {Pad metal} -60 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C1 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l1 lab=pad}
C {devices/lab_pin.sym} 0 130 0 0 {name=l2 lab=vss}
T {stands for the pad metal to substrate, 122 fF} 20 140 0 0 0.2 0.2 {}

T {ESD diodes} 240 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 300 100 0 0 {name=D1 model=diode_pw2nd_05v5 area=40 perim=161 spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 0 {name=l3 lab=pad}
C {devices/lab_pin.sym} 300 130 0 0 {name=l4 lab=vss}
T {to vss, 80 x 0.5 um stripe, 41 fF at 1.2 V reverse} 320 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 600 100 0 0 {name=D2 model=diode_pd2nw_05v5 area=40 perim=161 spiceprefix=X}
C {devices/lab_pin.sym} 600 70 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 600 130 0 0 {name=l6 lab=pad}
T {to vdd, same stripe, 37 fF at 0.6 V reverse} 620 140 0 0 0.2 0.2 {}

T {Pad to core} 840 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_m4.sym} 900 100 0 0 {name=R1 W=10 L=10 model=res_generic_m4 mult=1}
C {devices/lab_pin.sym} 900 70 0 0 {name=l7 lab=pad}
C {devices/lab_pin.sym} 900 130 0 0 {name=l8 lab=core}
T {one square of metal 4, 0.05 ohm} 920 140 0 0 0.2 0.2 {}
