sampler bank sampling instants and skew
* ------------------------------------------------------------------------------
* sampler.sp  Sampler bank instants, skew and current from CML clocks
* ------------------------------------------------------------------------------

.include "spice/sampler_bank.spice"

.param vcm_clk    = 1.35
.param swing_clk  = 0.3
.param vcm_data   = 1.2
.param step       = 0.1
.param t_edge     = 20p
.param r_data     = 200
.param c_wire_out = 10f
.param c_wire_ck  = 25f

* search cycles, one per slicer, each starting at an I rising crossing
.param cyc_d0 = 9n
.param cyc_e0 = 10n
.param cyc_d1 = 11n
.param cyc_e1 = 12n

* step times from the start of each slicer's own clock edge
.param x_d0 = 400p
.param x_e0 = 400p
.param x_d1 = 400p
.param x_e1 = 400p

* toggling data for the supply current run
.param toggle = 0
.param t_stop = 14n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* The bank has its own source so that loads are not counted in idd.
vdd     vdd      0 {vdd}
vddload vdd_load 0 {vdd}

* ------------------------------------------------------------------------------
* Quadrature CML clocks, 50 ohm per side
* ------------------------------------------------------------------------------

* The swing builds up over two cycles from the common mode to soften the
* start of the converters' coupling nodes. They still take about 8 ns to
* settle within 0.1 ps, so the first search cycle starts at 9 ns.
.param a1 = {swing_clk/6}
.param a2 = {swing_clk/3}
.param a3 = {swing_clk/2}
vi_p src_ip 0 ac 1 pwl(0 {vcm_clk} 50p {vcm_clk+a1} 450p {vcm_clk+a1} 550p {vcm_clk-a1}
+ 950p {vcm_clk-a1} 1050p {vcm_clk+a2} 1450p {vcm_clk+a2} 1550p {vcm_clk-a2}
+ 1950p {vcm_clk-a2} 2050p {vcm_clk+a3} 2450p {vcm_clk+a3} 2550p {vcm_clk-a3}
+ 2950p {vcm_clk-a3} 3050p {vcm_clk+a3}) r=2050p
vi_n src_in 0 pwl(0 {vcm_clk} 50p {vcm_clk-a1} 450p {vcm_clk-a1} 550p {vcm_clk+a1}
+ 950p {vcm_clk+a1} 1050p {vcm_clk-a2} 1450p {vcm_clk-a2} 1550p {vcm_clk+a2}
+ 1950p {vcm_clk+a2} 2050p {vcm_clk-a3} 2450p {vcm_clk-a3} 2550p {vcm_clk+a3}
+ 2950p {vcm_clk+a3} 3050p {vcm_clk-a3}) r=2050p
vq_p src_qp 0 pwl(0 {vcm_clk} 200p {vcm_clk} 300p {vcm_clk+a1} 700p {vcm_clk+a1}
+ 800p {vcm_clk-a1} 1200p {vcm_clk-a1} 1300p {vcm_clk+a2} 1700p {vcm_clk+a2}
+ 1800p {vcm_clk-a2} 2200p {vcm_clk-a2} 2300p {vcm_clk+a3} 2700p {vcm_clk+a3}
+ 2800p {vcm_clk-a3} 3200p {vcm_clk-a3} 3300p {vcm_clk+a3}) r=2300p
vq_n src_qn 0 pwl(0 {vcm_clk} 200p {vcm_clk} 300p {vcm_clk-a1} 700p {vcm_clk-a1}
+ 800p {vcm_clk+a1} 1200p {vcm_clk+a1} 1300p {vcm_clk-a2} 1700p {vcm_clk-a2}
+ 1800p {vcm_clk+a2} 2200p {vcm_clk+a2} 2300p {vcm_clk-a3} 2700p {vcm_clk-a3}
+ 2800p {vcm_clk+a3} 3200p {vcm_clk+a3} 3300p {vcm_clk-a3}) r=2300p

ri_p src_ip pii_p 50
ri_n src_in pii_n 50
rq_p src_qp piq_p 50
rq_n src_qn piq_n 50

* ------------------------------------------------------------------------------
* Data: one search step per slicer, or a toggling pattern
* ------------------------------------------------------------------------------

* D0 and D1 search on rising steps, E0 and E1 on falling ones.
.param t_d0 = {cyc_d0 + x_d0}
.param t_e0 = {cyc_e0 + 250p + x_e0}
.param t_d1 = {cyc_d1 + 500p + x_d1}
.param t_e1 = {cyc_e1 + 750p + x_e1}
.param h = {step / 4}
vstep_p mid_p 0 pwl(0 {vcm_data-h}
+ {t_d0-t_edge/2} {vcm_data-h} {t_d0+t_edge/2} {vcm_data+h}
+ {t_e0-t_edge/2} {vcm_data+h} {t_e0+t_edge/2} {vcm_data-h}
+ {t_d1-t_edge/2} {vcm_data-h} {t_d1+t_edge/2} {vcm_data+h}
+ {t_e1-t_edge/2} {vcm_data+h} {t_e1+t_edge/2} {vcm_data-h})
vstep_n mid_n 0 pwl(0 {vcm_data+h}
+ {t_d0-t_edge/2} {vcm_data+h} {t_d0+t_edge/2} {vcm_data-h}
+ {t_e0-t_edge/2} {vcm_data-h} {t_e0+t_edge/2} {vcm_data+h}
+ {t_d1-t_edge/2} {vcm_data+h} {t_d1+t_edge/2} {vcm_data-h}
+ {t_e1-t_edge/2} {vcm_data-h} {t_e1+t_edge/2} {vcm_data+h})

* 1100 at 2 Gb/s, changing between the E1 and D0 instants, so every slicer
* changes its decision each cycle
vtog_p src_dp mid_p pulse(0 {2*toggle*h} 275p 30p 30p 970p 2n)
vtog_n src_dn mid_n pulse(0 {-2*toggle*h} 275p 30p 30p 970p 2n)

rd_p src_dp din_p {r_data}
rd_n src_dn din_n {r_data}

* ------------------------------------------------------------------------------
* Sampler bank and its loads
* ------------------------------------------------------------------------------

xdut din_p din_n pii_p pii_n piq_p piq_n vdd d0 d1 e0 e1 cki ckq vdd 0 sampler_bank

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

.tran 5p {t_stop}

.control
set num_threads=1

* bisection of the four step times at once
let lo_d0 = 0
let lo_e0 = 0
let lo_d1 = 0
let lo_e1 = 0
let hi_d0 = 1000p
let hi_e0 = 1000p
let hi_d1 = 1000p
let hi_e1 = 1000p

let pass = 0
while pass < 11
  let mid_d0 = (lo_d0 + hi_d0) / 2
  let mid_e0 = (lo_e0 + hi_e0) / 2
  let mid_d1 = (lo_d1 + hi_d1) / 2
  let mid_e1 = (lo_e1 + hi_e1) / 2
  alterparam x_d0 = $&mid_d0
  alterparam x_e0 = $&mid_e0
  alterparam x_d1 = $&mid_d1
  alterparam x_e1 = $&mid_e1
  reset
  run

  * A decision taken after the step reads 1 for D0 and D1, 0 for E0 and E1.
  meas tran q_d0 find v(d0) at=10.05n
  meas tran q_e0 find v(e0) at=11.30n
  meas tran q_d1 find v(d1) at=12.55n
  meas tran q_e1 find v(e1) at=13.80n
  if q_d0 > vdd/2
    let lo_d0 = mid_d0
  else
    let hi_d0 = mid_d0
  end
  if q_e0 < vdd/2
    let lo_e0 = mid_e0
  else
    let hi_e0 = mid_e0
  end
  if q_d1 > vdd/2
    let lo_d1 = mid_d1
  else
    let hi_d1 = mid_d1
  end
  if q_e1 < vdd/2
    let lo_e1 = mid_e1
  else
    let hi_e1 = mid_e1
  end
  destroy all
  let pass = pass + 1
end

* instants from the I rising crossing that starts each cycle
let t_d0_ps = 1e12 * (lo_d0 + hi_d0) / 2
let t_e0_ps = 250 + 1e12 * (lo_e0 + hi_e0) / 2
let t_d1_ps = 500 + 1e12 * (lo_d1 + hi_d1) / 2
let t_e1_ps = 750 + 1e12 * (lo_e1 + hi_e1) / 2
let d0_to_e0_ps = t_e0_ps - t_d0_ps
let e0_to_d1_ps = t_d1_ps - t_e0_ps
let d1_to_e1_ps = t_e1_ps - t_d1_ps
let e1_to_d0_ps = t_d0_ps + 1000 - t_e1_ps
let worst_ps = max(abs(d0_to_e0_ps - 250), abs(e0_to_d1_ps - 250))
let worst_ps = max(worst_ps, abs(d1_to_e1_ps - 250))
let worst_ps = max(worst_ps, abs(e1_to_d0_ps - 250))
let skew_ui = worst_ps / 500
echo "t_d0_ps = $&t_d0_ps"
echo "t_e0_ps = $&t_e0_ps"
echo "t_d1_ps = $&t_d1_ps"
echo "t_e1_ps = $&t_e1_ps"
echo "d0_to_e0_ps = $&d0_to_e0_ps"
echo "e0_to_d1_ps = $&e0_to_d1_ps"
echo "d1_to_e1_ps = $&d1_to_e1_ps"
echo "e1_to_d0_ps = $&e1_to_d0_ps"
echo "skew_ui = $&skew_ui"

* aperture and clock-to-q with D0's step 100 ps before its instant
let early_d0 = t_d0_ps * 1e-12 - 100p
alterparam x_d0 = $&early_d0
reset
run
meas tran t_ck_d0 when v(xdut.ck_d0)='vdd/2' rise=1 td=9n
meas tran t_q_d0 when v(d0)='vdd/2' rise=1 td=9n
meas tran t_conv_d0 when v(xdut.conv_d0)='vdd/2' rise=1 td=9n
let aperture_ps = t_d0_ps - 1e12 * (t_ck_d0 - 9n)
let clk_to_q_ps = 1e12 * (t_q_d0 - t_ck_d0)
let conv_delay_ps = 1e12 * (t_conv_d0 - 9n)
echo "aperture_ps = $&aperture_ps"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "conv_delay_ps = $&conv_delay_ps"

* supply current and clock copy timing with toggling data
alterparam toggle = 1
alterparam x_d0 = 100n
alterparam x_e0 = 100n
alterparam x_d1 = 100n
alterparam x_e1 = 100n
reset
run
meas tran idd avg i(vdd) from=9n to=14n
meas tran t_cki when v(cki)='vdd/2' rise=1 td=9n
meas tran t_ckq when v(ckq)='vdd/2' rise=1 td=9n
meas tran t_cki_fall when v(cki)='vdd/2' fall=1 td=9n
meas tran t_conv_rise when v(xdut.conv_d0)='vdd/2' rise=1 td=9n
meas tran t_conv_fall when v(xdut.conv_d0)='vdd/2' fall=1 td=9n
meas tran t_d0_out when v(d0)='vdd/2' cross=1 td=9n
meas tran t_e0_out when v(e0)='vdd/2' cross=1 td=9.25n
meas tran t_d1_out when v(d1)='vdd/2' cross=1 td=9.5n
meas tran t_e1_out when v(e1)='vdd/2' cross=1 td=9.75n
let idd_ma = -1000 * idd
let cki_delay_ps = 1e12 * (t_cki - 9n)
let ckq_delay_ps = 1e12 * (t_ckq - 9n) - 250
let cki_duty_error_ps = 1e12 * (t_cki_fall - t_cki) - 500
let conv_duty_error_ps = 1e12 * (t_conv_fall - t_conv_rise) - 500
let d0_change_ps = 1e12 * (t_d0_out - 9n)
let e0_change_ps = 1e12 * (t_e0_out - 9n)
let d1_change_ps = 1e12 * (t_d1_out - 9n)
let e1_change_ps = 1e12 * (t_e1_out - 9n)
echo "idd_ma = $&idd_ma"
echo "cki_delay_ps = $&cki_delay_ps"
echo "ckq_delay_ps = $&ckq_delay_ps"
echo "cki_duty_error_ps = $&cki_duty_error_ps"
echo "conv_duty_error_ps = $&conv_duty_error_ps"
echo "d0_change_ps = $&d0_change_ps"
echo "e0_change_ps = $&e0_change_ps"
echo "d1_change_ps = $&d1_change_ps"
echo "e1_change_ps = $&e1_change_ps"

* load of the bank on pii_p at 1 GHz, converters at their trip point
ac lin 1 1g 1g
let y_clk = -i(vi_p) / v(pii_p)
let cclk_ff = 1e15 * imag(y_clk) / (2 * pi * 1e9)
let rclk_kohm = 1e-3 / real(y_clk)
echo "cclk_ff = $&cclk_ff"
echo "rclk_kohm = $&rclk_kohm"
.endc
.end
