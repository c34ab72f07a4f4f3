* The X1 on its bias (x1_op.cir) and copies of its tail
.include x1_op.cir
* TAIL COPIES
* Three widths, 2, 1 and 1/2 times the X1 tail's, at length tail_l.  The
* copies k share the gate vg, swept, with their drains at ds, the cell's
* steered VDS; each copy c has its own gate, set to the vg at which its k
* carries I_T (as the replica sets VBN), and its drain at vd, swept.
vds_s ds 0 0.2
vg g 0 0.5
vd vd 0 0.2
xk1 dk1 g 0 0 sg13_lv_nmos w={2 * x1_tail_w} l={tail_l} ng={x1_tail_ng}
vk1 ds dk1 0
vgc1 gc1 0 0.5
xc1 dc1 gc1 0 0 sg13_lv_nmos w={2 * x1_tail_w} l={tail_l} ng={x1_tail_ng}
vc1 vd dc1 0
xk2 dk2 g 0 0 sg13_lv_nmos w={x1_tail_w} l={tail_l} ng={x1_tail_ng}
vk2 ds dk2 0
vgc2 gc2 0 0.5
xc2 dc2 gc2 0 0 sg13_lv_nmos w={x1_tail_w} l={tail_l} ng={x1_tail_ng}
vc2 vd dc2 0
xk3 dk3 g 0 0 sg13_lv_nmos w={x1_tail_w / 2} l={tail_l} ng={x1_tail_ng}
vk3 ds dk3 0
vgc3 gc3 0 0.5
xc3 dc3 gc3 0 0 sg13_lv_nmos w={x1_tail_w / 2} l={tail_l} ng={x1_tail_ng}
vc3 vd dc3 0
