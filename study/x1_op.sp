x1 provisional operating point at ss
* Pair and tail of the provisional X1 with its input fully steered
* (A at VDD, A_N one stated swing below), fed by a diode of the tail's size.
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.temp 125
.param vdd=1.08 swing=0.3 iref=100u
.param pair_w=4u pair_l=0.13u pair_ng=2
.param tail_w=8u tail_l=0.5u tail_ng=4
.param load_w=0.5u load_l=5u

vdd vdd 0 {vdd}
va a 0 {vdd}
van a_n 0 {vdd-swing}
iref vdd vbn {iref}
xbias vbn vbn 0 0 sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng}
xtail tail vbn 0 0 sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng}
xa y_n a tail 0 sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng}
xan y a_n tail 0 sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng}
xrn vdd y_n 0 rppd w={load_w} l={load_l}
xrp vdd y 0 rppd w={load_w} l={load_l}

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
echo "tail_vds = $&tail_vds"
echo "tail_vdsat = $&tail_vdsat"
echo "headroom_v = $&headroom_v"
echo "tail_ua = $&tail_ua"
echo "steer_pct = $&steer_pct"
echo "swing_v = $&swing_v"
.endc
.end
