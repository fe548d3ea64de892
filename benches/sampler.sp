sampler bank sampling instants and skew on the real clock path
* ------------------------------------------------------------------------------
* sampler.sp  Sampler bank instants and skew behind receivers and interpolator
* ------------------------------------------------------------------------------

.include "spice/clocking.spice"
.include "spice/phase_interp.spice"
.include "spice/sampler_bank.spice"
.include "spice/clock_wires.spice"

* The receivers, divider, interpolator slices and bias that drive the bank,
* from their schematics (make build/bench/sampler_drivers.spice). Where a
* configuration lists these cells, its own copies take their place.
.include "build/bench/sampler_drivers.spice"

* The operating point goes straight to gmin stepping. In one mismatch sample
* at tt the direct first iteration drove a bias resistor's body expression
* of the extracted bank out of range, an error that voids the run although
* gmin stepping then found the same point.
.options noopiter

.param vcm_data   = 1.2
.param step       = 0.1
.param h          = {step/4}
.param t_edge     = 20p
.param r_data     = 200
.param c_wire_out = 10f
.param c_wire_ck  = 25f
.param t_line     = 50p

* The search below ends the run once both codes have settled, and t_stop
* only bounds it.
.param t_stop     = 90n

.csparam vcm_data = {vcm_data}
.csparam h        = {h}
.csparam t_edge   = {t_edge}
.csparam t_line   = {t_line}
.csparam t_stop   = {t_stop}
.csparam vsupply  = {vdd}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

* The bank has its own source, so idd holds no clock path or load current.
vdd     vdd      0 {vdd}
vpath   vdd_path 0 {vdd}
vddload vdd_load 0 {vdd}
iiref   vdd_path iref 20u

xbias iref vdd_path ib_ctle1 ib_ctle2 ib_pi_i ib_pi_q ib_ck_i ib_ck_q vdd_path 0 bias_gen

* ------------------------------------------------------------------------------
* Bench CML clocks, 1.3 V common mode, 0.8 V open circuit, 50 ohm a side
* ------------------------------------------------------------------------------

* The clocks are trapezoids written as B-sources, because the corners of a
* PULSE or PWL source are breakpoints and cost a third of the Newton
* iterations. The I rising crossing falls on every whole nanosecond, Q 250 ps
* later.
*
* Each clock holds its common mode and then rises to the middle of its
* first high phase (t_onset), so the running mean of its first pulse equals
* the steady one. A square wave started at a crossing leaves a quarter cycle
* of swing in the converters' coupling, which then takes several
* nanoseconds to decay. The operating point stays balanced, so the AC run
* below still finds the converters at their trip point.
.param t_clock = 1n
.param t_ramp  = 100p
.param t_onset = {t_clock/4 - t_ramp/4}
.func tri(t) {1 - 4 * abs(t / t_clock - floor(t / t_clock + 0.25) - 0.25)}
.func trap(t) {max(-1, min(1, tri(t) * t_clock / (2 * t_ramp)))}
.func onset(t) {max(0, min(1, 2 * t / t_ramp))}
bck_i_p ck_i_ps 0 v = 1.3 + 0.4 * trap(time) * onset(time - t_onset)
bck_i_n ck_i_ns 0 v = 1.3 - 0.4 * trap(time) * onset(time - t_onset)
bck_q_p ck_q_ps 0 v = 1.3 + 0.4 * trap(time - 250p) * onset(time - 250p - t_onset)
bck_q_n ck_q_ns 0 v = 1.3 - 0.4 * trap(time - 250p) * onset(time - 250p - t_onset)
rck_i_p ck_i_ps ck_i_p 50
rck_i_n ck_i_ns ck_i_n 50
rck_q_p ck_q_ps ck_q_p 50
rck_q_n ck_q_ns ck_q_n 50

xclocking ck_i_p ck_i_n ck_q_p ck_q_n ib_ck_i ib_ck_q cki_p cki_n ckq_p ckq_n clk_ref
+ vdd_path 0 clocking

* ------------------------------------------------------------------------------
* Interpolator lines, lines(16) and lines(32), rewritten to lines(8) and
* lines(24) by the search below
* ------------------------------------------------------------------------------

vthi0  thi0  0 {vdd}
vthi1  thi1  0 {vdd}
vthi2  thi2  0 {vdd}
vthi3  thi3  0 {vdd}
vthi4  thi4  0 {vdd}
vthi5  thi5  0 {vdd}
vthi6  thi6  0 {vdd}
vthi7  thi7  0 {vdd}
vthi8  thi8  0 pwl(0 {vdd} 1u {vdd})
vthi9  thi9  0 pwl(0 {vdd} 1u {vdd})
vthi10 thi10 0 pwl(0 {vdd} 1u {vdd})
vthi11 thi11 0 pwl(0 {vdd} 1u {vdd})
vthi12 thi12 0 pwl(0 {vdd} 1u {vdd})
vthi13 thi13 0 pwl(0 {vdd} 1u {vdd})
vthi14 thi14 0 pwl(0 {vdd} 1u {vdd})
vthi15 thi15 0 pwl(0 {vdd} 1u {vdd})
vsgi0  sgi0  0 pwl(0 {vdd} 1u {vdd})
vsgi1  sgi1  0 0

vthq0  thq0  0 pwl(0 0 1u 0)
vthq1  thq1  0 pwl(0 0 1u 0)
vthq2  thq2  0 pwl(0 0 1u 0)
vthq3  thq3  0 pwl(0 0 1u 0)
vthq4  thq4  0 pwl(0 0 1u 0)
vthq5  thq5  0 pwl(0 0 1u 0)
vthq6  thq6  0 pwl(0 0 1u 0)
vthq7  thq7  0 pwl(0 0 1u 0)
vthq8  thq8  0 0
vthq9  thq9  0 0
vthq10 thq10 0 0
vthq11 thq11 0 0
vthq12 thq12 0 0
vthq13 thq13 0 0
vthq14 thq14 0 0
vthq15 thq15 0 0
vsgq0  sgq0  0 {vdd}
vsgq1  sgq1  0 pwl(0 {vdd} 1u {vdd})

xwires cki_p cki_n ckq_p ckq_n pii_p pii_n piq_p piq_n 0 clock_wires

xpi cki_p cki_n ckq_p ckq_n
+ thi0 thi1 thi2 thi3 thi4 thi5 thi6 thi7 thi8 thi9 thi10 thi11 thi12 thi13 thi14 thi15 sgi0 sgi1
+ thq0 thq1 thq2 thq3 thq4 thq5 thq6 thq7 thq8 thq9 thq10 thq11 thq12 thq13 thq14 thq15 sgq0 sgq1
+ ib_pi_i ib_pi_q vdd_path pii_p pii_n piq_p piq_n vdd_path 0 phase_interp

* zero-volt sensors for the bank's clock load
vsn_ip pii_p bk_ip 0
vsn_in pii_n bk_in 0
vsn_qp piq_p bk_qp 0
vsn_qn piq_n bk_qn 0
iac_ip 0 pii_p dc 0 ac 1

* ------------------------------------------------------------------------------
* Data, rewritten by the search below
* ------------------------------------------------------------------------------

vdata_p src_dp 0 pwl(0 {vcm_data-h} 1u {vcm_data-h})
vdata_n src_dn 0 pwl(0 {vcm_data+h} 1u {vcm_data+h})
rd_p src_dp din_p {r_data}
rd_n src_dn din_n {r_data}

* ------------------------------------------------------------------------------
* Sampler bank and its loads
* ------------------------------------------------------------------------------

xdut din_p din_n bk_ip bk_in bk_qp bk_qn vdd d0 d1 e0 e1 cki ckq vdd 0 sampler_bank

cw_d0 d0 0 {c_wire_out}
cw_d1 d1 0 {c_wire_out}
cw_e0 e0 0 {c_wire_out}
cw_e1 e1 0 {c_wire_out}
xld_d0 d0 0 0 0 vdd_load vdd_load q_d0 sky130_fd_sc_hd__dlxtp_1
xld_d1 d1 0 0 0 vdd_load vdd_load q_d1 sky130_fd_sc_hd__dlxtp_1
xld_e0 e0 0 0 0 vdd_load vdd_load q_e0 sky130_fd_sc_hd__dlxtp_1
xld_e1 e1 0 0 0 vdd_load vdd_load q_e1 sky130_fd_sc_hd__dlxtp_1

cw_cki cki 0 {c_wire_ck}
cw_ckq ckq 0 {c_wire_ck}
xld_cki cki 0 0 vdd_load vdd_load q_cki sky130_fd_sc_hd__inv_1
xld_ckq ckq 0 0 vdd_load vdd_load q_ckq sky130_fd_sc_hd__inv_1

* With a 10 ps step the spacings came within 0.25 ps of a 2 ps run at tt,
* and a 20 ps step moved them by up to 2.7 ps.
.tran 10p {t_stop}

.save v(xdut.ck_d0) v(xdut.ck_e0) v(xdut.ck_d1) v(xdut.ck_e1) v(xdut.conv_d0)
.save v(d0) v(e0) v(d1) v(e1) v(cki) v(ckq) v(vdd)
.save v(pii_p) v(pii_n) v(piq_p) v(piq_n) v(bk_ip) i(vsn_ip) i(vdd)

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------

* The run stops four times a cycle, 900 ps after each slicer's clock pin
* crosses vdd/2, reads that slicer's decision and places its next data step,
* one bisection pass a cycle. The searched quantity is the step time less the
* clock-pin crossing of the same cycle, so the search can run while the
* converters' coupling still settles. It starts at the first calm cycle of
* each code, and a step that falls outside the bracket teaches nothing and
* is placed again. The instants are taken at the first cycle after the
* search whose spacings move less than settle_step.
*
* Every pass follows a decision of the old level by the same slicer,
* because the extracted slicer's threshold follows its last decision at the
* slow corners. A slicer that last decided the new level first gets a
* clearing step t_clear past its bracket, which teaches nothing.
* Vector order is D0, E0, D1, E1.
*
* D0 and D1 are always searched on rising steps and E0 and E1 on falling
* ones, at both codes. A slicer's offset moves its aperture in opposite
* directions for the two step directions, by up to 10 ps each way in
* mismatch samples at ss_cold. Every step reverses the data, so the data is
* turned over t_turn ahead of a step whenever it already sits at the
* step's level.

.control
set num_threads=1

let resolution  = 0.5p
let ap_from     = -24p
let ap_to       = 104p
let ap_near     = 8p
let settle_step = 0.2p
let confirm     = 2p
let tries_max   = 12
let slides_max  = 2
let t_first     = 3n

* Clearing steps can add one step to every pass, so steps_max was raised
* from 250, the count of the two-stop search, by more than half.
let steps_max   = 400
let t_turn      = 100p
let t_read      = 900p
let gap_min     = 100p
let t_clear     = 40p
let polarity    = vector(4)*0
let polarity[0] = 1
let polarity[1] = -1
let polarity[2] = 1
let polarity[3] = -1

let lo       = vector(4)*0 + ap_from
let hi       = vector(4)*0 + ap_to
let ts       = vector(4)*0
let cr       = vector(4)*0
let crp      = vector(4)*0
let ok       = vector(4)*0
let sense    = vector(4)*0
let spc      = vector(4)*0
let spp      = vector(4)*0
let ap16     = vector(4)*0
let wd16     = vector(4)*0
let cr16     = vector(4)*0
let cr8      = vector(4)*0
let move16   = 0
let move8    = 0
let mode     = 1
let t_tog    = 0
let t_jump   = 0
let t_code8  = 0
let bad      = 0
let quiet    = 0
let armed    = 0
let reopened = vector(4)*0
let wlo      = lo
let whi      = hi
let tries    = vector(4)*0
let slides   = vector(4)*0
let stuck    = 0
let fresh    = vector(4)*0 + 1
let clearing = vector(4)*0
let t_placed = 0

* data source points, two a step, placed one step at a time; unused points
* wait beyond the end of the run at the last level
let nst      = 0
let lv       = -1
let slot     = floor(vector(4*steps_max + 4) / 2)
let odd      = vector(4*steps_max + 4) - 2*slot
let pwp      = (1 - odd)*(1u + slot*1n) + odd*(vcm_data - h)
let pwn      = (1 - odd)*(1u + slot*1n) + odd*(vcm_data + h)
let pwp[0]   = 0
let pwn[0]   = 0

* wait until the D0 clock pin has toggled over two whole cycles
*
* Every stop is given twice. A stop on time = t alone was missed when the
* simulator put its point a rounding error before t, and the run then
* went on to t_stop. The second condition stops at the next point.
stop when time = $&t_first
stop when time > $&t_first
run
let c0 = 0
while c0 = 0
  let now = time[length(time)-1]
  let tf = now - 2n
  let tg = now - 1n
  meas tran pin_hi max v(xdut.ck_d0) from=$&tf to=$&tg > /dev/null
  meas tran pin_lo min v(xdut.ck_d0) from=$&tf to=$&tg > /dev/null
  meas tran pin_hi2 max v(xdut.ck_d0) from=$&tg to=$&now > /dev/null
  meas tran pin_lo2 min v(xdut.ck_d0) from=$&tg to=$&now > /dev/null
  if pin_hi - pin_lo > 0.8 * vsupply
    if pin_hi2 - pin_lo2 > 0.8 * vsupply
      meas tran c0 when v(xdut.ck_d0)='vdd/2' rise=1 from=$&tg > /dev/null
    end
  end
  if c0 = 0
    if now > 10n
      let bad = 1
      let c0 = now
    else
      let t_next = now + 1n
      delete all
      stop when time = $&t_next
      stop when time > $&t_next
      resume
    end
  end
end

* first stop, on D0 of the same cycle unless the stall check would take it
* for a stalled run
*
* The threshold was 50 ps, below that of the stall check. The extracted
* bank's later D0 crossing left 77 ps at ss_cold, which passed here and
* then failed as a stall.
let t_next = c0 + t_read
if t_next < time[length(time)-1] + gap_min
  let t_next = c0 + 1n + t_read
end
let slicer = 0

while mode < 6
  let t_last = time[length(time)-1]
  delete all
  stop when time = $&t_next
  stop when time > $&t_next
  resume
  let now = time[length(time)-1]
  if now > t_stop - 2n
    let bad = 1
    let mode = 6
  end

  * A stop that did not move on would read the same crossings again and
  * pass for a settled cycle.
  if now < t_last + gap_min
    let bad = 1
    let mode = 6
  end

  * crossing and decision of the slicer read at this stop
  *
  * Every decision is read t_read after its own clock pin's crossing. With
  * two slicers a stop, E0 and E1 were read 650 ps after theirs, while the
  * extracted slicer's output near its threshold still changed up to 656 ps
  * after the edge at ss_hot and 748 ps at ss_cold.
  if slicer = 0
    set pin = xdut.ck_d0
    set out = d0
  end
  if slicer = 1
    set pin = xdut.ck_e0
    set out = e0
  end
  if slicer = 2
    set pin = xdut.ck_d1
    set out = d1
  end
  if slicer = 3
    set pin = xdut.ck_e1
    set out = e1
  end
  let q = v($out)[length(time)-1]

  * The crossing is measured only when the pin is low somewhere in the first
  * 600 ps of the window and high after that low point, so that one exists.
  * A crossing missed while the clocks still start up would otherwise be a
  * failed measure, which fails the run. Any 600 ps of a running clock hold
  * a low phase, so a stop that falls out of step still finds the next
  * crossing and takes up its place again.
  let tf = now - t_read - 200p
  let tg = tf + 600p
  let ca = 0
  meas tran pin_low min v($pin) from=$&tf to=$&tg > /dev/null
  meas tran t_low min_at v($pin) from=$&tf to=$&tg > /dev/null
  if pin_low < vsupply/2
    meas tran pin_top max v($pin) from=$&t_low to=$&now > /dev/null
    if pin_top > vsupply/2
      meas tran ca when v($pin)='vdd/2' rise=1 from=$&tf > /dev/null
    end
  end
  let crp[slicer] = cr[slicer]
  let cr[slicer] = ca
  let ok[slicer] = 1
  if ca < tf
    let ok[slicer] = 0
  end

  * whether the slicer last decided the level its steps go to, unknown
  * counted as yes
  let fresh[slicer] = 1
  if ok[slicer]
    if polarity[slicer] * (q - vsupply/2) < 0
      let fresh[slicer] = 0
    end
  end

  * bisection on the step time less this cycle's crossing
  *
  * A step outside the bracket, or on a missed crossing, teaches nothing and
  * is placed again.
  let s = slicer
  if ts[s] > 0
    let x = ts[s] - cr[s]
    if ok[s] * (1 - clearing[s])
      if x > lo[s]
        if x < hi[s]
          if sense[s] * (q - vsupply/2) > 0
            let lo[s] = x
          else
            let hi[s] = x
          end
        end
      end
    end
    let ts[s] = 0
    let clearing[s] = 0
  end
  let pending = ts[0] + ts[1] + ts[2] + ts[3]

  * At the E1 stop all four crossings of the cycle are known. The spacings
  * must sit within 60 ps of 250 ps and every crossing must move less than
  * 10 ps a cycle before the instants are taken.
  let calm = 0
  let moved = 1
  if slicer = 3
    let spp = spc
    let spc[0] = cr[1] - cr[0]
    let spc[1] = cr[2] - cr[1]
    let spc[2] = cr[3] - cr[2]
    let spc[3] = cr[0] + 1n - cr[3]
    let calm = 1
    if vecmax(abs(spc - 250p)) > 60p
      let calm = 0
    end
    if vecmax(abs(cr - crp - 1n)) > 10p
      let calm = 0
    end
    if ok[0] + ok[1] + ok[2] + ok[3] < 4
      let calm = 0
    end
    if calm
      let moved = vecmax(abs(spc - spp))
    end
    let quiet = 0
    if moved < settle_step
      let quiet = 1
    end
    if calm
      if now > t_code8 + 2n
        let armed = 1
      end
    end
  end
  * A search ends when its bracket is narrower than resolution or after
  * tries_max steps in one bracket, since a crossing that alternates from
  * cycle to cycle can keep putting steps outside a narrow bracket. A
  * bracket that closed on an edge of its window, other than the outer
  * limits, is moved to centre on that edge and searched again, at most
  * slides_max times a code.
  let finished = 0
  let s = 0
  while s < 4
    let ended = 0
    if hi[s] - lo[s] <= resolution
      let ended = 1
    end
    if tries[s] >= tries_max
      let ended = 1
    end
    if ended
      let slide = 0
      if hi[s] > whi[s] - 0.01p
        if whi[s] < ap_to - 0.01p
          let slide = 1
          let edge = whi[s]
        end
      end
      if lo[s] < wlo[s] + 0.01p
        if wlo[s] > ap_from + 0.01p
          let slide = 1
          let edge = wlo[s]
        end
      end
      if slide
        if slides[s] < slides_max
          let lo[s] = edge - confirm
          let hi[s] = edge + confirm
          let wlo[s] = lo[s]
          let whi[s] = hi[s]
          let tries[s] = 0
          let slides[s] = slides[s] + 1
          let ended = 0
        else
          let stuck = 1
        end
      end
    end
    let finished = finished + ended
    let s = s + 1
  end

  let searched = 0
  if finished = 4
    if pending = 0
      if vecmin(reopened) > 0
        let searched = 1
      end
    end
  end

  * code 16: search, then settle and jump to code 8
  if mode = 1
    if searched
      let ap16 = (lo + hi) / 2
      let wd16 = hi - lo
      let lo = ap16 - ap_near
      let hi = ap16 + ap_near
      let wlo = lo
      let whi = hi
      let tries = vector(4)*0
      let slides = vector(4)*0
      let searched = 0
      let reopened = vector(4)*0
      let mode = 2
    end
  end
  let jump = 0
  if mode = 2
    if moved < settle_step
      let cr16 = cr
      let move16 = moved
      let jump = 1
      * a cycle later than the stop at B of the two-stop search, whose
      * phase it keeps, because the E1 stop comes after that sign change
      let t_jump = cr[0] + 3n
      let t_code8 = t_jump + 500p
      let quiet = 0
      let armed = 0
      let mode = 3
    end
  end

  * code 8: search, toggle, settle
  if mode = 3
    if searched
      let mode = 4
    end
  end
  if mode = 5
    if now > t_tog + 1300p
      if moved < settle_step
        let cr8 = cr
        let move8 = moved
        let mode = 6
      end
    end
  end

  * Next cycle's steps of the same two slicers, on the extrapolated
  * crossing. Each search starts after the first calm cycle of its code.
  * Passes made while the crossings still moved by more than 10 ps a cycle
  * gave wrong decisions in mismatch samples at ss_hot.
  let changed = 0
  let search = 0
  if mode = 1
    let search = armed
  end
  if mode = 3
    let search = armed
  end
  * The first cycles of a search run while the clock paths still settle,
  * and the clock-pin edge and so the aperture settle with them. The bracket
  * of each slicer is therefore opened again to confirm either side of its
  * middle in the first settled cycle, so that the last passes are all made
  * on settled paths.
  if search
    let s = slicer
    if quiet
      if reopened[s] = 0
        if hi[s] - lo[s] < 2*confirm
          let mid = (lo[s] + hi[s]) / 2
          let lo[s] = mid - confirm
          let hi[s] = mid + confirm
          let wlo[s] = lo[s]
          let whi[s] = hi[s]
          let tries[s] = 0
        end
        let reopened[s] = 1
      end
    end
    let open = 0
    if hi[s] - lo[s] > resolution
      if tries[s] < tries_max
        let open = 1
      end
    end
    if open
      let drift = cr[s] - crp[s] - 1n
      if abs(drift) > 10p
        let drift = 0
      end
      if quiet
        let drift = 0
      end
      let ts[s] = cr[s] + 1n + drift + (lo[s] + hi[s]) / 2

      * Passes of either history moved the D0 bracket of run bank-ss_hot
      * about 3 ps up after one decision of the new level, and the searches
      * slid off their windows.
      let clear_step = fresh[s]
      if clear_step
        let ts[s] = cr[s] + 1n + drift + hi[s] + t_clear
      end
      let turn = 0
      if lv = polarity[s]
        let turn = 1
      end
      if ts[s] - turn*t_turn - t_edge < now
        let ts[s] = 0
      end
      if ts[s] - turn*t_turn - t_edge < t_placed
        let ts[s] = 0
      end
      if mode = 3
        if ts[s] < t_code8 + 900p
          let ts[s] = 0
        end
      end
      if nst >= steps_max - 3
        let ts[s] = 0
        let bad = 1
        let mode = 6
      end

      * turn the data over first if it already sits at the step's level
      if ts[s] > 0
        if turn
          let lv = -lv
          let p = 4*nst
          let pwp[p+2] = ts[s] - t_turn - t_edge/2
          let pwp[p+4] = ts[s] - t_turn + t_edge/2
          let pwp[p+5] = vcm_data + lv*h
          let pwp[p+7] = vcm_data + lv*h
          let pwn[p+2] = ts[s] - t_turn - t_edge/2
          let pwn[p+4] = ts[s] - t_turn + t_edge/2
          let pwn[p+5] = vcm_data - lv*h
          let pwn[p+7] = vcm_data - lv*h
          let nst = nst + 1
        end
      end

      if ts[s] > 0
        let lv = -lv
        let sense[s] = lv
        let clearing[s] = clear_step
        let tries[s] = tries[s] + 1 - clear_step
        let t_placed = ts[s] + t_edge/2
        let p = 4*nst
        let pwp[p+2] = ts[s] - t_edge/2
        let pwp[p+4] = ts[s] + t_edge/2
        let pwp[p+5] = vcm_data + lv*h
        let pwp[p+7] = vcm_data + lv*h
        let pwn[p+2] = ts[s] - t_edge/2
        let pwn[p+4] = ts[s] + t_edge/2
        let pwn[p+5] = vcm_data - lv*h
        let pwn[p+7] = vcm_data - lv*h
        let nst = nst + 1
        let changed = 1
      end
    end
  end

  * The search placed its last steps in this cycle at the latest, so every
  * slicer decides the same level in the next one. The data then changes
  * once or twice between E1 and the following D0, so that every decision
  * falls from high to low in the cycle of t_tog.
  if mode = 4
    if slicer = 3
      let turns = 1
      if lv < 0
        let turns = 2
      end
      let k = 1
      while k <= turns
        let t_step = (cr[3] + k*1n + lo[3] + cr[0] + (k + 1)*1n + lo[0]) / 2
        let lv = -lv
        let p = 4*nst
        let pwp[p+2] = t_step - t_edge/2
        let pwp[p+4] = t_step + t_edge/2
        let pwp[p+5] = vcm_data + lv*h
        let pwp[p+7] = vcm_data + lv*h
        let pwn[p+2] = t_step - t_edge/2
        let pwn[p+4] = t_step + t_edge/2
        let pwn[p+5] = vcm_data - lv*h
        let pwn[p+7] = vcm_data - lv*h
        let nst = nst + 1
        let k = k + 1
      end
      let changed = 1
      let t_tog = cr[0] + (turns + 1)*1n
      let mode = 5
    end
  end

  if changed
    alter @vdata_p[pwl] = pwp
    alter @vdata_n[pwl] = pwn
  end

  * Jump to code 8 in two halves of four units a slice, half a cycle apart.
  * A phase step taken at once leaves the converters' coupling with a
  * charge error that takes about 6 ns to decay, while two half steps on
  * opposite edges cancel most of it. The signs move first, while their
  * pairs carry no unit.
  if jump
    let t_sign = cr[0] + 2500p
    let fall = vector(8)
    let fall[0] = 0
    let fall[1] = vsupply
    let fall[2] = t_sign
    let fall[3] = vsupply
    let fall[4] = t_sign + t_line
    let fall[5] = 0
    let fall[6] = 1u
    let fall[7] = 0
    alter @vsgi0[pwl] = fall
    alter @vsgq1[pwl] = fall
    let fall[2] = t_jump
    let fall[4] = t_jump + t_line
    let rise = vsupply - fall
    let rise[0] = 0
    let rise[2] = fall[2]
    let rise[4] = fall[4]
    let rise[6] = 1u
    alter @vthi8[pwl] = fall
    alter @vthi9[pwl] = fall
    alter @vthi10[pwl] = fall
    alter @vthi11[pwl] = fall
    alter @vthq0[pwl] = rise
    alter @vthq1[pwl] = rise
    alter @vthq2[pwl] = rise
    alter @vthq3[pwl] = rise
    let fall[2] = t_code8
    let fall[4] = t_code8 + t_line
    let rise = vsupply - fall
    let rise[0] = 0
    let rise[2] = fall[2]
    let rise[4] = fall[4]
    let rise[6] = 1u
    alter @vthi12[pwl] = fall
    alter @vthi13[pwl] = fall
    alter @vthi14[pwl] = fall
    alter @vthi15[pwl] = fall
    alter @vthq4[pwl] = rise
    alter @vthq5[pwl] = rise
    alter @vthq6[pwl] = rise
    alter @vthq7[pwl] = rise
  end

  * next slicer's stop, kept a quarter cycle on after a missed crossing
  if ok[slicer]
    let t_next = cr[slicer] + 250p + t_read
  else
    let t_next = now + 250p
  end
  if slicer = 3
    let drift = cr[3] - crp[3] - 1n
    if abs(drift) > 20p
      let drift = 0
    end
    let t_next = t_next + drift
  end
  let slicer = slicer + 1
  if slicer = 4
    let slicer = 0
  end
end

delete all
let ap8 = (lo + hi) / 2
let wd8 = hi - lo

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* sampling instants, spacings and skew at each code
let ins16 = cr16 + ap16
let ins8  = cr8 + ap8
let sp16 = vector(4)*0
let sp8  = vector(4)*0
let s = 0
while s < 3
  let sp16[s] = ins16[s+1] - ins16[s]
  let sp8[s]  = ins8[s+1] - ins8[s]
  let s = s + 1
end
let sp16[3] = ins16[0] + 1n - ins16[3]
let sp8[3]  = ins8[0] + 1n - ins8[3]
let skew_c16_ui = vecmax(abs(sp16 - 250p)) / 500p
let skew_c8_ui  = vecmax(abs(sp8 - 250p)) / 500p
let skew_ui = skew_c16_ui
if skew_c8_ui > skew_ui
  let skew_ui = skew_c8_ui
end

* instants from the bench I clock's rising crossing, on whole nanoseconds
let t0_16 = ins16[0] - floor(ins16[0] / 1n) * 1n
let t0_8  = ins8[0] - floor(ins8[0] / 1n) * 1n
let t_d0_c16_ps = 1e12 * t0_16
let t_e0_c16_ps = 1e12 * (t0_16 + sp16[0])
let t_d1_c16_ps = 1e12 * (t0_16 + sp16[0] + sp16[1])
let t_e1_c16_ps = 1e12 * (t0_16 + sp16[0] + sp16[1] + sp16[2])
let t_d0_c8_ps  = 1e12 * t0_8
let t_e0_c8_ps  = 1e12 * (t0_8 + sp8[0])
let t_d1_c8_ps  = 1e12 * (t0_8 + sp8[0] + sp8[1])
let t_e1_c8_ps  = 1e12 * (t0_8 + sp8[0] + sp8[1] + sp8[2])
let d0_to_e0_c16_ps = 1e12 * sp16[0]
let e0_to_d1_c16_ps = 1e12 * sp16[1]
let d1_to_e1_c16_ps = 1e12 * sp16[2]
let e1_to_d0_c16_ps = 1e12 * sp16[3]
let d0_to_e0_c8_ps  = 1e12 * sp8[0]
let e0_to_d1_c8_ps  = 1e12 * sp8[1]
let d1_to_e1_c8_ps  = 1e12 * sp8[2]
let e1_to_d0_c8_ps  = 1e12 * sp8[3]

* apertures, search resolution and the crossings' last change per cycle
let aperture_ps     = 1e12 * ap16[0]
let aperture_min_ps = 1e12 * vecmin(ap16)
let aperture_max_ps = 1e12 * vecmax(ap16)
let aperture_code_ps = 1e12 * vecmax(abs(ap8 - ap16))
let search_width_ps = 1e12 * vecmax(wd16)
if vecmax(wd8) > vecmax(wd16)
  let search_width_ps = 1e12 * vecmax(wd8)
end
let settle_c16_ps = 1e12 * move16
let settle_c8_ps  = 1e12 * move8
let t_code8_ns    = 1e9 * t_jump

* The search must end inside the outer limits at both codes.
let edge_hits = stuck
let s = 0
while s < 4
  if ap16[s] - wd16[s] / 2 < ap_from + 0.01p
    let edge_hits = edge_hits + 1
  end
  if ap16[s] + wd16[s] / 2 > ap_to - 0.01p
    let edge_hits = edge_hits + 1
  end
  if ap8[s] - wd8[s] / 2 < ap_from + 0.01p
    let edge_hits = edge_hits + 1
  end
  if ap8[s] + wd8[s] / 2 > ap_to - 0.01p
    let edge_hits = edge_hits + 1
  end
  let s = s + 1
end

echo "t_d0_c16_ps = $&t_d0_c16_ps"
echo "t_e0_c16_ps = $&t_e0_c16_ps"
echo "t_d1_c16_ps = $&t_d1_c16_ps"
echo "t_e1_c16_ps = $&t_e1_c16_ps"
echo "d0_to_e0_c16_ps = $&d0_to_e0_c16_ps"
echo "e0_to_d1_c16_ps = $&e0_to_d1_c16_ps"
echo "d1_to_e1_c16_ps = $&d1_to_e1_c16_ps"
echo "e1_to_d0_c16_ps = $&e1_to_d0_c16_ps"
echo "t_d0_c8_ps = $&t_d0_c8_ps"
echo "t_e0_c8_ps = $&t_e0_c8_ps"
echo "t_d1_c8_ps = $&t_d1_c8_ps"
echo "t_e1_c8_ps = $&t_e1_c8_ps"
echo "d0_to_e0_c8_ps = $&d0_to_e0_c8_ps"
echo "e0_to_d1_c8_ps = $&e0_to_d1_c8_ps"
echo "d1_to_e1_c8_ps = $&d1_to_e1_c8_ps"
echo "e1_to_d0_c8_ps = $&e1_to_d0_c8_ps"
echo "skew_c16_ui = $&skew_c16_ui"
echo "skew_c8_ui = $&skew_c8_ui"
let aperture_d0_ps = 1e12 * ap16[0]
let aperture_e0_ps = 1e12 * ap16[1]
let aperture_d1_ps = 1e12 * ap16[2]
let aperture_e1_ps = 1e12 * ap16[3]
echo "aperture_d0_ps = $&aperture_d0_ps"
echo "aperture_e0_ps = $&aperture_e0_ps"
echo "aperture_d1_ps = $&aperture_d1_ps"
echo "aperture_e1_ps = $&aperture_e1_ps"
echo "aperture_ps = $&aperture_ps"
echo "aperture_min_ps = $&aperture_min_ps"
echo "aperture_max_ps = $&aperture_max_ps"
echo "aperture_code_ps = $&aperture_code_ps"
echo "search_width_ps = $&search_width_ps"
echo "settle_c16_ps = $&settle_c16_ps"
echo "settle_c8_ps = $&settle_c8_ps"
echo "t_code8_ns = $&t_code8_ns"
if bad + edge_hits > 0
  echo "error: a clock-pin crossing was missed or a search ended on its bracket edge, so no skew is given"
else
  echo "skew_ui = $&skew_ui"
end

* interpolator outputs at the bank, last cycle of each code
* Both codes must have settled, or the windows below would open before
* the start of the run.
let dpi = v(pii_p) - v(pii_n)
let dpq = v(piq_p) - v(piq_n)
let cmi = (v(pii_p) + v(pii_n)) / 2
if cr8[0] > 0
  let tf = cr16[0] - 1n
  let tg = cr16[0]
  meas tran pii_r16 when dpi=0 rise=1 from=$&tf > /dev/null
  meas tran piq_r16 when dpq=0 rise=1 from=$&tf > /dev/null
  meas tran pii_hi16 max dpi from=$&tf to=$&tg > /dev/null
  meas tran pii_cm16 avg cmi from=$&tf to=$&tg > /dev/null
  meas tran pii_lo16 min dpi from=$&tf to=$&tg > /dev/null
  meas tran piq_hi16 max dpq from=$&tf to=$&tg > /dev/null
  meas tran piq_lo16 min dpq from=$&tf to=$&tg > /dev/null
  let tf = cr8[0] - 1n
  let tg = cr8[0]
  meas tran pii_r8 when dpi=0 rise=1 from=$&tf > /dev/null
  meas tran piq_r8 when dpq=0 rise=1 from=$&tf > /dev/null
  meas tran pii_hi8 max dpi from=$&tf to=$&tg > /dev/null
  meas tran pii_cm8 avg cmi from=$&tf to=$&tg > /dev/null
  meas tran pii_lo8 min dpi from=$&tf to=$&tg > /dev/null
  meas tran piq_hi8 max dpq from=$&tf to=$&tg > /dev/null
  meas tran piq_lo8 min dpq from=$&tf to=$&tg > /dev/null
  let ta = pii_r16 - 10p
  let tb = pii_r16 + 10p
  meas tran pii_a16 find dpi at=$&ta > /dev/null
  meas tran pii_b16 find dpi at=$&tb > /dev/null
  let ta = piq_r16 - 10p
  let tb = piq_r16 + 10p
  meas tran piq_a16 find dpq at=$&ta > /dev/null
  meas tran piq_b16 find dpq at=$&tb > /dev/null
  let ta = pii_r8 - 10p
  let tb = pii_r8 + 10p
  meas tran pii_a8 find dpi at=$&ta > /dev/null
  meas tran pii_b8 find dpi at=$&tb > /dev/null
  let ta = piq_r8 - 10p
  let tb = piq_r8 + 10p
  meas tran piq_a8 find dpq at=$&ta > /dev/null
  meas tran piq_b8 find dpq at=$&tb > /dev/null
  let pii_swing_c16_mv = 1000 * (pii_hi16 - pii_lo16)
  let piq_swing_c16_mv = 1000 * (piq_hi16 - piq_lo16)
  let pii_swing_c8_mv  = 1000 * (pii_hi8 - pii_lo8)
  let piq_swing_c8_mv  = 1000 * (piq_hi8 - piq_lo8)
  let pii_slope_c16_mv_per_ps = 1000 * (pii_b16 - pii_a16) / 20
  let piq_slope_c16_mv_per_ps = 1000 * (piq_b16 - piq_a16) / 20
  let pii_slope_c8_mv_per_ps  = 1000 * (pii_b8 - pii_a8) / 20
  let piq_slope_c8_mv_per_ps  = 1000 * (piq_b8 - piq_a8) / 20
  let pii_cm_c16_v = pii_cm16
  let pii_cm_c8_v = pii_cm8
  echo "pii_cm_c16_v = $&pii_cm_c16_v"
  echo "pii_cm_c8_v = $&pii_cm_c8_v"
  echo "pii_swing_c16_mv = $&pii_swing_c16_mv"
  echo "piq_swing_c16_mv = $&piq_swing_c16_mv"
  echo "pii_swing_c8_mv = $&pii_swing_c8_mv"
  echo "piq_swing_c8_mv = $&piq_swing_c8_mv"
  echo "pii_slope_c16_mv_per_ps = $&pii_slope_c16_mv_per_ps"
  echo "piq_slope_c16_mv_per_ps = $&piq_slope_c16_mv_per_ps"
  echo "pii_slope_c8_mv_per_ps = $&pii_slope_c8_mv_per_ps"
  echo "piq_slope_c8_mv_per_ps = $&piq_slope_c8_mv_per_ps"
else
  echo "error: the run ended before code 8 settled, so no interpolator figure is given"
end

* clock-to-q, delays, duty and current in the toggling cycles at code 8
if t_tog > 0
  let tf = t_tog - 1n
  meas tran t_pii when dpi=0 rise=1 from=$&tf > /dev/null
  meas tran t_piq when dpq=0 rise=1 from=$&t_pii > /dev/null
  meas tran t_ck_d0 when v(xdut.ck_d0)='vdd/2' rise=1 from=$&t_pii > /dev/null
  meas tran t_ck_e0 when v(xdut.ck_e0)='vdd/2' rise=1 from=$&t_ck_d0 > /dev/null
  meas tran t_ck_d1 when v(xdut.ck_d1)='vdd/2' rise=1 from=$&t_ck_e0 > /dev/null
  meas tran t_ck_e1 when v(xdut.ck_e1)='vdd/2' rise=1 from=$&t_ck_d1 > /dev/null
  meas tran t_q_d0 when v(d0)='vdd/2' cross=1 from=$&t_ck_d0 > /dev/null
  meas tran t_q_e0 when v(e0)='vdd/2' cross=1 from=$&t_ck_e0 > /dev/null
  meas tran t_q_d1 when v(d1)='vdd/2' cross=1 from=$&t_ck_d1 > /dev/null
  meas tran t_q_e1 when v(e1)='vdd/2' cross=1 from=$&t_ck_e1 > /dev/null
  meas tran t_conv_rise when v(xdut.conv_d0)='vdd/2' rise=1 from=$&t_pii > /dev/null
  meas tran t_conv_fall when v(xdut.conv_d0)='vdd/2' fall=1 from=$&t_conv_rise > /dev/null
  meas tran t_cki when v(cki)='vdd/2' rise=1 from=$&t_pii > /dev/null
  meas tran t_cki_fall when v(cki)='vdd/2' fall=1 from=$&t_cki > /dev/null
  meas tran t_ckq when v(ckq)='vdd/2' rise=1 from=$&t_piq > /dev/null
  let tf = t_tog - 500p
  let tg = t_tog + 500p
  meas tran idd avg i(vdd) from=$&tf to=$&tg > /dev/null
  let clk_to_q_ps = 1e12 * (t_q_d0 - t_ck_d0)
  let conv_delay_ps = 1e12 * (t_conv_rise - t_pii)
  let idd_ma = -1000 * idd
  let cki_delay_ps = 1e12 * (t_cki - t_pii)
  let ckq_delay_ps = 1e12 * (t_ckq - t_piq)
  let cki_duty_error_ps = 1e12 * (t_cki_fall - t_cki) - 500
  let conv_duty_error_ps = 1e12 * (t_conv_fall - t_conv_rise) - 500
  let d0_change_ps = 1e12 * (t_q_d0 - t_pii)
  let e0_change_ps = 1e12 * (t_q_e0 - t_pii)
  let d1_change_ps = 1e12 * (t_q_d1 - t_pii)
  let e1_change_ps = 1e12 * (t_q_e1 - t_pii)
  echo "clk_to_q_ps = $&clk_to_q_ps"
  echo "conv_delay_ps = $&conv_delay_ps"
  echo "idd_ma = $&idd_ma"
  echo "cki_delay_ps = $&cki_delay_ps"
  echo "ckq_delay_ps = $&ckq_delay_ps"
  echo "cki_duty_error_ps = $&cki_duty_error_ps"
  echo "conv_duty_error_ps = $&conv_duty_error_ps"
  echo "d0_change_ps = $&d0_change_ps"
  echo "e0_change_ps = $&e0_change_ps"
  echo "d1_change_ps = $&d1_change_ps"
  echo "e1_change_ps = $&e1_change_ps"
else
  echo "error: the run ended before the toggle cycle, so no delay, duty-cycle or current figure is given"
end

rusage time totiter tranpoints
* load of the bank on pii_p at 1 GHz, converters at their trip point
ac lin 1 1g 1g
let y_clk = i(vsn_ip) / v(bk_ip)
let cclk_ff = 1e15 * imag(y_clk) / (2 * pi * 1e9)
let rclk_kohm = 1e-3 / real(y_clk)
echo "cclk_ff = $&cclk_ff"
echo "rclk_kohm = $&rclk_kohm"
.endc
.end
