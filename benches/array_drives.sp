array_drives: VSS drop along ectile_array_2_4_8, fed at the bias cell
* The array is fed only at its VDD and VSS labels over the bias cell, so the
* X8 in the span beyond the next tap, the tail farthest from the bias,
* sees the rails' resistance (finding R10).  The X2 and X4 lie in the span
* on the bias cell's other side.  Every input is held at plus and minus the
* stated swing about the output common mode (frac -1 and 1), as in x1_dc.
* Swing and steering are printed for the X8 in both input states, and for
* the X2 and X4 under drives_*.  All vectors are written to array_drives.raw
* for the VSS rise, which benches/array_vss.tcl reads (post step).
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../sizing/x1_params.spi
.include ../cdl/ectile_tap.cdl
.include ../cdl/ectile_bias.cdl
.include ../cdl/ectile_cmlbuf_2.cdl
.include ../cdl/ectile_cmlbuf_4.cdl
.include ../cdl/ectile_cmlbuf_8.cdl
.include ../cdl/ectile_array_2_4_8.cdl
.param vdd=1.2
.csparam vdd_v={vdd}
.csparam swing={x1_swing}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref vdd iref {x1_iref}

* INPUTS, SHARED BY EVERY BUFFER
vfrac frac 0 0
ba a 0 v = {vdd - x1_swing / 2} + {x1_swing / 2} * v(frac)
ban a_n 0 v = {vdd - x1_swing / 2} - {x1_swing / 2} * v(frac)

xdut a a_n y_1 y_n_1 a a_n y_2 y_n_2 a a_n y_3 y_n_3
+ iref vbn vdd 0 ectile_array_2_4_8

.control
set num_threads=1
dc vfrac -1 1 2
let last = length(v(y_3)) - 1
* X8 (index 3), THE FARTHEST TAIL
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
* X2 AND X4 (index 1 and 2)
let x2_swing_y = (v(y_1)[last] - v(y_1)[0]) / swing
let x2_swing_yn = (v(y_n_1)[0] - v(y_n_1)[last]) / swing
let x2_steer_high = 100 * (vdd_v - v(y_n_1)[last]) / (2 * vdd_v - v(y_n_1)[last] - v(y_1)[last])
let x2_steer_low = 100 * (vdd_v - v(y_1)[0]) / (2 * vdd_v - v(y_1)[0] - v(y_n_1)[0])
let x4_swing_y = (v(y_2)[last] - v(y_2)[0]) / swing
let x4_swing_yn = (v(y_n_2)[0] - v(y_n_2)[last]) / swing
let x4_steer_high = 100 * (vdd_v - v(y_n_2)[last]) / (2 * vdd_v - v(y_n_2)[last] - v(y_2)[last])
let x4_steer_low = 100 * (vdd_v - v(y_2)[0]) / (2 * vdd_v - v(y_2)[0] - v(y_n_2)[0])
echo "drives_swing_ratio = $&x2_swing_y"
echo "drives_swing_ratio = $&x2_swing_yn"
echo "drives_swing_ratio = $&x4_swing_y"
echo "drives_swing_ratio = $&x4_swing_yn"
echo "drives_steer_pct = $&x2_steer_high"
echo "drives_steer_pct = $&x2_steer_low"
echo "drives_steer_pct = $&x4_steer_high"
echo "drives_steer_pct = $&x4_steer_low"
set filetype=ascii
write array_drives.raw
.endc
.end
