Phase interpolator phase against code, I and Q slices
* ------------------------------------------------------------------------------
* pi.sp  Interpolator phase, INL and steps over all 64 codes
* ------------------------------------------------------------------------------

.include "spice/phase_interp.spice"

* Code 0 read 4.5 degrees early when it was measured 4.8 ns into the run,
* so the count starts at 6.6 ns.
.param tcode  = 2n
.param tstart = 6.6n
.param tstop  = {tstart + 64*tcode + 6n}
.param cm     = 1.35
.param half   = 0.15
.param tedge  = 100p
.csparam tcode  = {tcode}
.csparam tstart = {tstart}
.csparam tstop  = {tstop}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdut   vdd   0 {vdd}
vbench vb    0 {vdd}
ibi    vb ibias_i 20u
ibq    vb ibias_q 20u

* ------------------------------------------------------------------------------
* CML clocks, 0.6 Vppd, I crossing at whole ns, Q 250 ps later
* ------------------------------------------------------------------------------

vip sip 0 pulse({cm-half} {cm+half} 0.95n {tedge} {tedge} {0.5n-tedge} 1n)
vin sin 0 pulse({cm+half} {cm-half} 0.95n {tedge} {tedge} {0.5n-tedge} 1n)
vqp sqp 0 pulse({cm-half} {cm+half} 1.2n  {tedge} {tedge} {0.5n-tedge} 1n)
vqn sqn 0 pulse({cm+half} {cm-half} 1.2n  {tedge} {tedge} {0.5n-tedge} 1n)
rip sip cki_p 50
rin sin cki_n 50
rqp sqp ckq_p 50
rqn sqn ckq_n 50

* ------------------------------------------------------------------------------
* CMOS register clocks, Q phase for the I decoder and I phase for the Q decoder
* ------------------------------------------------------------------------------

vcki cksi 0 pulse(0 {vdd} 1.2n  50p 50p 450p 1n)
vckq cksq 0 pulse(0 {vdd} 0.95n 50p 50p 450p 1n)
xcki1 cksi 0 0 vb vb cki_b    sky130_fd_sc_hd__inv_2
xcki2 cki_b 0 0 vb vb ck_for_i sky130_fd_sc_hd__inv_4
xckq1 cksq 0 0 vb vb ckq_b    sky130_fd_sc_hd__inv_2
xckq2 ckq_b 0 0 vb vb ck_for_q sky130_fd_sc_hd__inv_4

* ------------------------------------------------------------------------------
* Gray code count, one step every tcode, code_q = code_i + 16
* ------------------------------------------------------------------------------

vg0  sg0  0 pulse(0 {vdd} {tstart+1*tcode}  {tedge} {tedge} {2*tcode-tedge}  {4*tcode})
vg1  sg1  0 pulse(0 {vdd} {tstart+2*tcode}  {tedge} {tedge} {4*tcode-tedge}  {8*tcode})
vg2  sg2  0 pulse(0 {vdd} {tstart+4*tcode}  {tedge} {tedge} {8*tcode-tedge}  {16*tcode})
vg3  sg3  0 pulse(0 {vdd} {tstart+8*tcode}  {tedge} {tedge} {16*tcode-tedge} {32*tcode})
vg4  sg4  0 pulse(0 {vdd} {tstart+16*tcode} {tedge} {tedge} {32*tcode-tedge} {64*tcode})
vg5  sg5  0 pulse(0 {vdd} {tstart+32*tcode} {tedge} {tedge} {32*tcode-tedge} {64*tcode})
vq3  sq3  0 pulse({vdd} 0 {tstart+8*tcode}  {tedge} {tedge} {16*tcode-tedge} {32*tcode})
vq4  sq4  0 pulse({vdd} 0 {tstart+32*tcode} {tedge} {tedge} {32*tcode-tedge} {64*tcode})
vq5  sq5  0 pulse(0 {vdd} {tstart+16*tcode} {tedge} {tedge} {32*tcode-tedge} {64*tcode})

xbi0 sg0 0 0 vb vb gi0 sky130_fd_sc_hd__buf_1
xbi1 sg1 0 0 vb vb gi1 sky130_fd_sc_hd__buf_1
xbi2 sg2 0 0 vb vb gi2 sky130_fd_sc_hd__buf_1
xbi3 sg3 0 0 vb vb gi3 sky130_fd_sc_hd__buf_1
xbi4 sg4 0 0 vb vb gi4 sky130_fd_sc_hd__buf_1
xbi5 sg5 0 0 vb vb gi5 sky130_fd_sc_hd__buf_1
xbq0 sg0 0 0 vb vb gq0 sky130_fd_sc_hd__buf_1
xbq1 sg1 0 0 vb vb gq1 sky130_fd_sc_hd__buf_1
xbq2 sg2 0 0 vb vb gq2 sky130_fd_sc_hd__buf_1
xbq3 sq3 0 0 vb vb gq3 sky130_fd_sc_hd__buf_1
xbq4 sq4 0 0 vb vb gq4 sky130_fd_sc_hd__buf_1
xbq5 sq5 0 0 vb vb gq5 sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Interpolator and its load, 2 x 20 fF per output
* ------------------------------------------------------------------------------

xdut cki_p cki_n ckq_p ckq_n gi0 gi1 gi2 gi3 gi4 gi5 gq0 gq1 gq2 gq3 gq4 gq5
+ ck_for_i ck_for_q ibias_i ibias_q vb pii_p pii_n piq_p piq_n vdd 0 phase_interp

xlip1 pii_p 0 sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xlip2 pii_p 0 sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xlin1 pii_n 0 sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xlin2 pii_n 0 sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xlqp1 piq_p 0 sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xlqp2 piq_p 0 sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xlqn1 piq_n 0 sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xlqn2 piq_n 0 sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95

* ------------------------------------------------------------------------------
* Sweep and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 25p $&tstop

let dref = v(cki_p) - v(cki_n)
let di   = v(pii_p) - v(pii_n)
let dq   = v(piq_p) - v(piq_n)
let cmo  = (v(pii_p) + v(pii_n) + v(piq_p) + v(piq_n))/4
let ckri = v(ck_for_i)
let ckrq = v(ck_for_q)

meas tran tref when dref=0 rise=1 from=20n

let phi  = vector(64)*0
let phq  = vector(64)*0
let ppi  = vector(64)*0
let ppq  = vector(64)*0
let ws   = 0
let we   = 0

* Each code reaches the slice half a clock after the edge that captures
* it, and the crossing is taken from 1.5 ns after that edge.
let c = 0
while c < 64
  let tc = tstart + c*tcode
  meas tran tcapi when ckri=0.9 rise=1 from=$&tc
  let ws = tcapi + 1.5n
  let we = ws + 1n
  meas tran touti when di=0 rise=1 from=$&ws
  meas tran hii max di from=$&ws to=$&we
  meas tran loi min di from=$&ws to=$&we
  let x = (touti - tref)*1e9
  let phi[c] = 360*(x - floor(x))
  let ppi[c] = hii - loi

  meas tran tcapq when ckrq=0.9 rise=1 from=$&tc
  let ws = tcapq + 1.5n
  let we = ws + 1n
  meas tran toutq when dq=0 rise=1 from=$&ws
  meas tran hiq max dq from=$&ws to=$&we
  meas tran loq min dq from=$&ws to=$&we
  let x = (toutq - tref)*1e9
  let phq[c] = 360*(x - floor(x))
  let ppq[c] = hiq - loq
  let c = c + 1
end

* Unwrap so that the phase rises with the code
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

let codes = vector(64)
let ri = phi - 5.625*codes
let rq = phq - 5.625*codes
let ri = ri - mean(ri)
let rq = rq - mean(rq)
let inl_i = vecmax(abs(ri))
let inl_q = vecmax(abs(rq))

let si = vector(64)*0
let sq = vector(64)*0
let c = 0
while c < 63
  let si[c] = phi[c+1] - phi[c]
  let sq[c] = phq[c+1] - phq[c]
  let c = c + 1
end
let si[63] = phi[0] + 360 - phi[63]
let sq[63] = phq[0] + 360 - phq[63]

let dqs = phq - phi - 90
let dqs = dqs - 360*floor((dqs + 180)/360)

meas tran idd_avg avg i(vdut) from=$&tstart to=$&tstop
meas tran cm_avg avg cmo from=$&tstart to=$&tstop

echo "code  phase_i  phase_q  vppd_i  vppd_q"
let c = 0
while c < 64
  let a1 = phi[c]
  let a2 = phq[c]
  let a3 = ppi[c]
  let a4 = ppq[c]
  echo "$&c  $&a1  $&a2  $&a3  $&a4"
  let c = c + 1
end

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
let swing_mv = 1000*vecmin(ppi)
if 1000*vecmin(ppq) < swing_mv
  let swing_mv = 1000*vecmin(ppq)
end
let swing_max_mv = 1000*vecmax(ppi)
if 1000*vecmax(ppq) > swing_max_mv
  let swing_max_mv = 1000*vecmax(ppq)
end
let dq_spacing_deg = vecmax(abs(dqs))
let cm_v           = cm_avg
let idd_ma         = -1000*idd_avg
let delay_ps       = phi[0]/0.36

echo "inl_deg = $&inl_deg"
echo "min_step_deg = $&min_step_deg"
echo "max_step_deg = $&max_step_deg"
echo "dq_spacing_deg = $&dq_spacing_deg"
echo "swing_mv = $&swing_mv"
echo "swing_max_mv = $&swing_max_mv"
echo "cm_v = $&cm_v"
echo "idd_ma = $&idd_ma"
echo "delay_ps = $&delay_ps"
.endc

.end
