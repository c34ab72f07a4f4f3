x1 operating point at ss
* Pair and tail of X1 with its input fully steered (A at VDD, A_N one
* stated swing below), fed by ectile_bias; sizes from sizing/x1.tcl and
* the bias cell from cdl/ectile_bias.cdl.
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.temp 125
.include ../sizing/x1_params.spi
.param vdd=1.08
.include ../cdl/ectile_bias.cdl

vdd vdd 0 {vdd}
va a 0 {vdd}
van a_n 0 {vdd - x1_swing}
iref vdd iref {x1_iref}
xbias iref vbn vdd 0 ectile_bias
xtail tail vbn 0 0 sg13_lv_nmos w={x1_tail_w} l={x1_tail_l} ng={x1_tail_ng}
xa y_n a tail 0 sg13_lv_nmos w={x1_pair_w} l={x1_pair_l} ng={x1_pair_ng}
xan y a_n tail 0 sg13_lv_nmos w={x1_pair_w} l={x1_pair_l} ng={x1_pair_ng}
xrn vdd y_n 0 rppd w={x1_load_w} l={x1_load_l}
xrp vdd y 0 rppd w={x1_load_w} l={x1_load_l}

.control
set num_threads=1
op
let tail_vds = v(tail)
let tail_vdsat = @n.xtail.nsg13_lv_nmos[vdss]
let tail_ua = @n.xtail.nsg13_lv_nmos[ids] * 1e6
let on_ua = @n.xa.nsg13_lv_nmos[ids] * 1e6
let off_ua = @n.xan.nsg13_lv_nmos[ids] * 1e6
let steer_pct = 100 * on_ua / (on_ua + off_ua)
let swing_v = v(y) - v(y_n)
let headroom_v = tail_vds - tail_vdsat
let bias_vds = v(xbias.d)
echo "tail_vds = $&tail_vds"
echo "tail_vdsat = $&tail_vdsat"
echo "headroom_v = $&headroom_v"
echo "bias_vds = $&bias_vds"
echo "tail_ua = $&tail_ua"
echo "steer_pct = $&steer_pct"
echo "swing_v = $&swing_v"
.endc
.end
