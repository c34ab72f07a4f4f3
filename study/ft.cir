* fT bench: the X1 pair device, source and body at 0, drain at vds
vin g gate 0
vd d 0 {vds}
xm d gate 0 0 sg13_lv_nmos w={x1_pair_w} l={x1_pair_l} ng={x1_pair_ng}
