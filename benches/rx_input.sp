Bonedge receiver input return loss with pads and CTLE load
* ------------------------------------------------------------------------------
* rx_input.sp  Differential return loss at the pads
* ------------------------------------------------------------------------------

.include "spice/rx_term.spice"
.include "spice/ctle.spice"

.param code = 15

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd   vdd   0 dc {vdd}
vss   vss   0 dc 0
vload vload 0 dc {vdd}

* ------------------------------------------------------------------------------
* Port, 100 ohm differential reference at 1.2 V common mode
* ------------------------------------------------------------------------------

vcm    cm    0 dc 1.2
vdiff  vdiff 0 dc 0 ac 1
ep     src_p cm    vdiff 0 0.5
en     cm    src_n vdiff 0 0.5
rsrc_p src_p i_p   50
rsrc_n src_n i_n   50
vi_p   i_p   pad_p dc 0
vi_n   i_n   pad_n dc 0

* ------------------------------------------------------------------------------
* Trim code and enable, CMOS levels through 1 kohm
* ------------------------------------------------------------------------------

vtrim0 code0 0 dc {vdd*(code%2)}
vtrim1 code1 0 dc {vdd*(floor(code/2)%2)}
vtrim2 code2 0 dc {vdd*(floor(code/4)%2)}
vtrim3 code3 0 dc {vdd*(floor(code/8)%2)}
vtrim4 code4 0 dc {vdd*(floor(code/16)%2)}
rtrim0 code0 trim0 1k
rtrim1 code1 trim1 1k
rtrim2 code2 trim2 1k
rtrim3 code3 trim3 1k
rtrim4 code4 trim4 1k
ven    en_src 0 dc {vdd}
ren    en_src en 1k

* ------------------------------------------------------------------------------
* Device under test and the CTLE behind it
* ------------------------------------------------------------------------------

xdut pad_p pad_n core_p core_n ctap_copy trim0 trim1 trim2 trim3 trim4 en vdd vss
+ rx_term

cw_core_p core_p vss 20f
cw_core_n core_n vss 20f
ccopy     ctap_copy vss 100f

* CTLE and its bias, on their own supply
iiref vload iref 20u
xbias iref en ib_ctle1 ib_ctle2 ib_pi_i ib_pi_q ib_ck_i ib_ck_q vload vss bias_gen
xctle core_p core_n din_p din_n ib_ctle1 ib_ctle2 en vload vss ctle
cw_din_p din_p vss 30f
cw_din_n din_n vss 30f

* ------------------------------------------------------------------------------
* Lone pad cell, for its own capacitance
* ------------------------------------------------------------------------------

vpad_check pad_check 0 dc 1.2 ac 1
xpad_check pad_check core_check vdd vss rx_pad

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Trim search at 1.2 V common mode
* ------------------------------------------------------------------------------

* The DC search of the legs stands in for the calibration loop, which is not
* built yet.
echo "note: trim code from a DC search of the legs, a stand-in for calibration"

set best_code = 0
set best_error = 1e9
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $k
  reset
  dc vdiff -0.1 0.1 0.2
  let vpad = v(pad_p) - v(pad_n)
  let ipad = (i(vi_p) - i(vi_n)) / 2
  let rdiff = (vpad[1] - vpad[0]) / (ipad[1] - ipad[0])
  let rerror = abs(rdiff - 100)
  if rerror < $best_error
    set best_error = "$&rerror"
    set best_code = $k
  end
  destroy all
end
echo "trim_code = $best_code"

* ------------------------------------------------------------------------------
* Return loss, 100 MHz to 2 GHz in 10 MHz steps
* ------------------------------------------------------------------------------

alterparam code = $best_code
reset
ac lin 191 100e6 2e9
let zdiff = (v(pad_p) - v(pad_n)) / ((i(vi_p) - i(vi_n)) / 2)
let gamma = (zdiff - 100) / (zdiff + 100)
let rl = -db(gamma)
let rl_worst = vecmin(rl)
let rl_2ghz = rl[190]
echo "return_loss_db = $&rl_worst"
echo "return_loss_2ghz_db = $&rl_2ghz"

* Capacitance per side at 1 GHz: the whole input, then the pad cell alone.
let omega = 2 * pi * frequency[90]
let cin = imag(2 / zdiff[90]) / omega * 1e15
let cpad = -imag(i(vpad_check)[90]) / omega * 1e15
let zmag = abs(zdiff[90])
echo "input_cap_ff = $&cin"
echo "pad_cap_ff = $&cpad"
echo "zdiff_1ghz_ohm = $&zmag"
.endc

.end
