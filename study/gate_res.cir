* VGS at I_T from a diode of the X1 pair size (rfmode=0)
it vdd gd {x1_it}
vdd vdd 0 {vdd}
xd gd gd 0 0 sg13_lv_nmos w={x1_pair_w} l={x1_pair_l} ng={x1_pair_ng}
* RF model at the X1 pair's fingers, gate driven through vin, drain at
* VDD - S; gate off (won) or at the diode's VGS (won = 1)
bg gx 0 v = v(gd) * v(won)
vin g gx dc 0 ac 1
vd d 0 {vdd - x1_swing}
xrf d g 0 0 sg13_lv_nmos w={x1_pair_w} l={x1_pair_l} ng={x1_pair_ng} rfmode=1
