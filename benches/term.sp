Bonedge termination calibration loop and differential resistance
* ------------------------------------------------------------------------------
* term.sp  Calibration loop on transistors, then differential resistance
* ------------------------------------------------------------------------------

.include "spice/rx_term.spice"
.include "spice/term_cal.spice"
.include "spice/ctle.spice"

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------

.param settle   = 8
.param timeout  = 1023
.param period   = 8n
.param edge     = 100p
.param t_reset  = 20n
.param t_start  = 40n

* Each of the five steps and the final comparison takes settle + 5 cycles.
.param t_search = {t_start + 6 * (settle + 5) * period + 4 * period}
.param t_idle   = {t_search + 60n}
.param t_hold   = 40n
.param ramp     = 5n
.param t_m1     = {t_idle + 20n}
.param t_m2     = {t_m1 + t_hold}
.param t_m3     = {t_m2 + t_hold}
.param t_m4     = {t_m3 + t_hold}
.param t_end    = {t_m4 + t_hold}

* ------------------------------------------------------------------------------
* Simulator
* ------------------------------------------------------------------------------

* Sparse 1.3 in place of KLU: with KLU the search stopped with a time step
* too small at the pad diodes (tt at -40 C, ss_cold at 27 C), whose 0.05 ohm
* metal resistor makes a femtosecond node pair. The operating point goes
* straight to gmin stepping, because the plain first iteration overflowed a
* resistor model's expression at ss_cold and 105 C before it recovered.
.options sparse noopiter

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd   vdd   0 dc {vdd}
vss   vss   0 dc 0
vload vload 0 dc {vdd}

* ------------------------------------------------------------------------------
* Line source, 50 ohm per side
* ------------------------------------------------------------------------------

* 1.2 V during the search, then four 40 ns plateaus: 1.1 V common mode at
* -0.25 and +0.25 V open-circuit difference, then 1.3 V at the same two.
vcm   cm    0 pwl(0 1.2 {t_m1} 1.2 {t_m1 + ramp} 1.1 {t_m3} 1.1 {t_m3 + ramp} 1.3)
vdiff vdiff 0 pwl(0 0 {t_m1} 0 {t_m1 + ramp} -0.25 {t_m2} -0.25 {t_m2 + ramp} 0.25
+ {t_m3} 0.25 {t_m3 + ramp} -0.25 {t_m4} -0.25 {t_m4 + ramp} 0.25)
ep     src_p cm    vdiff 0 0.5
en     cm    src_n vdiff 0 0.5
rsrc_p src_p i_p   50
rsrc_n src_n i_n   50
vi_p   i_p   pad_p dc 0
vi_n   i_n   pad_n dc 0

* ------------------------------------------------------------------------------
* Logic inputs: 125 MHz clk_ref, reset, start and the two limits
* ------------------------------------------------------------------------------

* clk_ref is a smooth clock with 0.3 ns edges (10 to 90 %), not a PULSE.
* Every PULSE corner is a breakpoint, and at each one ngspice cut its step to
* femtoseconds against the pads' metal resistor, which cost 17 times the CPU
* and, with KLU at -40 C, stopped with a time step too small.
bclk   clk_source 0 v = {vdd / 2} * (1 + tanh(10 * sin(2 * pi * time / period - pi / 2)))
rclk   clk_source clk_ref 50
vrst   rst_source 0 pwl(0 0 {t_reset} 0 {t_reset + edge} {vdd})
rrst   rst_source rst_n 1k
vstart start_source 0 pwl(0 0 {t_start} 0 {t_start + edge} {vdd})
rstart start_source start 1k
cw_logic_inputs clk_ref 0 10f

vsettle7 settle7 0 {vdd * (floor(settle / 128) % 2)}
vsettle6 settle6 0 {vdd * (floor(settle / 64) % 2)}
vsettle5 settle5 0 {vdd * (floor(settle / 32) % 2)}
vsettle4 settle4 0 {vdd * (floor(settle / 16) % 2)}
vsettle3 settle3 0 {vdd * (floor(settle / 8) % 2)}
vsettle2 settle2 0 {vdd * (floor(settle / 4) % 2)}
vsettle1 settle1 0 {vdd * (floor(settle / 2) % 2)}
vsettle0 settle0 0 {vdd * (settle % 2)}
vtimeout9 timeout9 0 {vdd * (floor(timeout / 512) % 2)}
vtimeout8 timeout8 0 {vdd * (floor(timeout / 256) % 2)}
vtimeout7 timeout7 0 {vdd * (floor(timeout / 128) % 2)}
vtimeout6 timeout6 0 {vdd * (floor(timeout / 64) % 2)}
vtimeout5 timeout5 0 {vdd * (floor(timeout / 32) % 2)}
vtimeout4 timeout4 0 {vdd * (floor(timeout / 16) % 2)}
vtimeout3 timeout3 0 {vdd * (floor(timeout / 8) % 2)}
vtimeout2 timeout2 0 {vdd * (floor(timeout / 4) % 2)}
vtimeout1 timeout1 0 {vdd * (floor(timeout / 2) % 2)}
vtimeout0 timeout0 0 {vdd * (timeout % 2)}

* ------------------------------------------------------------------------------
* term_cal in Icarus through d_cosim
* ------------------------------------------------------------------------------

* Bridges cross at vdd/2 within 10 ps, d_cosim adds 100 ps to every output,
* and the analog outputs have 100 ps edges behind 1 kohm.
atodigital [clk_ref rst_n start settle7 settle6 settle5 settle4 settle3 settle2 settle1
+ settle0 timeout9 timeout8 timeout7 timeout6 timeout5 timeout4 timeout3 timeout2
+ timeout1 timeout0 cal_hi] [d_clk d_rst_n d_start d_settle7 d_settle6 d_settle5 d_settle4
+ d_settle3 d_settle2 d_settle1 d_settle0 d_timeout9 d_timeout8 d_timeout7 d_timeout6
+ d_timeout5 d_timeout4 d_timeout3 d_timeout2 d_timeout1 d_timeout0 d_cal_hi] to_digital
.model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p

alogic [d_clk d_rst_n d_start d_settle7 d_settle6 d_settle5 d_settle4 d_settle3 d_settle2
+ d_settle1 d_settle0 d_timeout9 d_timeout8 d_timeout7 d_timeout6 d_timeout5 d_timeout4
+ d_timeout3 d_timeout2 d_timeout1 d_timeout0 d_cal_hi] [d_strobe d_trim4 d_trim3 d_trim2
+ d_trim1 d_trim0 d_busy d_done d_fail d_timed_out] term_cal_logic
.model term_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/term_cal.vvp"] delay=100p

atoanalog [d_strobe d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_busy d_done d_fail d_timed_out]
+ [strobe_source trim_source4 trim_source3 trim_source2 trim_source1 trim_source0 busy done
+ fail timed_out] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise={edge} t_fall={edge}

rstrobe strobe_source strobe 1k
rtrim0  trim_source0  trim0  1k
rtrim1  trim_source1  trim1  1k
rtrim2  trim_source2  trim2  1k
rtrim3  trim_source3  trim3  1k
rtrim4  trim_source4  trim4  1k

* ------------------------------------------------------------------------------
* Termination, calibration and the CTLE behind them
* ------------------------------------------------------------------------------

ven     en_source 0 dc {vdd}
ren     en_source en 1k
ven_cal cal_source 0 pwl(0 {vdd} {t_search} {vdd} {t_search + edge} 0)
rcal    cal_source en_cal 1k

xdut pad_p pad_n core_p core_n ctap_copy trim0 trim1 trim2 trim3 trim4 en vdd vss
+ rx_term
xcal trim0 trim1 trim2 trim3 trim4 strobe en_cal ctap_copy rext cal_hi vdd vss
+ term_cal

* Precision resistor off chip, 50 ohm x 32 to match the replica, with its
* pad and board capacitance.
rext  rext 0 1.6k
cext  rext 0 1p
cw_cal_hi cal_hi 0 20f
cw_core_p core_p vss 20f
cw_core_n core_n vss 20f

* The CTLE and its bias run from vload, so that i(vdd) is the termination's
* and the calibration's alone.
iiref vload iref 20u
xbias iref en ib_ctle1 ib_ctle2 ib_pi_i ib_pi_q ib_ck_i ib_ck_q vload vss bias_gen
xctle core_p core_n din_p din_n ib_ctle1 ib_ctle2 en vload vss ctle
cw_din_p din_p vss 30f
cw_din_n din_n vss 30f

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.csparam vdd_level     = {vdd}
.csparam t_start       = {t_start}
.csparam t_search      = {t_search}
.csparam t_idle        = {t_idle}
.csparam t_m1          = {t_m1}
.csparam t_low_n       = {t_m2 - 10n}
.csparam t_low_n_end   = {t_m2}
.csparam t_low_p       = {t_m3 - 10n}
.csparam t_low_p_end   = {t_m3}
.csparam t_high_n      = {t_m4 - 10n}
.csparam t_high_n_end  = {t_m4}
.csparam t_high_p      = {t_end - 10n}
.csparam t_end         = {t_end}
.csparam settle_cycles = {settle}
.csparam clock_ns      = {period * 1e9}

.control
set num_threads=1

* XSPICE would cut trtol to 1 for the whole circuit, which took three times
* the CPU and stopped with a time step too small at the pad diodes.
set xtrtol=7

* One transient only: d_cosim loads Icarus once, and a second analysis in the
* same run finds no ports on it.
tran 0.5n $&t_end

* ------------------------------------------------------------------------------
* Search: term_cal against the replica and comparator
* ------------------------------------------------------------------------------

echo "note: trim code from term_cal in d_cosim (Icarus) against the replica and comparator on transistors"
let half = vdd_level / 2
meas tran trim0_v find v(trim0) at=$&t_search
meas tran trim1_v find v(trim1) at=$&t_search
meas tran trim2_v find v(trim2) at=$&t_search
meas tran trim3_v find v(trim3) at=$&t_search
meas tran trim4_v find v(trim4) at=$&t_search
meas tran done_v find v(done) at=$&t_search
meas tran fail_v find v(fail) at=$&t_search
meas tran timed_out_v find v(timed_out) at=$&t_search
meas tran done_at when v(done)=$&half rise=1
let code = (trim0_v gt half) + 2 * (trim1_v gt half) + 4 * (trim2_v gt half) + 8 * (trim3_v gt half) + 16 * (trim4_v gt half)
let cal_done = done_v gt half
let cal_fail = fail_v gt half
let cal_timed_out = timed_out_v gt half
let search_ns = (done_at - t_start) * 1e9
let settle_ns = settle_cycles * clock_ns
echo "trim_code = $&code"
echo "cal_done = $&cal_done"
echo "cal_fail = $&cal_fail"
echo "cal_timed_out = $&cal_timed_out"
echo "settle_cycles = $&settle_cycles"
echo "settle_ns = $&settle_ns"
echo "search_ns = $&search_ns"

* ------------------------------------------------------------------------------
* Legs at the code found: 1.1 and 1.3 V common mode, 0.25 Vppd at the pads
* ------------------------------------------------------------------------------

* Each level is the mean over the last 10 ns of its plateau.
let vpad = v(pad_p) - v(pad_n)
let ipad = (i(vi_p) - i(vi_n)) / 2
meas tran vpad_low_n avg vpad from=$&t_low_n to=$&t_low_n_end
meas tran vpad_low_p avg vpad from=$&t_low_p to=$&t_low_p_end
meas tran vpad_high_n avg vpad from=$&t_high_n to=$&t_high_n_end
meas tran vpad_high_p avg vpad from=$&t_high_p to=$&t_end
meas tran ipad_low_n avg ipad from=$&t_low_n to=$&t_low_n_end
meas tran ipad_low_p avg ipad from=$&t_low_p to=$&t_low_p_end
meas tran ipad_high_n avg ipad from=$&t_high_n to=$&t_high_n_end
meas tran ipad_high_p avg ipad from=$&t_high_p to=$&t_end
let swing_low = vpad_low_p - vpad_low_n
let swing_high = vpad_high_p - vpad_high_n
let rdiff_low = swing_low / (ipad_low_p - ipad_low_n)
let rdiff_high = swing_high / (ipad_high_p - ipad_high_n)
echo "common mode 1.1 V, pad swing $&swing_low V"
echo "rdiff_ohm = $&rdiff_low"
echo "common mode 1.3 V, pad swing $&swing_high V"
echo "rdiff_ohm = $&rdiff_high"

* ------------------------------------------------------------------------------
* Supply current of the termination, with and without calibration
* ------------------------------------------------------------------------------

meas tran cal_supply avg i(vdd) from=$&t_start to=$&t_search
meas tran idle_supply avg i(vdd) from=$&t_idle to=$&t_m1
let cal_supply_ua = -cal_supply * 1e6
let supply_ua = -idle_supply * 1e6
echo "cal_supply_current_ua = $&cal_supply_ua"
echo "supply_current_ua = $&supply_ua"
.endc

.end
