* ON device of the pair: gate at VDD, drain one swing below, body at 0,
* source lifted by the current jset sets, in uA per um of width
vdd vdd 0 {vdd}
vd d 0 {vdd - x1_swing}
xon d vdd s 0 sg13_lv_nmos w={x1_pair_w} l={x1_pair_l} ng={x1_pair_ng}
gj s 0 jset 0 {x1_pair_w}
* tail at I_T, diode connected, for its VDSAT at density I_T / W
it vdd td {x1_it}
xtaild td td 0 0 sg13_lv_nmos w={x1_tail_w} l={x1_tail_l} ng={x1_tail_ng}
* X1 stack fully steered on the tail, mirrored from ectile_bias
.include ../cdl/ectile_bias.cdl
iref vdd iref {x1_iref}
xbias iref vbn vdd 0 ectile_bias
xtail tail vbn 0 0 sg13_lv_nmos w={x1_tail_w} l={x1_tail_l} ng={x1_tail_ng}
xpair d vdd tail 0 sg13_lv_nmos w={x1_pair_w} l={x1_pair_l} ng={x1_pair_ng}
