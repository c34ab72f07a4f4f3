* Three X1 of cdl/ectile_cmlbuf_1.cdl on one ectile_bias of
* cdl/ectile_bias.cdl: A high (h), A low (l) and at balance (b), each on
* its own supply, so that one operating point gives the tail current of
* both steered states and of balance.
.include ../cdl/ectile_bias.cdl
.include ../cdl/ectile_cmlbuf_1.cdl
vdd vdd 0 {vdd}
iref vdd iref {x1_iref}
xbias iref vbn vdd 0 ectile_bias
va high 0 {vdd}
van low 0 {vdd - x1_swing}
vcm cm 0 {vdd - x1_swing / 2}
vh vdd_h 0 {vdd}
vl vdd_l 0 {vdd}
vb vdd_b 0 {vdd}
xh high low y_h y_n_h vbn vdd_h 0 ectile_cmlbuf_1
xl low high y_l y_n_l vbn vdd_l 0 ectile_cmlbuf_1
xb cm cm y_b y_n_b vbn vdd_b 0 ectile_cmlbuf_1
