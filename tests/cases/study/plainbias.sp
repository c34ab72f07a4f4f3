plain bias case
* xd vbn vbn 0 0 sg13_lv_nmos w={x1_bias_w} l={x1_tail_l} ng={x1_bias_ng}
xbias iref vbn vdd 0 ectile_bias
xd vbn vbn 0 0 sg13_lv_nmos w={x1_bias_w} l={x1_tail_l} ng={x1_bias_ng}
xtail tail vbn 0 0 sg13_lv_nmos w={x1_tail_w} l={x1_tail_l} ng={x1_tail_ng}
.end
