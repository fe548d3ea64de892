slicer offset testbench
* ------------------------------------------------------------------------------
* slicer.sp  StrongARM slicer input offset by slow ramp
* ------------------------------------------------------------------------------

.param vcm        = 1.2
.param span       = 0.16
.param t_start    = 5n
.param t_ramp     = 160n
.param r_source   = 200
.param c_wire_out = 10f
.param clk_hold   = 0

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------

vdd vdd 0 {vdd}

vclk clk_src 0 pulse({clk_hold*vdd} {vdd} 0.5n 50p 50p 450p 1n)
rclk clk_src clk_drive 100
xclk1 clk_drive 0 0 vdd vdd clk_mid sky130_fd_sc_hd__inv_1
xclk2 clk_mid 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4

* ------------------------------------------------------------------------------
* Differential ramp through the source resistance
* ------------------------------------------------------------------------------

vinp src_p 0 ac 1 pwl(0 {vcm-span/4} {t_start} {vcm-span/4} {t_start+t_ramp} {vcm+span/4})
vinn src_n 0 pwl(0 {vcm+span/4} {t_start} {vcm+span/4} {t_start+t_ramp} {vcm-span/4})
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

.tran 5p {t_start+t_ramp+2n}

.control
set num_threads=1
run

* first decision for in_p, referred to the clock edge that made it
meas tran t_flip when v(out_p)='vdd/2' rise=1 td=3n
meas tran t_edge0 when v(clk)='vdd/2' rise=1
let t_sample = t_edge0 + floor((t_flip - t_edge0) / 1n) * 1n
let v_diff = v(src_p) - v(src_n)
meas tran v_flip find v_diff at=t_sample

let offset_signed_mv = -1000 * v_flip
let offset_mv = abs(offset_signed_mv)
echo "offset_signed_mv = $&offset_signed_mv"
echo "offset_mv = $&offset_mv"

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
