DC steering curve of the X1 pair
* The X1 cell of the CDL on ectile_bias (steering.cir).  The differential
* input that steers 95 % of the tail current, read from the two load drops,
* beside sqrt(2) V_EFF and 2 V_EFF (eqs. 5 and 6); the upper end of the
* swing window is the ON device's threshold, with body effect, less 50 mV.
.include ../sizing/x1_params.spi

* CORNERS
* A .lib section read inside a subckt stays local to it, so both corners
* sit in one circuit and the control section reads each at its temperature.
.subckt tt vid
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include steering.cir
.ends
.subckt ss vid
.param vdd=1.08
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.include steering.cir
.ends

vid vid 0 0
* stated swing in V and J_op in uA/um, for the control section
vsw sw 0 {x1_swing}
vjop jop 0 {x1_it/x1_pair_w}
xtt vid tt
xss vid ss

.control
set num_threads=1
set corners = ( tt ss )
set temps = ( 25 125 )
let k = 1
while k <= 2
  set c = $corners[$&k]
  option temp=$temps[$&k]
  * V_EFF at balance, each side carrying I_T / 2
  op
  let veff = @n.x{$c}.n.xbuf.xma.nsg13_lv_nmos[vgs] - @n.x{$c}.n.xbuf.xma.nsg13_lv_nmos[vth]
  let veff_5 = sqrt(2) * veff
  let veff_6 = 2 * veff
  echo "steering_veff_$c = $&veff"
  echo "steering_sqrt2_veff_$c = $&veff_5"
  echo "steering_2_veff_$c = $&veff_6"
  set s = $&v(sw)
  set jop = $&v(jop)
  save all @n.x{$c}.n.xbuf.xma.nsg13_lv_nmos[vth]
  dc vid 0 0.6 0.001
  let on = v(x{$c}.vdd) - v(x{$c}.y_n)
  let off = v(x{$c}.vdd) - v(x{$c}.y)
  let share = 100 * on / (on + off)
  let vthon = @n.x{$c}.n.xbuf.xma.nsg13_lv_nmos[vth]
  meas dc vid95 find v(vid) when share=95 > /dev/null
  meas dc vth_s find vthon at=$s > /dev/null
  meas dc share_s find share at=$s > /dev/null
  meas dc out_s find on at=$s > /dev/null
  let upper = vth_s - 0.050
  let inside = (vid95 le $s) and ($s le upper)
  echo "steering_vid95_$c = $&vid95"
  echo "steering_vth_on_$c = $&vth_s"
  echo "steering_window_low_$c = $&vid95"
  echo "steering_window_high_$c = $&upper"
  echo "steering_swing_$c = $s"
  echo "steering_swing_inside_$c = $&inside"
  echo "steering_share_at_swing_$c = $&share_s"
  echo "steering_load_drop_at_swing_$c = $&out_s"
  * S / J in ps per fF of node capacitance per um of pair width, at J_op
  foreach sx 0.30 0.35 0.40 0.45 0.50 0.55
    meas dc share_x find share at=$sx > /dev/null
    let speed = 1000 * $sx / $jop
    echo "steering_share_at_{$sx}_$c = $&share_x"
    echo "steering_s_over_j_at_{$sx}_$c = $&speed"
  end
  let k = k + 1
end
.endc
.end
