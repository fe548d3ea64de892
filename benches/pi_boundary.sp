Phase interpolator through every quadrant boundary, one line per update
* ------------------------------------------------------------------------------
* pi_boundary.sp  Phase steps and crossings while the code walks the boundaries
* ------------------------------------------------------------------------------

.include "spice/clocking.spice"
.include "spice/phase_interp.spice"
.include "spice/sampler_bank.spice"
.include "spice/clock_wires.spice"

* The I code walks up from 63 to 49. At each boundary b (0, 16, 32, 48) it
* goes from b-1 to b+1, back to b-1 and on up, so each boundary is crossed
* both ways, and the Q code moves alongside at code + 16. Each update changes
* one line of each slice. A step across a boundary takes two updates, and a
* sign changes only while its pair carries no unit. Updates come every tupd,
* which is not a whole number of clock periods, so they land at ten phases of
* the 1 GHz clock.
.param tupd    = 1.7n
.param tstart  = 6n
.param tl      = 50p
.param updates = 78
.param tstop   = {tstart + updates*tupd + 2n}
.csparam tstart = {tstart}
.csparam tstop  = {tstop}

.param ckcm   = 1.3
.param ckhalf = 0.4
.param tedge  = 100p
.param tper   = 1n
.param tquad  = 250p

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdd   vdd 0 {vdd}
vb    vb  0 {vdd}
ven   en  0 {vdd}
iiref vb iref 20u

xbias iref en ib_ctle1 ib_ctle2 ib_pi_i ib_pi_q ib_ck_i ib_ck_q vdd 0 bias_gen
xlctle1 ib_ctle1 ib_ctle1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0
xlctle2 ib_ctle2 ib_ctle2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0

* ------------------------------------------------------------------------------
* Bench clocks and receivers
* ------------------------------------------------------------------------------

* The bench clocks are breakpoint-free trapezoids with the edges of a PULSE:
* a triangle wave clipped by a smooth limiter, the rising edge centred tedge/2
* after its delay. A PULSE puts a breakpoint at each of its corners, and the
* step restarts from a tenth of its size at each one.
.func clip(x) {0.5*(sqrt((x+0.5)*(x+0.5) + 2.5e-3) - sqrt((x-0.5)*(x-0.5) + 2.5e-3))}
.func clock(t, period, edge) {clip((0.25 - abs(t/period + 0.25 - floor(t/period + 0.25) - 0.5))*period/edge)}
bck_i_p sck_i_p 0 v = ckcm + 2*ckhalf*clock(time - tedge/2, tper, tedge)
bck_i_n sck_i_n 0 v = ckcm - 2*ckhalf*clock(time - tedge/2, tper, tedge)
bck_q_p sck_q_p 0 v = ckcm + 2*ckhalf*clock(time - tquad - tedge/2, tper, tedge)
bck_q_n sck_q_n 0 v = ckcm - 2*ckhalf*clock(time - tquad - tedge/2, tper, tedge)
rck_i_p sck_i_p ck_i_p 50
rck_i_n sck_i_n ck_i_n 50
rck_q_p sck_q_p ck_q_p 50
rck_q_n sck_q_n ck_q_n 50

xclocking ck_i_p ck_i_n ck_q_p ck_q_n ib_ck_i ib_ck_q cki_p cki_n ckq_p ckq_n clk_ref vdd 0 clocking
xlref clk_ref 0 0 vdd vdd clk_ref_root sky130_fd_sc_hd__clkbuf_4

* ------------------------------------------------------------------------------
* Interpolator lines, update u at tstart + u*tupd
* ------------------------------------------------------------------------------

* Each line is driven through 1 kohm, about the output resistance of the
* logic's flops.
vthi0 sthi0 0 pwl(0 {vdd} {tstart+0*tupd-tl/2} {vdd} {tstart+0*tupd+tl/2} 0 {tstart+2*tupd-tl/2} 0 {tstart+2*tupd+tl/2} {vdd}
+ {tstart+3*tupd-tl/2} {vdd} {tstart+3*tupd+tl/2} 0 {tstart+5*tupd-tl/2} 0 {tstart+5*tupd+tl/2} {vdd} {tstart+6*tupd-tl/2} {vdd} {tstart+6*tupd+tl/2} 0
+ {tstart+8*tupd-tl/2} 0 {tstart+8*tupd+tl/2} {vdd} {tstart+46*tupd-tl/2} {vdd} {tstart+46*tupd+tl/2} 0 {tstart+48*tupd-tl/2} 0 {tstart+48*tupd+tl/2} {vdd}
+ {tstart+49*tupd-tl/2} {vdd} {tstart+49*tupd+tl/2} 0 {tstart+51*tupd-tl/2} 0 {tstart+51*tupd+tl/2} {vdd} {tstart+52*tupd-tl/2} {vdd} {tstart+52*tupd+tl/2} 0
+ {tstart+54*tupd-tl/2} 0 {tstart+54*tupd+tl/2} {vdd})
vthi1 sthi1 0 pwl(0 0 {tstart+9*tupd-tl/2} 0 {tstart+9*tupd+tl/2} {vdd} {tstart+45*tupd-tl/2} {vdd} {tstart+45*tupd+tl/2} 0
+ {tstart+55*tupd-tl/2} 0 {tstart+55*tupd+tl/2} {vdd})
vthi2 sthi2 0 pwl(0 0 {tstart+10*tupd-tl/2} 0 {tstart+10*tupd+tl/2} {vdd} {tstart+44*tupd-tl/2} {vdd} {tstart+44*tupd+tl/2} 0
+ {tstart+56*tupd-tl/2} 0 {tstart+56*tupd+tl/2} {vdd})
vthi3 sthi3 0 pwl(0 0 {tstart+11*tupd-tl/2} 0 {tstart+11*tupd+tl/2} {vdd} {tstart+43*tupd-tl/2} {vdd} {tstart+43*tupd+tl/2} 0
+ {tstart+57*tupd-tl/2} 0 {tstart+57*tupd+tl/2} {vdd})
vthi4 sthi4 0 pwl(0 0 {tstart+12*tupd-tl/2} 0 {tstart+12*tupd+tl/2} {vdd} {tstart+42*tupd-tl/2} {vdd} {tstart+42*tupd+tl/2} 0
+ {tstart+58*tupd-tl/2} 0 {tstart+58*tupd+tl/2} {vdd})
vthi5 sthi5 0 pwl(0 0 {tstart+13*tupd-tl/2} 0 {tstart+13*tupd+tl/2} {vdd} {tstart+41*tupd-tl/2} {vdd} {tstart+41*tupd+tl/2} 0
+ {tstart+59*tupd-tl/2} 0 {tstart+59*tupd+tl/2} {vdd})
vthi6 sthi6 0 pwl(0 0 {tstart+14*tupd-tl/2} 0 {tstart+14*tupd+tl/2} {vdd} {tstart+40*tupd-tl/2} {vdd} {tstart+40*tupd+tl/2} 0
+ {tstart+60*tupd-tl/2} 0 {tstart+60*tupd+tl/2} {vdd})
vthi7 sthi7 0 pwl(0 0 {tstart+15*tupd-tl/2} 0 {tstart+15*tupd+tl/2} {vdd} {tstart+39*tupd-tl/2} {vdd} {tstart+39*tupd+tl/2} 0
+ {tstart+61*tupd-tl/2} 0 {tstart+61*tupd+tl/2} {vdd})
vthi8 sthi8 0 pwl(0 0 {tstart+16*tupd-tl/2} 0 {tstart+16*tupd+tl/2} {vdd} {tstart+38*tupd-tl/2} {vdd} {tstart+38*tupd+tl/2} 0
+ {tstart+62*tupd-tl/2} 0 {tstart+62*tupd+tl/2} {vdd})
vthi9 sthi9 0 pwl(0 0 {tstart+17*tupd-tl/2} 0 {tstart+17*tupd+tl/2} {vdd} {tstart+37*tupd-tl/2} {vdd} {tstart+37*tupd+tl/2} 0
+ {tstart+63*tupd-tl/2} 0 {tstart+63*tupd+tl/2} {vdd})
vthi10 sthi10 0 pwl(0 0 {tstart+18*tupd-tl/2} 0 {tstart+18*tupd+tl/2} {vdd} {tstart+36*tupd-tl/2} {vdd} {tstart+36*tupd+tl/2} 0
+ {tstart+64*tupd-tl/2} 0 {tstart+64*tupd+tl/2} {vdd})
vthi11 sthi11 0 pwl(0 0 {tstart+19*tupd-tl/2} 0 {tstart+19*tupd+tl/2} {vdd} {tstart+35*tupd-tl/2} {vdd} {tstart+35*tupd+tl/2} 0
+ {tstart+65*tupd-tl/2} 0 {tstart+65*tupd+tl/2} {vdd})
vthi12 sthi12 0 pwl(0 0 {tstart+20*tupd-tl/2} 0 {tstart+20*tupd+tl/2} {vdd} {tstart+34*tupd-tl/2} {vdd} {tstart+34*tupd+tl/2} 0
+ {tstart+66*tupd-tl/2} 0 {tstart+66*tupd+tl/2} {vdd})
vthi13 sthi13 0 pwl(0 0 {tstart+21*tupd-tl/2} 0 {tstart+21*tupd+tl/2} {vdd} {tstart+33*tupd-tl/2} {vdd} {tstart+33*tupd+tl/2} 0
+ {tstart+67*tupd-tl/2} 0 {tstart+67*tupd+tl/2} {vdd})
vthi14 sthi14 0 pwl(0 0 {tstart+22*tupd-tl/2} 0 {tstart+22*tupd+tl/2} {vdd} {tstart+32*tupd-tl/2} {vdd} {tstart+32*tupd+tl/2} 0
+ {tstart+68*tupd-tl/2} 0 {tstart+68*tupd+tl/2} {vdd})
vthi15 sthi15 0 pwl(0 0 {tstart+23*tupd-tl/2} 0 {tstart+23*tupd+tl/2} {vdd} {tstart+25*tupd-tl/2} {vdd} {tstart+25*tupd+tl/2} 0
+ {tstart+26*tupd-tl/2} 0 {tstart+26*tupd+tl/2} {vdd} {tstart+28*tupd-tl/2} {vdd} {tstart+28*tupd+tl/2} 0 {tstart+29*tupd-tl/2} 0 {tstart+29*tupd+tl/2} {vdd}
+ {tstart+31*tupd-tl/2} {vdd} {tstart+31*tupd+tl/2} 0 {tstart+69*tupd-tl/2} 0 {tstart+69*tupd+tl/2} {vdd} {tstart+71*tupd-tl/2} {vdd} {tstart+71*tupd+tl/2} 0
+ {tstart+72*tupd-tl/2} 0 {tstart+72*tupd+tl/2} {vdd} {tstart+74*tupd-tl/2} {vdd} {tstart+74*tupd+tl/2} 0 {tstart+75*tupd-tl/2} 0 {tstart+75*tupd+tl/2} {vdd}
+ {tstart+77*tupd-tl/2} {vdd} {tstart+77*tupd+tl/2} 0)
vsgi0 ssgi0 0 pwl(0 0 {tstart+24*tupd-tl/2} 0 {tstart+24*tupd+tl/2} {vdd} {tstart+27*tupd-tl/2} {vdd} {tstart+27*tupd+tl/2} 0
+ {tstart+30*tupd-tl/2} 0 {tstart+30*tupd+tl/2} {vdd} {tstart+70*tupd-tl/2} {vdd} {tstart+70*tupd+tl/2} 0 {tstart+73*tupd-tl/2} 0 {tstart+73*tupd+tl/2} {vdd}
+ {tstart+76*tupd-tl/2} {vdd} {tstart+76*tupd+tl/2} 0)
vsgi1 ssgi1 0 pwl(0 {vdd} {tstart+1*tupd-tl/2} {vdd} {tstart+1*tupd+tl/2} 0 {tstart+4*tupd-tl/2} 0 {tstart+4*tupd+tl/2} {vdd}
+ {tstart+7*tupd-tl/2} {vdd} {tstart+7*tupd+tl/2} 0 {tstart+47*tupd-tl/2} 0 {tstart+47*tupd+tl/2} {vdd} {tstart+50*tupd-tl/2} {vdd} {tstart+50*tupd+tl/2} 0
+ {tstart+53*tupd-tl/2} 0 {tstart+53*tupd+tl/2} {vdd})
vthq0 sthq0 0 pwl(0 {vdd} {tstart+23*tupd-tl/2} {vdd} {tstart+23*tupd+tl/2} 0 {tstart+25*tupd-tl/2} 0 {tstart+25*tupd+tl/2} {vdd}
+ {tstart+26*tupd-tl/2} {vdd} {tstart+26*tupd+tl/2} 0 {tstart+28*tupd-tl/2} 0 {tstart+28*tupd+tl/2} {vdd} {tstart+29*tupd-tl/2} {vdd} {tstart+29*tupd+tl/2} 0
+ {tstart+31*tupd-tl/2} 0 {tstart+31*tupd+tl/2} {vdd} {tstart+69*tupd-tl/2} {vdd} {tstart+69*tupd+tl/2} 0 {tstart+71*tupd-tl/2} 0 {tstart+71*tupd+tl/2} {vdd}
+ {tstart+72*tupd-tl/2} {vdd} {tstart+72*tupd+tl/2} 0 {tstart+74*tupd-tl/2} 0 {tstart+74*tupd+tl/2} {vdd} {tstart+75*tupd-tl/2} {vdd} {tstart+75*tupd+tl/2} 0
+ {tstart+77*tupd-tl/2} 0 {tstart+77*tupd+tl/2} {vdd})
vthq1 sthq1 0 pwl(0 {vdd} {tstart+22*tupd-tl/2} {vdd} {tstart+22*tupd+tl/2} 0 {tstart+32*tupd-tl/2} 0 {tstart+32*tupd+tl/2} {vdd}
+ {tstart+68*tupd-tl/2} {vdd} {tstart+68*tupd+tl/2} 0)
vthq2 sthq2 0 pwl(0 {vdd} {tstart+21*tupd-tl/2} {vdd} {tstart+21*tupd+tl/2} 0 {tstart+33*tupd-tl/2} 0 {tstart+33*tupd+tl/2} {vdd}
+ {tstart+67*tupd-tl/2} {vdd} {tstart+67*tupd+tl/2} 0)
vthq3 sthq3 0 pwl(0 {vdd} {tstart+20*tupd-tl/2} {vdd} {tstart+20*tupd+tl/2} 0 {tstart+34*tupd-tl/2} 0 {tstart+34*tupd+tl/2} {vdd}
+ {tstart+66*tupd-tl/2} {vdd} {tstart+66*tupd+tl/2} 0)
vthq4 sthq4 0 pwl(0 {vdd} {tstart+19*tupd-tl/2} {vdd} {tstart+19*tupd+tl/2} 0 {tstart+35*tupd-tl/2} 0 {tstart+35*tupd+tl/2} {vdd}
+ {tstart+65*tupd-tl/2} {vdd} {tstart+65*tupd+tl/2} 0)
vthq5 sthq5 0 pwl(0 {vdd} {tstart+18*tupd-tl/2} {vdd} {tstart+18*tupd+tl/2} 0 {tstart+36*tupd-tl/2} 0 {tstart+36*tupd+tl/2} {vdd}
+ {tstart+64*tupd-tl/2} {vdd} {tstart+64*tupd+tl/2} 0)
vthq6 sthq6 0 pwl(0 {vdd} {tstart+17*tupd-tl/2} {vdd} {tstart+17*tupd+tl/2} 0 {tstart+37*tupd-tl/2} 0 {tstart+37*tupd+tl/2} {vdd}
+ {tstart+63*tupd-tl/2} {vdd} {tstart+63*tupd+tl/2} 0)
vthq7 sthq7 0 pwl(0 {vdd} {tstart+16*tupd-tl/2} {vdd} {tstart+16*tupd+tl/2} 0 {tstart+38*tupd-tl/2} 0 {tstart+38*tupd+tl/2} {vdd}
+ {tstart+62*tupd-tl/2} {vdd} {tstart+62*tupd+tl/2} 0)
vthq8 sthq8 0 pwl(0 {vdd} {tstart+15*tupd-tl/2} {vdd} {tstart+15*tupd+tl/2} 0 {tstart+39*tupd-tl/2} 0 {tstart+39*tupd+tl/2} {vdd}
+ {tstart+61*tupd-tl/2} {vdd} {tstart+61*tupd+tl/2} 0)
vthq9 sthq9 0 pwl(0 {vdd} {tstart+14*tupd-tl/2} {vdd} {tstart+14*tupd+tl/2} 0 {tstart+40*tupd-tl/2} 0 {tstart+40*tupd+tl/2} {vdd}
+ {tstart+60*tupd-tl/2} {vdd} {tstart+60*tupd+tl/2} 0)
vthq10 sthq10 0 pwl(0 {vdd} {tstart+13*tupd-tl/2} {vdd} {tstart+13*tupd+tl/2} 0 {tstart+41*tupd-tl/2} 0 {tstart+41*tupd+tl/2} {vdd}
+ {tstart+59*tupd-tl/2} {vdd} {tstart+59*tupd+tl/2} 0)
vthq11 sthq11 0 pwl(0 {vdd} {tstart+12*tupd-tl/2} {vdd} {tstart+12*tupd+tl/2} 0 {tstart+42*tupd-tl/2} 0 {tstart+42*tupd+tl/2} {vdd}
+ {tstart+58*tupd-tl/2} {vdd} {tstart+58*tupd+tl/2} 0)
vthq12 sthq12 0 pwl(0 {vdd} {tstart+11*tupd-tl/2} {vdd} {tstart+11*tupd+tl/2} 0 {tstart+43*tupd-tl/2} 0 {tstart+43*tupd+tl/2} {vdd}
+ {tstart+57*tupd-tl/2} {vdd} {tstart+57*tupd+tl/2} 0)
vthq13 sthq13 0 pwl(0 {vdd} {tstart+10*tupd-tl/2} {vdd} {tstart+10*tupd+tl/2} 0 {tstart+44*tupd-tl/2} 0 {tstart+44*tupd+tl/2} {vdd}
+ {tstart+56*tupd-tl/2} {vdd} {tstart+56*tupd+tl/2} 0)
vthq14 sthq14 0 pwl(0 {vdd} {tstart+9*tupd-tl/2} {vdd} {tstart+9*tupd+tl/2} 0 {tstart+45*tupd-tl/2} 0 {tstart+45*tupd+tl/2} {vdd}
+ {tstart+55*tupd-tl/2} {vdd} {tstart+55*tupd+tl/2} 0)
vthq15 sthq15 0 pwl(0 0 {tstart+0*tupd-tl/2} 0 {tstart+0*tupd+tl/2} {vdd} {tstart+2*tupd-tl/2} {vdd} {tstart+2*tupd+tl/2} 0
+ {tstart+3*tupd-tl/2} 0 {tstart+3*tupd+tl/2} {vdd} {tstart+5*tupd-tl/2} {vdd} {tstart+5*tupd+tl/2} 0 {tstart+6*tupd-tl/2} 0 {tstart+6*tupd+tl/2} {vdd}
+ {tstart+8*tupd-tl/2} {vdd} {tstart+8*tupd+tl/2} 0 {tstart+46*tupd-tl/2} 0 {tstart+46*tupd+tl/2} {vdd} {tstart+48*tupd-tl/2} {vdd} {tstart+48*tupd+tl/2} 0
+ {tstart+49*tupd-tl/2} 0 {tstart+49*tupd+tl/2} {vdd} {tstart+51*tupd-tl/2} {vdd} {tstart+51*tupd+tl/2} 0 {tstart+52*tupd-tl/2} 0 {tstart+52*tupd+tl/2} {vdd}
+ {tstart+54*tupd-tl/2} {vdd} {tstart+54*tupd+tl/2} 0)
vsgq0 ssgq0 0 pwl(0 0 {tstart+1*tupd-tl/2} 0 {tstart+1*tupd+tl/2} {vdd} {tstart+4*tupd-tl/2} {vdd} {tstart+4*tupd+tl/2} 0
+ {tstart+7*tupd-tl/2} 0 {tstart+7*tupd+tl/2} {vdd} {tstart+47*tupd-tl/2} {vdd} {tstart+47*tupd+tl/2} 0 {tstart+50*tupd-tl/2} 0 {tstart+50*tupd+tl/2} {vdd}
+ {tstart+53*tupd-tl/2} {vdd} {tstart+53*tupd+tl/2} 0)
vsgq1 ssgq1 0 pwl(0 0 {tstart+24*tupd-tl/2} 0 {tstart+24*tupd+tl/2} {vdd} {tstart+27*tupd-tl/2} {vdd} {tstart+27*tupd+tl/2} 0
+ {tstart+30*tupd-tl/2} 0 {tstart+30*tupd+tl/2} {vdd} {tstart+70*tupd-tl/2} {vdd} {tstart+70*tupd+tl/2} 0 {tstart+73*tupd-tl/2} 0 {tstart+73*tupd+tl/2} {vdd}
+ {tstart+76*tupd-tl/2} {vdd} {tstart+76*tupd+tl/2} 0)

rthi0  sthi0  thi0  1k
rthi1  sthi1  thi1  1k
rthi2  sthi2  thi2  1k
rthi3  sthi3  thi3  1k
rthi4  sthi4  thi4  1k
rthi5  sthi5  thi5  1k
rthi6  sthi6  thi6  1k
rthi7  sthi7  thi7  1k
rthi8  sthi8  thi8  1k
rthi9  sthi9  thi9  1k
rthi10 sthi10 thi10 1k
rthi11 sthi11 thi11 1k
rthi12 sthi12 thi12 1k
rthi13 sthi13 thi13 1k
rthi14 sthi14 thi14 1k
rthi15 sthi15 thi15 1k
rsgi0  ssgi0  sgi0  1k
rsgi1  ssgi1  sgi1  1k
rthq0  sthq0  thq0  1k
rthq1  sthq1  thq1  1k
rthq2  sthq2  thq2  1k
rthq3  sthq3  thq3  1k
rthq4  sthq4  thq4  1k
rthq5  sthq5  thq5  1k
rthq6  sthq6  thq6  1k
rthq7  sthq7  thq7  1k
rthq8  sthq8  thq8  1k
rthq9  sthq9  thq9  1k
rthq10 sthq10 thq10 1k
rthq11 sthq11 thq11 1k
rthq12 sthq12 thq12 1k
rthq13 sthq13 thq13 1k
rthq14 sthq14 thq14 1k
rthq15 sthq15 thq15 1k
rsgq0  ssgq0  sgq0  1k
rsgq1  ssgq1  sgq1  1k

xpi cki_p cki_n ckq_p ckq_n
+ thi0 thi1 thi2 thi3 thi4 thi5 thi6 thi7 thi8 thi9 thi10 thi11 thi12 thi13 thi14 thi15 sgi0 sgi1
+ thq0 thq1 thq2 thq3 thq4 thq5 thq6 thq7 thq8 thq9 thq10 thq11 thq12 thq13 thq14 thq15 sgq0 sgq1
+ ib_pi_i ib_pi_q en pii_p pii_n piq_p piq_n vdd 0 phase_interp

* route estimates on the receiver and interpolator outputs, as in the lane
xwires cki_p cki_n ckq_p ckq_n pii_p pii_n piq_p piq_n 0 clock_wires

* ------------------------------------------------------------------------------
* Sampler bank and its loads, as in the sampler bench
* ------------------------------------------------------------------------------

vdin_p din_p 0 1.225
vdin_n din_n 0 1.175
xsampler din_p din_n pii_p pii_n piq_p piq_n en d0 d1 e0 e1 cki ckq vdd 0 sampler_bank

cw_d0  d0  0 10f
cw_d1  d1  0 10f
cw_e0  e0  0 10f
cw_e1  e1  0 10f
cw_cki cki 0 25f
cw_ckq ckq 0 25f
xld_d0  d0  0 0 0 vdd vdd q_d0 sky130_fd_sc_hd__dlxtp_1
xld_d1  d1  0 0 0 vdd vdd q_d1 sky130_fd_sc_hd__dlxtp_1
xld_e0  e0  0 0 0 vdd vdd q_e0 sky130_fd_sc_hd__dlxtp_1
xld_e1  e1  0 0 0 vdd vdd q_e1 sky130_fd_sc_hd__dlxtp_1
xld_cki cki 0 0 vdd vdd q_cki sky130_fd_sc_hd__inv_1
xld_ckq ckq 0 0 vdd vdd q_ckq sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Walk and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1

* A 20 ps step cap, as in the pi bench, and only the outputs kept.
save pii_p pii_n piq_p piq_n
tran 20p $&tstop

let di = v(pii_p) - v(pii_n)
let dq = v(piq_p) - v(piq_n)

* Every rising crossing from 1 ns before the first update to the end. A
* cycle's step is how far its period differs from 1 ns. A runt adds a rising
* and a falling crossing and leaves a period under 0.5 ns, and a lost edge
* leaves one over 1.5 ns. Between two rising crossings there must be exactly
* one falling crossing.
let ws = tstart - 1n
let max_step_deg    = 0
let extra_crossings = 0
let worst_at        = 0
let cycles          = 0

let k = 0
while k < 2
  if k eq 0
    let d = di
  else
    let d = dq
  end
  let n    = length(d)
  let tm   = time[1,n-1]
  let pos  = d gt 0
  let up   = (pos[1,n-1] - pos[0,n-2]) gt 0
  let down = (pos[0,n-2] - pos[1,n-1]) gt 0
  let nr   = floor(mean(up*(tm ge ws))*length(up) + 0.5)
  meas tran first when d=0 rise=1 from=$&ws
  meas tran last  when d=0 rise=$&nr from=$&ws
  let nf = floor(mean(down*(tm gt first)*(tm lt last))*length(down) + 0.5)
  let extra_crossings = extra_crossings + abs(nf - (nr - 1))

  let r    = 2
  let prev = first
  while r <= nr
    meas tran tr when d=0 rise=$&r from=$&ws
    let step = abs(tr - prev - 1n)*360/1n
    if step > 180
      let extra_crossings = extra_crossings + 1
    end
    if step > max_step_deg
      let max_step_deg = step
      let worst_at     = tr
    end
    let prev = tr
    let r    = r + 1
  end
  let cycles = cycles + nr - 1
  let k = k + 1
end

echo "cycles compared $&cycles, largest step ends at $&worst_at s"
echo "max_step_deg = $&max_step_deg"
echo "extra_crossings = $&extra_crossings"
rusage totiter tranpoints
.endc

.end
