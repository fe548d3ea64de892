Bonedge clocking: clock receivers and clk_ref in idle, then the bias outputs
* ------------------------------------------------------------------------------
* clocking.sp  Clock receivers, clk_ref and bias outputs
* ------------------------------------------------------------------------------

.include "spice/clocking.spice"

.param vcm    = 1.3
.param vswing = 0.4
.param tper   = 1n
.param tedge  = 100p
.param tquad  = 250p
.param ten    = 120n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* Each block has its own supply source so that its current is read alone. The
* reference current is drawn from the bias supply and counts in bias_idd_ma.
vdd_clk  vdd_clk  0 dc {vdd}
vdd_bias vdd_bias 0 dc {vdd}
vdd_load vdd_load 0 dc {vdd}
vhalf    half     0 dc {vdd/2}
iref     vdd_bias iref dc 20u

* ------------------------------------------------------------------------------
* Enable, low (idle) for the first 120 ns
* ------------------------------------------------------------------------------

ven   en_src 0 pwl 0 0 {ten} 0 {ten+tedge} {vdd}
ren   en_src en 1k

* ------------------------------------------------------------------------------
* Bench clocks, 50 ohm per side, Q lags I by a quarter period
* ------------------------------------------------------------------------------

* Open-circuit swing is twice the swing at the pins, which see 0.8 Vppd
* across the 100 ohm termination. The sources are breakpoint-free trapezoids
* with the edges of a PULSE: a triangle wave clipped by a smooth limiter, the
* rising edge centred tedge/2 after its delay. A PULSE puts a breakpoint at
* each of its corners, and the step restarts from a tenth of its size there.
.func clip(x) {0.5*(sqrt((x+0.5)*(x+0.5) + 2.5e-3) - sqrt((x-0.5)*(x-0.5) + 2.5e-3))}
.func clock(t, period, edge) {clip((0.25 - abs(t/period + 0.25 - floor(t/period + 0.25) - 0.5))*period/edge)}
bck_i_p src_i_p 0 v = vcm + 2*vswing*clock(time - tedge/2, tper, tedge)
bck_i_n src_i_n 0 v = vcm - 2*vswing*clock(time - tedge/2, tper, tedge)
bck_q_p src_q_p 0 v = vcm + 2*vswing*clock(time - tquad - tedge/2, tper, tedge)
bck_q_n src_q_n 0 v = vcm - 2*vswing*clock(time - tquad - tedge/2, tper, tedge)
rck_i_p src_i_p ck_i_p 50
rck_i_n src_i_n ck_i_n 50
rck_q_p src_q_p ck_q_p 50
rck_q_n src_q_n ck_q_n 50

* ------------------------------------------------------------------------------
* Bias generator
* ------------------------------------------------------------------------------

xbias iref en ctle1 ctle2 pi_i pi_q ck_i ck_q vdd_bias 0 bias_gen

* switched outputs into diode loads
vsense_ctle1 ctle1 load_ctle1 dc 0
vsense_ctle2 ctle2 load_ctle2 dc 0
vsense_pi_i  pi_i  load_pi_i  dc 0
vsense_pi_q  pi_q  load_pi_q  dc 0
xload_ctle1 load_ctle1 load_ctle1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0
xload_ctle2 load_ctle2 load_ctle2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0
xload_pi_i  load_pi_i  load_pi_i  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0
xload_pi_q  load_pi_q  load_pi_q  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0

* clock outputs into the receivers' own diodes
vsense_ck_i ck_i ibias_ck_i dc 0
vsense_ck_q ck_q ibias_ck_q dc 0

* ------------------------------------------------------------------------------
* Clocking level and its loads
* ------------------------------------------------------------------------------

xclocking ck_i_p ck_i_n ck_q_p ck_q_n ibias_ck_i ibias_ck_q
+ cki_p cki_n ckq_p ckq_n clk_ref vdd_clk 0 clocking

* two interpolator slices' input gates and wire on each receiver output
cload_cki_p cki_p 0 60f
cload_cki_n cki_n 0 60f
cload_ckq_p ckq_p 0 60f
cload_ckq_n ckq_n 0 60f

* clk_ref into the control logic's clock root
xload_ref clk_ref 0 0 vdd_load vdd_load clk_ref_root sky130_fd_sc_hd__clkbuf_4

* ------------------------------------------------------------------------------
* Run and measure
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 5p 200n

* idle window from 40 to 88 ns, six clk_ref periods
let ck_i_in  = v(ck_i_p) - v(ck_i_n)
let ck_q_in  = v(ck_q_p) - v(ck_q_n)
let ck_i_out = v(cki_p) - v(cki_n)
let ck_q_out = v(ckq_p) - v(ckq_n)
let ck_i_cm  = (v(cki_p) + v(cki_n)) / 2
let ck_q_cm  = (v(ckq_p) + v(ckq_n)) / 2

* clk_ref period over four cycles
meas tran ref_first when v(clk_ref)=v(half) rise=1 td=40n
meas tran ref_last  when v(clk_ref)=v(half) rise=5 td=40n
let clk_ref_period_ns = (ref_last - ref_first) / 4 * 1e9
print clk_ref_period_ns

* receiver swing and common mode
meas tran i_high max ck_i_out from=40n to=88n
meas tran i_low  min ck_i_out from=40n to=88n
meas tran q_high max ck_q_out from=40n to=88n
meas tran q_low  min ck_q_out from=40n to=88n
meas tran i_cm   avg ck_i_cm  from=40n to=88n
meas tran q_cm   avg ck_q_cm  from=40n to=88n
let cki_swing_mv = (i_high - i_low) * 1e3
let ckq_swing_mv = (q_high - q_low) * 1e3
let ck_swing_mv  = cki_swing_mv
if ckq_swing_mv < cki_swing_mv
  let ck_swing_mv = ckq_swing_mv
end
let cki_cm_v     = i_cm
let ckq_cm_v     = q_cm
let ck_cm_v      = i_cm
print ck_swing_mv cki_swing_mv ckq_swing_mv
print ck_cm_v cki_cm_v ckq_cm_v

* swing at the receiver pins
meas tran pin_high max ck_i_in from=40n to=88n
meas tran pin_low  min ck_i_in from=40n to=88n
let ck_in_swing_mv = (pin_high - pin_low) * 1e3
print ck_in_swing_mv

* delay from the pin crossing to the output crossing, rise and fall averaged
meas tran i_in_rise  when ck_i_in=0  rise=1 td=60n
meas tran i_out_rise when ck_i_out=0 rise=1 td=60n
meas tran i_in_fall  when ck_i_in=0  fall=1 td=60n
meas tran i_out_fall when ck_i_out=0 fall=1 td=60n
meas tran q_in_rise  when ck_q_in=0  rise=1 td=60n
meas tran q_out_rise when ck_q_out=0 rise=1 td=60n
meas tran q_in_fall  when ck_q_in=0  fall=1 td=60n
meas tran q_out_fall when ck_q_out=0 fall=1 td=60n
let cki_delay_ps = ((i_out_rise - i_in_rise) + (i_out_fall - i_in_fall)) / 2 * 1e12
let ckq_delay_ps = ((q_out_rise - q_in_rise) + (q_out_fall - q_in_fall)) / 2 * 1e12
let ck_delay_ps  = cki_delay_ps
if ckq_delay_ps > cki_delay_ps
  let ck_delay_ps = ckq_delay_ps
end
let ck_iq_error_ps = (q_out_rise - i_out_rise) * 1e12 - 250
print ck_delay_ps cki_delay_ps ckq_delay_ps ck_iq_error_ps

* level supply current and the switched output while idle
meas tran idd_clk       avg i(vdd_clk)      from=40n to=88n
meas tran ctle1_off     avg i(vsense_ctle1) from=40n to=88n
meas tran ck_i_idle     avg i(vsense_ck_i)  from=40n to=88n
let idd_ma              = -idd_clk * 1e3
* The leakage left with en low can flow either way, so its magnitude is printed.
let ibias_ctle1_off_ua  = abs(ctle1_off) * 1e6
let ibias_ck_i_idle_ua  = ck_i_idle * 1e6
print idd_ma ibias_ctle1_off_ua ibias_ck_i_idle_ua

* switched output settling after en rises, to 90 percent
meas tran en_rise  when v(en)=v(half) rise=1
meas tran ctle1_on when i(vsense_ctle1)=18u rise=1 td=100n
let ibias_on_ns = (ctle1_on - en_rise) * 1e9
print ibias_on_ns

* bias outputs with en high
meas tran out_ctle1 avg i(vsense_ctle1) from=180n to=200n
meas tran out_ctle2 avg i(vsense_ctle2) from=180n to=200n
meas tran out_pi_i  avg i(vsense_pi_i)  from=180n to=200n
meas tran out_pi_q  avg i(vsense_pi_q)  from=180n to=200n
meas tran out_ck_i  avg i(vsense_ck_i)  from=180n to=200n
meas tran out_ck_q  avg i(vsense_ck_q)  from=180n to=200n
meas tran idd_bias  avg i(vdd_bias)     from=180n to=200n
let ibias_ctle1_ua = out_ctle1 * 1e6
let ibias_ctle2_ua = out_ctle2 * 1e6
let ibias_pi_i_ua  = out_pi_i  * 1e6
let ibias_pi_q_ua  = out_pi_q  * 1e6
let ibias_ck_i_ua  = out_ck_i  * 1e6
let ibias_ck_q_ua  = out_ck_q  * 1e6
print ibias_ctle1_ua ibias_ctle2_ua ibias_pi_i_ua ibias_pi_q_ua ibias_ck_i_ua ibias_ck_q_ua
let ibias_out_ua = ibias_ctle1_ua
print ibias_out_ua
let ibias_out_ua = ibias_ctle2_ua
print ibias_out_ua
let ibias_out_ua = ibias_pi_i_ua
print ibias_out_ua
let ibias_out_ua = ibias_pi_q_ua
print ibias_out_ua
let ibias_out_ua = ibias_ck_i_ua
print ibias_out_ua
let ibias_out_ua = ibias_ck_q_ua
print ibias_out_ua
let bias_idd_ma = -idd_bias * 1e3
print bias_idd_ma

* clk_ref period over eleven cycles that span the enable edge
meas tran en_first when v(clk_ref)=v(half) rise=1  td=100n
meas tran en_last  when v(clk_ref)=v(half) rise=12 td=100n
let clk_ref_period_en_ns = (en_last - en_first) / 11 * 1e9
print clk_ref_period_en_ns
.endc

.end
