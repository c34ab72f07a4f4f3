* X1 pair on its mirrored tail with rppd loads; inputs about the output
* common mode VDD - S/2, apart by vid
vdd vdd 0 {vdd}
vcm cm 0 {vdd - x1_swing / 2}
ea a cm vid 0 0.5
ean a_n cm vid 0 -0.5
* tail mirrored from ectile_bias
.include ../cdl/ectile_bias.cdl
iref vdd iref {x1_iref}
xbias iref vbn vdd 0 ectile_bias
xtail tail vbn 0 0 sg13_lv_nmos w={x1_tail_w} l={x1_tail_l} ng={x1_tail_ng}
xa y_n a tail 0 sg13_lv_nmos w={x1_pair_w} l={x1_pair_l} ng={x1_pair_ng}
xan y a_n tail 0 sg13_lv_nmos w={x1_pair_w} l={x1_pair_l} ng={x1_pair_ng}
xrn vdd y_n 0 rppd w={x1_load_w} l={x1_load_l}
xrp vdd y 0 rppd w={x1_load_w} l={x1_load_l}
