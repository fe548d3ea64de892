Bonedge termination trim search and differential resistance
* ------------------------------------------------------------------------------
* term.sp  Termination trim search and differential resistance
* ------------------------------------------------------------------------------

.include "spice/rx_term.spice"
.include "spice/ctle.spice"

.param code = 15
.param vcm  = 1.2

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd   vdd   0 dc {vdd}
vss   vss   0 dc 0
vload vload 0 dc {vdd}

* ------------------------------------------------------------------------------
* Line source, 50 ohm per side
* ------------------------------------------------------------------------------

vcm    cm    0 dc {vcm}
vdiff  vdiff 0 dc 0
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

* The CTLE and its bias run from vload, so that i(vdd) is the termination's alone.
iiref vload iref 20u
xbias iref en ib_ctle1 ib_ctle2 ib_pi_i ib_pi_q ib_ck_i ib_ck_q vload vss bias_gen
xctle core_p core_n din_p din_n ib_ctle1 ib_ctle2 en vload vss ctle
cw_din_p din_p vss 30f
cw_din_n din_n vss 30f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Trim search at 1.2 V common mode
* ------------------------------------------------------------------------------

* The code is the one whose DC resistance at 1.2 V lies nearest 100 ohm. This
* search of the legs stands in for the calibration loop (replica, comparator
* and binary search), which is not built yet.
echo "note: trim code from a DC search of the legs, a stand-in for calibration"

set best_code = 0
set best_error = 1e9
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $k
  alterparam vcm = 1.2
  reset
  dc vdiff -0.1 0.1 0.2
  let vpad = v(pad_p) - v(pad_n)
  let ipad = (i(vi_p) - i(vi_n)) / 2
  let rdiff = (vpad[1] - vpad[0]) / (ipad[1] - ipad[0])
  let rerror = abs(rdiff - 100)
  echo "code $k rdiff $&rdiff"
  if $k = 0
    set rdiff_code0 = "$&rdiff"
  end
  if $k = 31
    set rdiff_code31 = "$&rdiff"
  end
  if rerror < $best_error
    set best_error = "$&rerror"
    set best_code = $k
    set rdiff_best = "$&rdiff"
  end
  destroy all
end

echo "trim_code = $best_code"
echo "rdiff_code0_ohm = $rdiff_code0"
echo "rdiff_code31_ohm = $rdiff_code31"
echo "rdiff_search_ohm = $rdiff_best"

* ------------------------------------------------------------------------------
* Differential resistance at 1.1 and 1.3 V, 0.25 Vppd at the pads
* ------------------------------------------------------------------------------

alterparam code = $best_code
foreach common 1.1 1.3
  alterparam vcm = $common
  reset
  dc vdiff -0.25 0.25 0.025
  let vpad = v(pad_p) - v(pad_n)
  let ipad = (i(vi_p) - i(vi_n)) / 2
  let last = length(vpad) - 1
  let swing = vpad[last] - vpad[0]
  let rdiff = swing / (ipad[last] - ipad[0])
  echo "common mode $common V, pad swing $&swing V"
  echo "rdiff_ohm = $&rdiff"
  destroy all
end

* ------------------------------------------------------------------------------
* Supply current at the chosen code
* ------------------------------------------------------------------------------

alterparam vcm = 1.2
reset
op
let supply = -i(vdd) * 1e6
let tap = v(ctap_copy)
echo "supply_current_ua = $&supply"
echo "ctap_copy_v = $&tap"
.endc

.end
