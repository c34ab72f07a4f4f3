* f_A bench: the X1 pair device as a differential pair on an ideal tail of
* J x W, ideal loads from top, gates at cm with 1 V of AC input across them
vp gp cm dc 0 ac 0.5
vn gn cm dc 0 ac 0.5 180
xp dn gp s 0 sg13_lv_nmos w={x1_pair_w} l={x1_pair_l} ng={x1_pair_ng}
xn dp gn s 0 sg13_lv_nmos w={x1_pair_w} l={x1_pair_l} ng={x1_pair_ng}
rlp top dp 1k
rln top dn 1k
gt s 0 jset 0 {x1_pair_w}
* one side at balance with drain on gate, source and body at 0: its gate
* is the lowest common mode that keeps the pair's source at ground
xd g0 g0 0 0 sg13_lv_nmos w={x1_pair_w} l={x1_pair_l} ng={x1_pair_ng}
gd 0 g0 jset 0 {x1_pair_w/2}
