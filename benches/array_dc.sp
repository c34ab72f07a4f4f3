array_dc: VSS drop along ectile_array_3, fed at the bias cell's end
* The array is fed only at its VDD and VSS labels over the bias cell, so the
* X1 farthest from the bias sees the rails' resistance (finding R10).  Every
* X1 input is held at plus and minus the stated swing about the output common
* mode (frac -1 and 1), as in x1_dc.  Swing and steering are printed for the
* farthest X1 in both input states.  All vectors are written to array_dc.raw
* for the VSS rise, which benches/array_vss.tcl reads (post step).
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../sizing/x1_params.spi
.include ../cdl/ectile_tap.cdl
.include ../cdl/ectile_bias.cdl
.include ../cdl/ectile_cmlbuf_1.cdl
.include ../cdl/ectile_array_3.cdl
.param vdd=1.2
.csparam vdd_v={vdd}
.csparam swing={x1_swing}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref vdd iref {x1_iref}

* INPUTS, SHARED BY EVERY X1
vfrac frac 0 0
ba a 0 v = {vdd - x1_swing / 2} + {x1_swing / 2} * v(frac)
ban a_n 0 v = {vdd - x1_swing / 2} - {x1_swing / 2} * v(frac)

xdut a a_n y_1 y_n_1 a a_n y_2 y_n_2 a a_n y_3 y_n_3
+ iref vbn vdd 0 ectile_array_3

.control
set num_threads=1
dc vfrac -1 1 2
let last = length(v(y_3)) - 1
* FARTHEST X1 (index 3)
* A high (frac 1): Y high, Y_N low, the A side (Y_N) is ON
let drop_y_high = vdd_v - v(y_3)[last]
let drop_yn_high = vdd_v - v(y_n_3)[last]
let drop_y_low = vdd_v - v(y_3)[0]
let drop_yn_low = vdd_v - v(y_n_3)[0]
let swing_y = (v(y_3)[last] - v(y_3)[0]) / swing
let swing_yn = (v(y_n_3)[0] - v(y_n_3)[last]) / swing
let steer_high = 100 * drop_yn_high / (drop_yn_high + drop_y_high)
let steer_low = 100 * drop_y_low / (drop_y_low + drop_yn_low)
echo "swing_ratio = $&swing_y"
echo "swing_ratio = $&swing_yn"
echo "steer_pct = $&steer_high"
echo "steer_pct = $&steer_low"
* NEAREST X1 (index 1), for comparison
let near_swing_y = (v(y_1)[last] - v(y_1)[0]) / swing
echo "near_swing_ratio = $&near_swing_y"
set filetype=ascii
write array_dc.raw
.endc
.end
