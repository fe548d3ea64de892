CTLE two-stage response and output common mode into four slicers
* ------------------------------------------------------------------------------
* ctle.sp  Two-stage CTLE into the sampler bank's slicers
* ------------------------------------------------------------------------------

.include "spice/ctle.spice"

.param half_swing = 0.05
.param sine_amp   = 0

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------

* The CTLE alone draws from vdd, so that idd_ma is its own current.
vdd    vdd    0 {vdd}
vaux   vaux   0 {vdd}
ven    en     0 {vdd}
iiref  vaux   iref 20u

xbias iref en ib_ctle1 ib_ctle2 ib_pi_i ib_pi_q ib_ck_i ib_ck_q vaux 0 bias_gen

* ------------------------------------------------------------------------------
* Differential source, 50 ohm per side at 1.2 V
* ------------------------------------------------------------------------------

* The pattern and the slicer clocks are breakpoint-free trapezoids with the
* edges of a PULSE: a triangle wave clipped by a smooth limiter, the rising
* edge centred at the time given. run is 0 in the operating points of the AC
* and DC analyses and 1 in the transient, as a source's DC value and its
* waveform are, and it selects between held levels and waveforms.
.func clip(x) {0.5*(sqrt((x+0.5)*(x+0.5) + 2.5e-3) - sqrt((x-0.5)*(x-0.5) + 2.5e-3))}
.func clock(t, period, edge) {clip((0.25 - abs(t/period + 0.25 - floor(t/period + 0.25) - 0.5))*period/edge)}
vrun run 0 dc 0 pwl(0 1 1u 1)

* 1010 at 1 Gb/s with 60 ps edges, or a 1 GHz sine for the compression run
vcm      cm      0       dc 1.2
vdiff    diff    pattern dc 0 ac 1
bpattern pattern tone    v = 4*half_swing*v(run)*clock(time - 30p, 2n, 60p)
vtone    tone    0       dc 0 sin(0 {sine_amp} 1g)
esrc_p src_p cm   diff 0 0.5
esrc_n cm   src_n diff 0 0.5
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut in_p in_n out_p out_n ib_ctle1 ib_ctle2 en vdd 0 ctle

* route to the sampler bank, as in the lane
cw_out_p out_p 0 30f
cw_out_n out_n 0 30f

* ------------------------------------------------------------------------------
* Slicers on half-rate quadrature clocks
* ------------------------------------------------------------------------------

* D0 and D1 sample on the rising and falling edges of I, E0 and E1 on Q.
* Before the AC run the clocks hold D0 and E0 in evaluation and D1 and E1 in
* precharge, which is the state at 300 ps into every cycle.
bck_d0 ck_src_d0 0 v = {vdd}*(1 - v(run) + v(run)*(0.5 + clock(time - 25p, 1n, 50p)))
bck_e0 ck_src_e0 0 v = {vdd}*(1 - v(run) + v(run)*(0.5 + clock(time - 275p, 1n, 50p)))
bck_d1 ck_src_d1 0 v = {vdd}*v(run)*(0.5 + clock(time - 525p, 1n, 50p))
bck_e1 ck_src_e1 0 v = {vdd}*v(run)*(0.5 + clock(time - 775p, 1n, 50p))

rck_d0 ck_src_d0 ck_in_d0 100
rck_e0 ck_src_e0 ck_in_e0 100
rck_d1 ck_src_d1 ck_in_d1 100
rck_e1 ck_src_e1 ck_in_e1 100

* clock buffers of the sampler bank
xbuf_d0_a ck_in_d0 0 0 vaux vaux ck_b_d0 sky130_fd_sc_hd__inv_2
xbuf_d0_b ck_b_d0  0 0 vaux vaux ck_d0   sky130_fd_sc_hd__inv_4
xbuf_e0_a ck_in_e0 0 0 vaux vaux ck_b_e0 sky130_fd_sc_hd__inv_2
xbuf_e0_b ck_b_e0  0 0 vaux vaux ck_e0   sky130_fd_sc_hd__inv_4
xbuf_d1_a ck_in_d1 0 0 vaux vaux ck_b_d1 sky130_fd_sc_hd__inv_2
xbuf_d1_b ck_b_d1  0 0 vaux vaux ck_d1   sky130_fd_sc_hd__inv_4
xbuf_e1_a ck_in_e1 0 0 vaux vaux ck_b_e1 sky130_fd_sc_hd__inv_2
xbuf_e1_b ck_b_e1  0 0 vaux vaux ck_e1   sky130_fd_sc_hd__inv_4
cw_ck_d0 ck_d0 0 5f
cw_ck_e0 ck_e0 0 5f
cw_ck_d1 ck_d1 0 5f
cw_ck_e1 ck_e1 0 5f

xslice_d0 out_p out_n ck_d0 d0 d0_b vaux 0 strongarm_slicer
xslice_d1 out_p out_n ck_d1 d1 d1_b vaux 0 strongarm_slicer
xslice_e0 out_p out_n ck_e0 e0 e0_b vaux 0 strongarm_slicer
xslice_e1 out_p out_n ck_e1 e1 e1_b vaux 0 strongarm_slicer

* demux inputs and route
cw_d0 d0 0 10f
cw_d1 d1 0 10f
cw_e0 e0 0 10f
cw_e1 e1 0 10f

* The two evaluating slicers start out decided in opposite directions, so that
* their input capacitance loads both outputs alike and the operating point
* does not sit on the latches' metastable point.
.nodeset v(xslice_d0.sn)=0 v(xslice_d0.rn)={vdd}
.nodeset v(xslice_e0.sn)={vdd} v(xslice_e0.rn)=0

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
set num_threads=1

* small-signal response, DC read at 1 MHz
ac dec 100 100k 20g
let gain_db = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
let cin_p   = imag((v(src_p) - v(in_p)) / 50) / (2 * pi * frequency * real(v(in_p)))
meas ac g_dc   find gain_db at=1e6
meas ac g_1g   find gain_db at=1e9
meas ac g_peak max gain_db
meas ac f_peak max_at gain_db
let g_edge = g_peak - 3
meas ac f_3db  when gain_db=$&g_edge fall=last
meas ac c_in   find cin_p at=1e9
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

* large-signal DC transfer, compression at 0.8 V in
dc vdiff 0 0.8 0.02
let vout     = v(out_p) - v(out_n)
let vin      = v(in_p) - v(in_n)
let g_small  = (vout[1] - vout[0]) / (vin[1] - vin[0])
let last     = length(vin) - 1
let dc_loss  = db(g_small) - db(vout[last] / vin[last])
echo "dc_compression_db = $&dc_loss"

* 1010 pattern with the slicers clocked, read over the last ten cycles
tran 10p 20n
let out_cm  = (v(out_p) + v(out_n)) / 2
let mid_cm  = (v(xdut.mid_p) + v(xdut.mid_n)) / 2
let idd     = -i(vdd)
let vout    = v(out_p) - v(out_n)
meas tran cm_avg   avg out_cm from=10n to=20n
meas tran cm_hi    max out_cm from=10n to=20n
meas tran cm_lo    min out_cm from=10n to=20n
meas tran mid_avg  avg mid_cm from=10n to=20n
meas tran idd_avg  avg idd    from=10n to=20n
meas tran v_hi     max vout   from=10n to=20n
meas tran v_lo     min vout   from=10n to=20n
let idd_ma   = idd_avg * 1000
let swing_mv = (v_hi - v_lo) * 1000
echo "output_cm_v = $&cm_avg"
echo "output_cm_min_v = $&cm_lo"
echo "output_cm_max_v = $&cm_hi"
echo "mid_cm_v = $&mid_avg"
echo "idd_ma = $&idd_ma"
echo "tran_swing_mv = $&swing_mv"

* 1 GHz sine of rising amplitude. The fundamental at the pair gates and at
* the output is read by correlation over the last four cycles, and the
* 1 dB point is interpolated between the two amplitudes around it.
alterparam half_swing = 0
set gain_ref = 0
set lin_found = 0
set amp_prev = 0
set loss_prev = 0
set out_prev = 0
foreach amp 0.05 0.1 0.15 0.2 0.25 0.3 0.4 0.5 0.6
  alterparam sine_amp = $amp
  reset
  tran 10p 8n
  let phase = 2 * pi * 1e9 * time
  let vin   = v(in_p) - v(in_n)
  let vout  = v(out_p) - v(out_n)
  let in_s  = vin * sin(phase)
  let in_c  = vin * cos(phase)
  let out_s = vout * sin(phase)
  let out_c = vout * cos(phase)
  meas tran in_sin  integ in_s  from=4n to=8n
  meas tran in_cos  integ in_c  from=4n to=8n
  meas tran out_sin integ out_s from=4n to=8n
  meas tran out_cos integ out_c from=4n to=8n
  let a_in  = 0.5e9 * sqrt(in_sin^2 + in_cos^2)
  let a_out = 0.5e9 * sqrt(out_sin^2 + out_cos^2)
  let g_fund = db(a_out / a_in)
  if $amp = 0.05
    set gain_ref = "$&g_fund"
    echo "gain_1ghz_sine_db = $&g_fund"
  end
  let loss = $gain_ref - g_fund
  echo "sine $amp V: in $&a_in V, out $&a_out V, loss $&loss dB"
  if $lin_found = 0
    if loss >= 1
      let frac = (1 - $loss_prev) / (loss - $loss_prev)
      let lin_in_mv  = 1000 * ($amp_prev + frac * (a_in - $amp_prev))
      let lin_out_mv = 1000 * ($out_prev + frac * (a_out - $out_prev))
      echo "linear_input_mv = $&lin_in_mv"
      echo "linear_output_mv = $&lin_out_mv"
      set lin_found = 1
      break
    end
  end
  set amp_prev = "$&a_in"
  set loss_prev = "$&loss"
  set out_prev = "$&a_out"
  destroy all
end
if $lin_found = 0
  echo "no 1 dB compression up to 0.6 V of sine at the source"
end
.endc

.end
