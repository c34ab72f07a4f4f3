* ON device of the pair, fully steered: gate at VDD, drain one swing below,
* body at 0, source s lifted by jset (uA per um of width) times its width
vdd vdd 0 {vdd}
vd d 0 {vdd - x1_swing}
xon d vdd s 0 sg13_lv_nmos w={x1_pair_w} l={x1_pair_l} ng={x1_pair_ng}
gj s 0 jset 0 {x1_pair_w}
* one side of the pair at balance: gate and drain at VDD - S/2, source sb
* lifted by half the least tail current the row allows
vcm cm 0 {vdd - x1_swing / 2}
xbal cm cm sb 0 sg13_lv_nmos w={x1_pair_w} l={x1_pair_l} ng={x1_pair_ng}
gb sb 0 jset 0 {x1_pair_w * row / 2}
* TAIL COPIES
* Widths 2, 1 and 1/2 times the X1 tail's at its length.  Each copy k has
* its drain at the steered source node s (through es) and carries I_T: the
* gate node takes I_T in and gives the copy's drain current out, so it
* settles where they are equal, as the replica sets VBN from the steered
* state.  Diodes keep that node between VSS and VDD while the solver
* searches.  The copy n on the same gate sinks the row's least current, row
* times I_T, so its drain settles at the VDS the tail needs at balance.
es sk 0 s 0 1
.model clamp d is=1e-14
xk1 dk1 g1 0 0 sg13_lv_nmos w={2 * x1_tail_w} l={x1_tail_l} ng={x1_tail_ng}
vk1 sk dk1 0
ig1 0 g1 {x1_it}
fg1 g1 0 vk1 1
dlo1 0 g1 clamp
dhi1 g1 vdd clamp
xn1 dn1 g1 0 0 sg13_lv_nmos w={2 * x1_tail_w} l={x1_tail_l} ng={x1_tail_ng}
in1 0 dn1 {row * x1_it}
xk2 dk2 g2 0 0 sg13_lv_nmos w={x1_tail_w} l={x1_tail_l} ng={x1_tail_ng}
vk2 sk dk2 0
ig2 0 g2 {x1_it}
fg2 g2 0 vk2 1
dlo2 0 g2 clamp
dhi2 g2 vdd clamp
xn2 dn2 g2 0 0 sg13_lv_nmos w={x1_tail_w} l={x1_tail_l} ng={x1_tail_ng}
in2 0 dn2 {row * x1_it}
xk3 dk3 g3 0 0 sg13_lv_nmos w={x1_tail_w / 2} l={x1_tail_l} ng={x1_tail_ng}
vk3 sk dk3 0
ig3 0 g3 {x1_it}
fg3 g3 0 vk3 1
dlo3 0 g3 clamp
dhi3 g3 vdd clamp
xn3 dn3 g3 0 0 sg13_lv_nmos w={x1_tail_w / 2} l={x1_tail_l} ng={x1_tail_ng}
in3 0 dn3 {row * x1_it}
* X1 on ectile_bias, steered, and a tail copy on its VBN sinking the row's
* least current
.include ../cdl/ectile_bias.cdl
.include ../cdl/ectile_cmlbuf_1.cdl
va a 0 {vdd}
van a_n 0 {vdd - x1_swing}
iref vdd iref {x1_iref}
xbias iref vbn vdd 0 ectile_bias
xbuf a a_n y y_n vbn vdd 0 ectile_cmlbuf_1
xnb dnb vbn 0 0 sg13_lv_nmos w={x1_tail_w} l={x1_tail_l} ng={x1_tail_ng}
inb 0 dnb {row * x1_it}
