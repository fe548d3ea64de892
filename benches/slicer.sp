slicer offset testbench
* ------------------------------------------------------------------------------
* slicer.sp  StrongARM slicer input offset at four common modes
* ------------------------------------------------------------------------------

.param vcm_ac     = 1.2
.param span       = 0.16
.param r_source   = 200
.param c_wire_out = 10f
.param clk_hold   = 0
.param t_stop     = 100n

.csparam vcm_ac   = {vcm_ac}
.csparam span     = {span}
.csparam t_stop   = {t_stop}
.csparam vsupply  = {vdd}

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------

vdd vdd 0 {vdd}

* Evaluation from about 0.55 ns to 1.05 ns of every nanosecond. The clock is
* a breakpoint-free trapezoid with the edges of a PULSE: a triangle wave
* clipped by a smooth limiter, rising edge centred at 525 ps. It is held low
* for the first 0.3 ns, as the PULSE was before its first edge, so that the
* AC runs find their operating points in precharge (clk_hold = 0) or in
* evaluation (clk_hold = 1).
.func clip(x) {0.5*(sqrt((x+0.5)*(x+0.5) + 2.5e-3) - sqrt((x-0.5)*(x-0.5) + 2.5e-3))}
.func clock(t, period, edge) {clip((0.25 - abs(t/period + 0.25 - floor(t/period + 0.25) - 0.5))*period/edge)}
bclk clk_src 0 v = {vdd}*max({clk_hold}, u(time - 0.3n)*(0.5 + clock(time - 525p, 1n, 50p)))
rclk clk_src clk_drive 100
xclk1 clk_drive 0 0 vdd vdd clk_mid sky130_fd_sc_hd__inv_1
xclk2 clk_mid 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4

* ------------------------------------------------------------------------------
* Differential input through the source resistance, set by the search below
* ------------------------------------------------------------------------------

vinp src_p 0 ac 1 pwl(0 {vcm_ac-span/4} 1u {vcm_ac-span/4})
vinn src_n 0 pwl(0 {vcm_ac+span/4} 1u {vcm_ac+span/4})
rinp src_p in_p {r_source}
rinn src_n in_n {r_source}

* ------------------------------------------------------------------------------
* Slicer and its loads
* ------------------------------------------------------------------------------

xdut in_p in_n clk out_p out_n vdd 0 strongarm_slicer

cwire_p out_p 0 {c_wire_out}
cwire_n out_n 0 {c_wire_out}
xload_p out_p 0 0 0 vdd vdd load_qp sky130_fd_sc_hd__dlxtp_1
xload_n out_n 0 0 0 vdd vdd load_qn sky130_fd_sc_hd__dlxtp_1

.tran 10p {t_stop}

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------

* Bisection of the differential input at which out_p goes high, one pass
* every two cycles. Each test cycle follows a cycle at -span/2, so the slicer
* always comes from a low decision, as it does on a rising ramp. The run
* stops 200 ps before each evaluation, reads the decision of the cycle before
* and sets the input of the next evaluation 50 ps later. A low decision
* reaches out_p one gate after a high one, and near the threshold at ss_cold
* it took longer than half a cycle, so the read waits until late.

.control
set num_threads=1

let cms    = vector(4)
let cms[0] = 1.05
let cms[1] = 1.10
let cms[2] = 1.20
let cms[3] = 1.45
let passes = 9
let flip   = vector(4)*0
let width  = vector(4)*0
let stuck  = 0

* input points, one change a cycle, the later ones waiting beyond the run
let slot   = floor(vector(404) / 2)
let odd    = vector(404) - 2*slot
let pwp    = (1 - odd)*(1u + slot*1n) + odd*(vcm_ac - span/4)
let pwn    = (1 - odd)*(1u + slot*1n) + odd*(vcm_ac + span/4)
let pwp[0] = 0
let pwn[0] = 0
let n      = 0

let k = 0
let c = 0
let lo = -span/2
let hi = span/2
let pass = 0
let testing = 1
stop when time = 0.35n
run
while c < 4
  let q = v(out_p)[length(time)-1]

  * the test just read moves the bracket
  if k = 0
    let testing = 1
  else
    if testing
      if q > vsupply/2
        let hi = (lo + hi) / 2
      else
        let lo = (lo + hi) / 2
      end
      let pass = pass + 1
    else
      * a reset cycle that decided high means the input never got there
      if q > vsupply/2
        let stuck = 1
      end
    end
  end
  if pass = passes
    let flip[c] = (lo + hi) / 2
    let width[c] = hi - lo
    let c = c + 1
    let lo = -span/2
    let hi = span/2
    let pass = 0
  end

  * next cycle: a reset at -span/2, or a test at the bracket's middle
  let testing = 1 - testing
  let vd = -span/2
  if testing
    let vd = (lo + hi) / 2
  end
  let vcm = 1.2
  if c < 4
    let vcm = cms[c]
  end
  let t_set = k*1n + 0.4n
  let p = 4*n
  let pwp[p+2] = t_set
  let pwp[p+4] = t_set + 20p
  let pwp[p+5] = vcm + vd/2
  let pwp[p+7] = vcm + vd/2
  let pwn[p+2] = t_set
  let pwn[p+4] = t_set + 20p
  let pwn[p+5] = vcm - vd/2
  let pwn[p+7] = vcm - vd/2
  let n = n + 1
  alter @vinp[pwl] = pwp
  alter @vinn[pwl] = pwn

  let k = k + 1
  let t_next = k*1n + 0.35n
  if t_next > t_stop - 1n
    let stuck = 1
    let c = 4
  end
  delete all
  if c < 4
    stop when time = $&t_next
    resume
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* offset referred to the input, positive when in_p must be held low
let offset_cm105_mv = -1000 * flip[0]
let offset_cm110_mv = -1000 * flip[1]
let offset_cm120_mv = -1000 * flip[2]
let offset_cm145_mv = -1000 * flip[3]
let offset_mv = 1000 * vecmax(abs(flip))
let search_width_mv = 1000 * vecmax(width)
echo "offset_cm105_mv = $&offset_cm105_mv"
echo "offset_cm110_mv = $&offset_cm110_mv"
echo "offset_cm120_mv = $&offset_cm120_mv"
echo "offset_cm145_mv = $&offset_cm145_mv"
echo "search_width_mv = $&search_width_mv"
if stuck + (vecmax(abs(flip)) > span/2 - 0.002) > 0
  echo "error: the offset lies beyond the search range of +-span/2 at one common mode"
else
  echo "offset_mv = $&offset_mv"
end

* input capacitance of in_p at 1 GHz, precharge and after a decision
ac lin 1 1g 1g
let cin_precharge_ff = 1e15 * imag(-i(vinp) / v(in_p)) / (2 * pi * 1e9)
echo "cin_precharge_ff = $&cin_precharge_ff"
alterparam clk_hold = 1
reset
ac lin 1 1g 1g
let cin_decided_ff = 1e15 * imag(-i(vinp) / v(in_p)) / (2 * pi * 1e9)
echo "cin_decided_ff = $&cin_decided_ff"
.endc
.end
