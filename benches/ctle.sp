CTLE two-stage response, operating point and swing
* ------------------------------------------------------------------------------
* ctle.sp  Two-stage CTLE AC and transient bench
* ------------------------------------------------------------------------------

.include "spice/ctle.spice"

.param half_swing = 0.05

* ------------------------------------------------------------------------------
* Supplies, bias and enable
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
ven    en     0 {vdd}
iref1  0 ibias1 20u
iref2  0 ibias2 20u

* ------------------------------------------------------------------------------
* Differential source, 50 ohm per side at 1.2 V
* ------------------------------------------------------------------------------

* 1010 at 1 Gb/s for the transient, 60 ps edges
vsrc_p src_p 0 dc 1.2 ac  0.5 pulse({1.2-half_swing} {1.2+half_swing} 0 60p 60p 940p 2n)
vsrc_n src_n 0 dc 1.2 ac -0.5 pulse({1.2+half_swing} {1.2-half_swing} 0 60p 60p 940p 2n)
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut in_p in_n out_p out_n ibias1 ibias2 en vdd 0 ctle

* ------------------------------------------------------------------------------
* Slicer load, four input gates and the route per side
* ------------------------------------------------------------------------------

* Drain and source are grounded so the gates see full inversion capacitance,
* which is the largest the slicer inputs present.
xload_p 0 out_p 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=4 m=4
xload_n 0 out_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=4 m=4
cwire_p out_p 0 20f
cwire_n out_n 0 20f

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
set num_threads=1

* operating point
op
let out_cm = (v(out_p) + v(out_n)) / 2
let mid_cm = (v(xdut.mid_p) + v(xdut.mid_n)) / 2
let idd    = -i(vdd) * 1000
echo "out_cm_v = $&out_cm"
echo "mid_cm_v = $&mid_cm"
echo "idd_ma = $&idd"

* small-signal response, DC read at 1 MHz
ac dec 100 100k 20g
let gain_db = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
let cin_p   = imag((v(src_p) - v(in_p)) / 50) / (2 * pi * frequency * real(v(in_p)))
meas ac g_dc     find gain_db at=1e6
meas ac g_1g     find gain_db at=1e9
meas ac g_peak   max gain_db
meas ac f_peak   max_at gain_db
let g_edge = g_peak - 3
meas ac f_3db    when gain_db=$&g_edge fall=last
meas ac c_in     find cin_p at=1e9
let peaking  = g_1g - g_dc
let f_peak_g = f_peak / 1e9
let f_3db_g  = f_3db / 1e9
let c_in_f   = c_in * 1e15
echo "dc_gain_db = $&g_dc"
echo "gain_1ghz_db = $&g_1g"
echo "peaking_db = $&peaking"
echo "peak_freq_ghz = $&f_peak_g"
echo "bw_3db_ghz = $&f_3db_g"
echo "cin_ff = $&c_in_f"

* 1010 pattern, read over the last five periods
tran 5p 20n
let vout = v(out_p) - v(out_n)
meas tran v_hi max vout from=10n to=20n
meas tran v_lo min vout from=10n to=20n
let swing = (v_hi - v_lo) * 1000
echo "tran_swing_mv = $&swing"
set swing_large = $&swing

* Same pattern at a tenth of the amplitude. A ratio near 1 shows the stages
* are not slew-limited at full swing.
alterparam half_swing = 0.005
reset
tran 5p 20n
let vout = v(out_p) - v(out_n)
meas tran v_hi_small max vout from=10n to=20n
meas tran v_lo_small min vout from=10n to=20n
let linearity = $swing_large / (10000 * (v_hi_small - v_lo_small))
echo "tran_linearity = $&linearity"
.endc

.end
