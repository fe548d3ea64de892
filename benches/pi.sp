Phase interpolator phase, swing, slope and common mode over all codes
* ------------------------------------------------------------------------------
* pi.sp  Interpolator phase table from the clock receivers into the sampler bank
* ------------------------------------------------------------------------------

.include "spice/clocking.spice"
.include "spice/phase_interp.spice"
.include "spice/sampler_bank.spice"
.include "spice/clock_wires.spice"

* Each code is held for two clock periods and read in the 1 ns window that
* starts tsettle after its lines change. One period would read some codes only
* 0.5 ns after a step. Code 0 comes again at the end of the turn, and
* settle_deg is how far its two readings differ.
.param tcode   = 2n
.param tsettle = 1n
.param tstart  = 8n
.param tl      = 50p
.param tsign   = {tcode-100p}
.param ncodes  = 65
.param tend    = {tstart + ncodes*tcode}

* The slope of the last window reads 10 ps past a crossing that can fall at
* its very end, so the run goes on a little longer.
.param tstop   = {tend + 100p}
.csparam tcode   = {tcode}
.csparam tsettle = {tsettle}
.csparam tstart  = {tstart}
.csparam tend    = {tend}
.csparam tstop   = {tstop}

* bench clocks as in the lane: 1.3 V common mode, 0.8 V open-circuit swing a
* side, 100 ps edges, 50 ohm, Q a quarter period after I
.param ckcm   = 1.3
.param ckhalf = 0.4
.param tedge  = 100p
.param tper   = 1n
.param tquad  = 250p
.csparam tref = {tedge/2}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

* The interpolator has its own source, so its current is read alone.
vpi   vdd_pi 0 {vdd}
vdd   vdd    0 {vdd}
vb    vb     0 {vdd}
ven   en     0 {vdd}
iiref vb iref 20u

xbias iref en ib_ctle1 ib_ctle2 ib_pi_i ib_pi_q ib_ck_i ib_ck_q vdd 0 bias_gen
xlctle1 ib_ctle1 ib_ctle1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0
xlctle2 ib_ctle2 ib_ctle2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0

* ------------------------------------------------------------------------------
* Bench clocks and receivers
* ------------------------------------------------------------------------------

* The bench clocks are breakpoint-free trapezoids with the edges of a PULSE:
* a triangle wave clipped by a smooth limiter, the rising edge centred tedge/2
* after its delay. A PULSE puts a breakpoint at each of its corners, eight a
* nanosecond for the four clocks, and the step restarts from a tenth of its
* size at each one.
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
* Interpolator lines, code c from tstart + c*tcode, Q slice at c + 16
* ------------------------------------------------------------------------------

* therm_i[j] is high for codes j+1 to 31-j of each half turn, and therm_q[j]
* low for codes 16-j to 16+j. A sign changes at the end of the boundary code,
* where its pair is empty, just before the next code brings the first unit
* in. Each line is driven through 1 kohm, about the output resistance of the
* logic's flops. The lines stay PULSE sources: with their breakpoints the run
* takes only about 7 % more time points than its step cap alone would give.
vthi0  sthi0  0 pulse(0 {vdd} {tstart+1*tcode-tl/2} {tl} {tl} {31*tcode-tl} {32*tcode})
vthi1  sthi1  0 pulse(0 {vdd} {tstart+2*tcode-tl/2} {tl} {tl} {29*tcode-tl} {32*tcode})
vthi2  sthi2  0 pulse(0 {vdd} {tstart+3*tcode-tl/2} {tl} {tl} {27*tcode-tl} {32*tcode})
vthi3  sthi3  0 pulse(0 {vdd} {tstart+4*tcode-tl/2} {tl} {tl} {25*tcode-tl} {32*tcode})
vthi4  sthi4  0 pulse(0 {vdd} {tstart+5*tcode-tl/2} {tl} {tl} {23*tcode-tl} {32*tcode})
vthi5  sthi5  0 pulse(0 {vdd} {tstart+6*tcode-tl/2} {tl} {tl} {21*tcode-tl} {32*tcode})
vthi6  sthi6  0 pulse(0 {vdd} {tstart+7*tcode-tl/2} {tl} {tl} {19*tcode-tl} {32*tcode})
vthi7  sthi7  0 pulse(0 {vdd} {tstart+8*tcode-tl/2} {tl} {tl} {17*tcode-tl} {32*tcode})
vthi8  sthi8  0 pulse(0 {vdd} {tstart+9*tcode-tl/2} {tl} {tl} {15*tcode-tl} {32*tcode})
vthi9  sthi9  0 pulse(0 {vdd} {tstart+10*tcode-tl/2} {tl} {tl} {13*tcode-tl} {32*tcode})
vthi10 sthi10 0 pulse(0 {vdd} {tstart+11*tcode-tl/2} {tl} {tl} {11*tcode-tl} {32*tcode})
vthi11 sthi11 0 pulse(0 {vdd} {tstart+12*tcode-tl/2} {tl} {tl} {9*tcode-tl} {32*tcode})
vthi12 sthi12 0 pulse(0 {vdd} {tstart+13*tcode-tl/2} {tl} {tl} {7*tcode-tl} {32*tcode})
vthi13 sthi13 0 pulse(0 {vdd} {tstart+14*tcode-tl/2} {tl} {tl} {5*tcode-tl} {32*tcode})
vthi14 sthi14 0 pulse(0 {vdd} {tstart+15*tcode-tl/2} {tl} {tl} {3*tcode-tl} {32*tcode})
vthi15 sthi15 0 pulse(0 {vdd} {tstart+16*tcode-tl/2} {tl} {tl} {1*tcode-tl} {32*tcode})
vthq0  sthq0  0 pulse({vdd} 0 {tstart+16*tcode-tl/2} {tl} {tl} {1*tcode-tl} {32*tcode})
vthq1  sthq1  0 pulse({vdd} 0 {tstart+15*tcode-tl/2} {tl} {tl} {3*tcode-tl} {32*tcode})
vthq2  sthq2  0 pulse({vdd} 0 {tstart+14*tcode-tl/2} {tl} {tl} {5*tcode-tl} {32*tcode})
vthq3  sthq3  0 pulse({vdd} 0 {tstart+13*tcode-tl/2} {tl} {tl} {7*tcode-tl} {32*tcode})
vthq4  sthq4  0 pulse({vdd} 0 {tstart+12*tcode-tl/2} {tl} {tl} {9*tcode-tl} {32*tcode})
vthq5  sthq5  0 pulse({vdd} 0 {tstart+11*tcode-tl/2} {tl} {tl} {11*tcode-tl} {32*tcode})
vthq6  sthq6  0 pulse({vdd} 0 {tstart+10*tcode-tl/2} {tl} {tl} {13*tcode-tl} {32*tcode})
vthq7  sthq7  0 pulse({vdd} 0 {tstart+9*tcode-tl/2} {tl} {tl} {15*tcode-tl} {32*tcode})
vthq8  sthq8  0 pulse({vdd} 0 {tstart+8*tcode-tl/2} {tl} {tl} {17*tcode-tl} {32*tcode})
vthq9  sthq9  0 pulse({vdd} 0 {tstart+7*tcode-tl/2} {tl} {tl} {19*tcode-tl} {32*tcode})
vthq10 sthq10 0 pulse({vdd} 0 {tstart+6*tcode-tl/2} {tl} {tl} {21*tcode-tl} {32*tcode})
vthq11 sthq11 0 pulse({vdd} 0 {tstart+5*tcode-tl/2} {tl} {tl} {23*tcode-tl} {32*tcode})
vthq12 sthq12 0 pulse({vdd} 0 {tstart+4*tcode-tl/2} {tl} {tl} {25*tcode-tl} {32*tcode})
vthq13 sthq13 0 pulse({vdd} 0 {tstart+3*tcode-tl/2} {tl} {tl} {27*tcode-tl} {32*tcode})
vthq14 sthq14 0 pulse({vdd} 0 {tstart+2*tcode-tl/2} {tl} {tl} {29*tcode-tl} {32*tcode})
vthq15 sthq15 0 pulse({vdd} 0 {tstart+1*tcode-tl/2} {tl} {tl} {31*tcode-tl} {32*tcode})
vsgi0  ssgi0  0 pulse(0 {vdd} {tstart+16*tcode+tsign-tl/2} {tl} {tl} {32*tcode-tl} {64*tcode})
vsgi1  ssgi1  0 pulse(0 {vdd} {tstart+32*tcode+tsign-tl/2} {tl} {tl} {32*tcode-tl} {64*tcode})
vsgq0  ssgq0  0 pulse({vdd} 0 {tstart+32*tcode+tsign-tl/2} {tl} {tl} {32*tcode-tl} {64*tcode})
vsgq1  ssgq1  0 pulse(0 {vdd} {tstart+16*tcode+tsign-tl/2} {tl} {tl} {32*tcode-tl} {64*tcode})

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
+ ib_pi_i ib_pi_q en pii_p pii_n piq_p piq_n vdd_pi 0 phase_interp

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
* Sweep and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1

* A 20 ps step cap halves the time points of a 10 ps run. Against one it
* moved a code's phase by at most 0.3 degree and its swing by at most 8.3 mV,
* and the printed figures by far less. Only the outputs and the slices'
* supply are kept, because the figures read nothing else.
save pii_p pii_n piq_p piq_n vpi#branch
tran 20p $&tstop

let di = v(pii_p) - v(pii_n)
let dq = v(piq_p) - v(piq_n)
let ci = (v(pii_p) + v(pii_n))/2
let cq = (v(piq_p) + v(piq_n))/2

let n   = 65
let phi = vector(n)*0
let phq = vector(n)*0
let spi = vector(n)*0
let spq = vector(n)*0
let sli = vector(n)*0
let slq = vector(n)*0
let cmi = vector(n)*0
let cmq = vector(n)*0

* Phase from the rising crossing in a 1 ns window, slope at both crossings
* from points 10 ps either side.
let c = 0
while c < n
  let ws = tstart + c*tcode + tsettle
  let we = ws + 1n

  meas tran tri when di=0 rise=1 from=$&ws
  meas tran tfi when di=0 fall=1 from=$&ws
  let ta = tri - 10p
  let tb = tri + 10p
  meas tran ra find di at=$&ta
  meas tran rb find di at=$&tb
  let ta = tfi - 10p
  let tb = tfi + 10p
  meas tran fa find di at=$&ta
  meas tran fb find di at=$&tb
  meas tran hi max di from=$&ws to=$&we
  meas tran lo min di from=$&ws to=$&we
  meas tran av avg ci from=$&ws to=$&we
  let x = (tri - tref)/1n
  let phi[c] = 360*(x - floor(x))
  let spi[c] = hi - lo
  let sli[c] = (rb - ra)/20p*1e-9
  if (fa - fb)/20p*1e-9 < sli[c]
    let sli[c] = (fa - fb)/20p*1e-9
  end
  let cmi[c] = av

  meas tran trq when dq=0 rise=1 from=$&ws
  meas tran tfq when dq=0 fall=1 from=$&ws
  let ta = trq - 10p
  let tb = trq + 10p
  meas tran ra find dq at=$&ta
  meas tran rb find dq at=$&tb
  let ta = tfq - 10p
  let tb = tfq + 10p
  meas tran fa find dq at=$&ta
  meas tran fb find dq at=$&tb
  meas tran hi max dq from=$&ws to=$&we
  meas tran lo min dq from=$&ws to=$&we
  meas tran av avg cq from=$&ws to=$&we
  let x = (trq - tref)/1n
  let phq[c] = 360*(x - floor(x))
  let spq[c] = hi - lo
  let slq[c] = (rb - ra)/20p*1e-9
  if (fa - fb)/20p*1e-9 < slq[c]
    let slq[c] = (fa - fb)/20p*1e-9
  end
  let cmq[c] = av
  let c = c + 1
end

* code 0 again after the whole turn
let x = phi[64] - phi[0]
let settle_deg = abs(x - 360*floor(x/360 + 0.5))
let x = phq[64] - phq[0]
if abs(x - 360*floor(x/360 + 0.5)) > settle_deg
  let settle_deg = abs(x - 360*floor(x/360 + 0.5))
end

* unwrap so that the phase rises with the code
let c = 1
while c < 64
  while phi[c] < phi[c-1] - 180
    let phi[c] = phi[c] + 360
  end
  while phq[c] < phq[c-1] - 180
    let phq[c] = phq[c] + 360
  end
  let c = c + 1
end

* INL against 5.625 degrees a code, offset removed; steps include 63 to 0
let ri = vector(64)*0
let rq = vector(64)*0
let si = vector(64)*0
let sq = vector(64)*0
let c = 0
while c < 64
  let ri[c] = phi[c] - 5.625*c
  let rq[c] = phq[c] - 5.625*c
  let c = c + 1
end
let ri = ri - mean(ri)
let rq = rq - mean(rq)
let c = 0
while c < 63
  let si[c] = phi[c+1] - phi[c]
  let sq[c] = phq[c+1] - phq[c]
  let c = c + 1
end
let si[63] = phi[0] + 360 - phi[63]
let sq[63] = phq[0] + 360 - phq[63]

* Q against I, from 90 degrees
let dqs = vector(64)*0
let c = 0
while c < 64
  let x = phq[c] - phi[c] - 90
  let dqs[c] = x - 360*floor(x/360 + 0.5)
  let c = c + 1
end

meas tran idd_avg avg i(vpi) from=$&tstart to=$&tend

echo "code  phase_i  phase_q  swing_i  swing_q  slope_i  slope_q  cm_i  cm_q"
let c = 0
while c < 64
  let a1 = phi[c]
  let a2 = phq[c]
  let a3 = 1000*spi[c]
  let a4 = 1000*spq[c]
  let a5 = sli[c]
  let a6 = slq[c]
  let a7 = cmi[c]
  let a8 = cmq[c]
  echo "$&c  $&a1  $&a2  $&a3  $&a4  $&a5  $&a6  $&a7  $&a8"
  let c = c + 1
end

* worse slice of each figure
let inl_i = vecmax(abs(ri))
let inl_q = vecmax(abs(rq))
let inl_deg = inl_i
if inl_q > inl_deg
  let inl_deg = inl_q
end
let min_step_deg = vecmin(si)
if vecmin(sq) < min_step_deg
  let min_step_deg = vecmin(sq)
end
let max_step_deg = vecmax(si)
if vecmax(sq) > max_step_deg
  let max_step_deg = vecmax(sq)
end
let swing_mv = 1000*vecmin(spi[0,63])
if 1000*vecmin(spq[0,63]) < swing_mv
  let swing_mv = 1000*vecmin(spq[0,63])
end
let slope_mv_ps = vecmin(sli[0,63])
if vecmin(slq[0,63]) < slope_mv_ps
  let slope_mv_ps = vecmin(slq[0,63])
end
let cm_min_v = vecmin(cmi[0,63])
if vecmin(cmq[0,63]) < cm_min_v
  let cm_min_v = vecmin(cmq[0,63])
end
let cm_max_v = vecmax(cmi[0,63])
if vecmax(cmq[0,63]) > cm_max_v
  let cm_max_v = vecmax(cmq[0,63])
end
let dq_spacing_deg = vecmax(abs(dqs))
let idd_slice_ma   = -1000*idd_avg/2

echo "inl_i_deg = $&inl_i"
echo "inl_q_deg = $&inl_q"
echo "inl_deg = $&inl_deg"
echo "min_step_deg = $&min_step_deg"
echo "max_step_deg = $&max_step_deg"
echo "swing_mv = $&swing_mv"
echo "slope_mv_ps = $&slope_mv_ps"
echo "cm_min_v = $&cm_min_v"
echo "cm_max_v = $&cm_max_v"
echo "dq_spacing_deg = $&dq_spacing_deg"
echo "settle_deg = $&settle_deg"
echo "idd_slice_ma = $&idd_slice_ma"
rusage totiter tranpoints
.endc

.end
