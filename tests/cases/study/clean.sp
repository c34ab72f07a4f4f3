deck that takes every size from the params
.include ../sizing/x1_params.spi
xa y a t 0 sg13_lv_nmos w={x1_pair_w} l={x1_pair_l} ng={x1_pair_ng}
xt t b 0 0 sg13_lv_nmos w={x1_tail_w} l={2 * x1_tail_l} ng={x1_tail_ng}
.end
