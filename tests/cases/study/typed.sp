deck that types a size
.include ../sizing/x1_params.spi
* w=4u in a comment is not a size
xa y a t 0 sg13_lv_nmos w={x1_pair_w} l=0.13u ng={x1_pair_ng}
.end
