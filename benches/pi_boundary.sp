Phase interpolator through every quadrant boundary with skewed code bits
* ------------------------------------------------------------------------------
* pi_boundary.sp  Quadrant boundary steps, phase jumps and runts
* ------------------------------------------------------------------------------

.include "spice/phase_interp.spice"

.param cm    = 1.35
.param half  = 0.15
.param tedge = 100p
.param tbit  = 100p

* Step times, placed on the capture edges by the probe run in .control
.param u1 = 4n   d1 = 9n
.param j2 = 18n  u2 = 22n  d2 = 27n
.param j3 = 36n  u3 = 40n  d3 = 45n
.param j4 = 54n  u4 = 58n  d4 = 63n

* Bit skew, spread over 300 ps and reversed between the two codes
.param ski3 = 180p  ski4 = 240p  ski5 = 300p
.param skq3 = 120p  skq4 = 60p   skq5 = 0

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
* CMOS register clocks
* ------------------------------------------------------------------------------

vcki cksi 0 pulse(0 {vdd} 1.2n  50p 50p 450p 1n)
vckq cksq 0 pulse(0 {vdd} 0.95n 50p 50p 450p 1n)
xcki1 cksi 0 0 vb vb cki_b    sky130_fd_sc_hd__inv_2
xcki2 cki_b 0 0 vb vb ck_for_i sky130_fd_sc_hd__inv_4
xckq1 cksq 0 0 vb vb ckq_b    sky130_fd_sc_hd__inv_2
xckq2 ckq_b 0 0 vb vb ck_for_q sky130_fd_sc_hd__inv_4

* ------------------------------------------------------------------------------
* Code bits
* ------------------------------------------------------------------------------

* code_i steps 15 16 15, 31 32 31, 47 48 47 and 63 0 63, with code_q = code_i + 16.
* Bits 0 to 2 stay low on this path.
vi3 si3 0 pwl(0 {vdd}
+ {j2+ski3} {vdd} {j2+ski3+tbit} 0
+ {j3+ski3} 0     {j3+ski3+tbit} {vdd}
+ {j4+ski3} {vdd} {j4+ski3+tbit} 0)
vi4 si4 0 pwl(0 0
+ {u1+ski4} 0     {u1+ski4+tbit} {vdd}
+ {d1+ski4} {vdd} {d1+ski4+tbit} 0
+ {j2+ski4} 0     {j2+ski4+tbit} {vdd}
+ {u3+ski4} {vdd} {u3+ski4+tbit} 0
+ {d3+ski4} 0     {d3+ski4+tbit} {vdd}
+ {j4+ski4} {vdd} {j4+ski4+tbit} 0)
vi5 si5 0 pwl(0 0
+ {u2+ski5} 0     {u2+ski5+tbit} {vdd}
+ {d2+ski5} {vdd} {d2+ski5+tbit} 0
+ {j3+ski5} 0     {j3+ski5+tbit} {vdd}
+ {u4+ski5} {vdd} {u4+ski5+tbit} 0
+ {d4+ski5} 0     {d4+ski5+tbit} {vdd})
vq3 sq3 0 pwl(0 0
+ {j2+skq3} 0     {j2+skq3+tbit} {vdd}
+ {j3+skq3} {vdd} {j3+skq3+tbit} 0
+ {j4+skq3} 0     {j4+skq3+tbit} {vdd})
vq4 sq4 0 pwl(0 {vdd}
+ {u2+skq4} {vdd} {u2+skq4+tbit} 0
+ {d2+skq4} 0     {d2+skq4+tbit} {vdd}
+ {j3+skq4} {vdd} {j3+skq4+tbit} 0
+ {u4+skq4} 0     {u4+skq4+tbit} {vdd}
+ {d4+skq4} {vdd} {d4+skq4+tbit} 0)
vq5 sq5 0 pwl(0 0
+ {u1+skq5} 0     {u1+skq5+tbit} {vdd}
+ {d1+skq5} {vdd} {d1+skq5+tbit} 0
+ {j2+skq5} 0     {j2+skq5+tbit} {vdd}
+ {u3+skq5} {vdd} {u3+skq5+tbit} 0
+ {d3+skq5} 0     {d3+skq5+tbit} {vdd}
+ {j4+skq5} {vdd} {j4+skq5+tbit} 0)

xbi0 0   0 0 vb vb gi0 sky130_fd_sc_hd__buf_1
xbi1 0   0 0 vb vb gi1 sky130_fd_sc_hd__buf_1
xbi2 0   0 0 vb vb gi2 sky130_fd_sc_hd__buf_1
xbi3 si3 0 0 vb vb gi3 sky130_fd_sc_hd__buf_1
xbi4 si4 0 0 vb vb gi4 sky130_fd_sc_hd__buf_1
xbi5 si5 0 0 vb vb gi5 sky130_fd_sc_hd__buf_1
xbq0 0   0 0 vb vb gq0 sky130_fd_sc_hd__buf_1
xbq1 0   0 0 vb vb gq1 sky130_fd_sc_hd__buf_1
xbq2 0   0 0 vb vb gq2 sky130_fd_sc_hd__buf_1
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
* Probe run, boundary run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1

* Capture edges from a short probe run
* Each step is timed so that the changing bit of one code reaches its
* register at a capture edge, allowing 130 ps for the source edge and the
* buffer. Steps up aim at the I decoder and steps down at the Q decoder.
tran 5p 4n
meas tran capture_i when v(ck_for_i)=0.9 rise=1 from=1n
meas tran capture_q when v(ck_for_q)=0.9 rise=1 from=1n
let lead = 130p
let s = 1
while s < 5
  let ts = 18n*(s - 1)
  let t = ts + 4n
  let edge = capture_i + 1n*ceil((t - capture_i)/1n)
  let u = edge - lead - 240p
  if s eq 2
    let u = edge - lead - 300p
  end
  if s eq 4
    let u = edge - lead - 300p
  end
  let t = ts + 9n
  let edge = capture_q + 1n*ceil((t - capture_q)/1n)
  let d = edge - lead
  if s eq 2
    let d = edge - lead - 60p
  end
  if s eq 4
    let d = edge - lead - 60p
  end
  alterparam u$&s = $&u
  alterparam d$&s = $&d
  let s = s + 1
end
reset
tran 5p 76.5n

let di = v(pii_p) - v(pii_n)
let dq = v(piq_p) - v(piq_n)

let n    = length(di)
let tm   = time[1,n-1]
let edi  = (di[1,n-1] gt 0) - (di[0,n-2] gt 0)
let edq  = (dq[1,n-1] gt 0) - (dq[0,n-2] gt 0)

let max_step_deg    = 0
let extra_crossings = 0
let worst_at        = 0

* One window per block, 3 ns to 17 ns
* Each window must close before the next jump at 18 ns, because a jump is a
* deliberate 90 degree step and would otherwise count as max_step_deg.
let s = 1
while s < 5
  let ws = 18n*(s - 1) + 3n
  let we = 18n*(s - 1) + 17n

  let mask = (tm ge ws)*(tm le we)
  let nri = mean((edi gt 0)*mask)*length(mask)
  let nrq = mean((edq gt 0)*mask)*length(mask)

  meas tran fi when di=0 rise=1 from=$&ws
  meas tran li when di=0 rise=$&nri from=$&ws
  meas tran fq when dq=0 rise=1 from=$&ws
  meas tran lq when dq=0 rise=$&nrq from=$&ws

  let inner = (tm gt fi)*(tm lt li)
  let nfi = mean((edi lt 0)*inner)*length(inner)
  let inner = (tm gt fq)*(tm lt lq)
  let nfq = mean((edq lt 0)*inner)*length(inner)
  let periods_i = floor((li - fi)/1n + 0.5)
  let periods_q = floor((lq - fq)/1n + 0.5)
  let extra_crossings = extra_crossings + abs(nfi - periods_i) + abs(nri - 1 - periods_i)
  let extra_crossings = extra_crossings + abs(nfq - periods_q) + abs(nrq - 1 - periods_q)

  let k = 1
  let prev_i = fi
  let prev_q = fq
  while k < nri
    let kk = k + 1
    meas tran ti when di=0 rise=$&kk from=$&ws
    let step = abs(ti - prev_i - 1n)*360e9
    if step > max_step_deg
      let max_step_deg = step
      let worst_at = ti
    end
    let prev_i = ti
    let k = k + 1
  end
  let k = 1
  while k < nrq
    let kk = k + 1
    meas tran tq when dq=0 rise=$&kk from=$&ws
    let step = abs(tq - prev_q - 1n)*360e9
    if step > max_step_deg
      let max_step_deg = step
      let worst_at = tq
    end
    let prev_q = tq
    let k = k + 1
  end
  echo "window $&s  rises_i $&nri  rises_q $&nrq  falls_i $&nfi  falls_q $&nfq"
  let s = s + 1
end

echo "largest step ends at t $&worst_at"
echo "max_step_deg = $&max_step_deg"
echo "extra_crossings = $&extra_crossings"
.endc

.end
