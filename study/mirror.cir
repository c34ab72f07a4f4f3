* X1 cell on its bias, fully steered (A at VDD, A_N one swing below) or at
* balance (both inputs at VDD - S/2, where the tail's drain sits lowest)
.include ../cdl/ectile_bias.cdl
.include ../cdl/ectile_cmlbuf_1.cdl
* built bias: IREF into ectile_bias, VBN to the X1 tail
.subckt built vdd a a_n
iref vdd iref {x1_iref}
xbias iref vbn vdd 0 ectile_bias
xbuf a a_n y y_n vbn vdd 0 ectile_cmlbuf_1
.ends
* plain diode: the bias device's drains on its gate node
.subckt diode vdd a a_n
iref vdd vbn {x1_iref}
xd vbn vbn 0 0 sg13_lv_nmos w={x1_bias_w} l={x1_tail_l} ng={x1_bias_ng}
xbuf a a_n y y_n vbn vdd 0 ectile_cmlbuf_1
.ends
vdd vdd 0 {vdd}
va a 0 {vdd}
van a_n 0 {vdd - x1_swing}
vcm cm 0 {vdd - x1_swing / 2}
xbs vdd a a_n built
xbb vdd cm cm built
xds vdd a a_n diode
xdb vdd cm cm diode
