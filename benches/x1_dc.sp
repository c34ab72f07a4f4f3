x1_dc: DC swing, steering and tail current of ectile_cmlbuf_1 fed by ectile_bias
* The input is plus and minus the stated swing about the output common mode
* (A at VDD or A_N at VDD), swept as frac from -1 to 1.  Swing, steering
* and tail ratio are printed for both input states, so each is judged.  The
* tail ratio is printed at balance too (frac 0), where the tail's drain sits
* lowest (review 4, F1), with the tail's drain in each state.  The worse
* of the two states is printed once more under its own name (_least,
* _greatest), since a statistic over mismatch samples takes one value a
* sample.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../sizing/x1_params.spi
.include ../cdl/ectile_bias.cdl
.include ../cdl/ectile_cmlbuf_1.cdl
.param vdd=1.2
.csparam vdd_v={vdd}
.csparam swing={x1_swing}
.csparam tail_ua={x1_iref * x1_tail_ratio * 1e6}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vx1 vdd_x1 0 {vdd}
iref vdd iref {x1_iref}
xbias iref vbn vdd 0 ectile_bias

* INPUT
vfrac frac 0 0
ba a 0 v = {vdd - x1_swing / 2} + {x1_swing / 2} * v(frac)
ban a_n 0 v = {vdd - x1_swing / 2} - {x1_swing / 2} * v(frac)

xdut a a_n y y_n vbn vdd_x1 0 ectile_cmlbuf_1

.control
set num_threads=1
dc vfrac -1 1 0.05
let last = length(v(y)) - 1
* A high (frac 1): Y high, Y_N low, the A side (Y_N) is ON
let drop_y_high = vdd_v - v(y)[last]
let drop_yn_high = vdd_v - v(y_n)[last]
let drop_y_low = vdd_v - v(y)[0]
let drop_yn_low = vdd_v - v(y_n)[0]
let swing_y = (v(y)[last] - v(y)[0]) / swing
let swing_yn = (v(y_n)[0] - v(y_n)[last]) / swing
let steer_high = 100 * drop_yn_high / (drop_yn_high + drop_y_high)
let steer_low = 100 * drop_y_low / (drop_y_low + drop_yn_low)
let mid = (length(v(y)) - 1) / 2
let tail_high = -i(vx1)[last] * 1e6 / tail_ua
let tail_low = -i(vx1)[0] * 1e6 / tail_ua
let tail_balance = -i(vx1)[mid] * 1e6 / tail_ua
echo "swing_ratio = $&swing_y"
echo "swing_ratio = $&swing_yn"
echo "steer_pct = $&steer_high"
echo "steer_pct = $&steer_low"
echo "tail_ratio = $&tail_high"
echo "tail_ratio = $&tail_low"
echo "tail_ratio_balance = $&tail_balance"
* WORSE STATE, ONE VALUE A SAMPLE
compose tail_both values $&tail_high $&tail_low
compose steer_both values $&steer_high $&steer_low
compose swing_both values $&swing_y $&swing_yn
let tail_least = vecmin(tail_both)
let tail_greatest = vecmax(tail_both)
let steer_least = vecmin(steer_both)
let swing_least = vecmin(swing_both)
let swing_greatest = vecmax(swing_both)
echo "tail_ratio_least = $&tail_least"
echo "tail_ratio_greatest = $&tail_greatest"
echo "steer_pct_least = $&steer_least"
echo "swing_ratio_least = $&swing_least"
echo "swing_ratio_greatest = $&swing_greatest"
let frac_mid = v(frac)[mid]
echo "balance_frac = $&frac_mid"
let vbn_v = v(vbn)[last]
let tail_node_v = v(xdut.tail)[last]
let tail_node_balance_v = v(xdut.tail)[mid]
let on_drain_v = v(y_n)[last]
echo "vbn_v = $&vbn_v"
echo "tail_node_v = $&tail_node_v"
echo "tail_node_balance_v = $&tail_node_balance_v"
echo "on_drain_v = $&on_drain_v"
.endc
.end
