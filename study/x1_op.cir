* X1 cell of the CDL on ectile_bias, fully steered (A at VDD, A_N one swing
* below) and at balance (both inputs at VDD - S/2), each on its own supply
.include ../cdl/ectile_bias.cdl
.include ../cdl/ectile_cmlbuf_1.cdl
vdd vdd 0 {vdd}
va a 0 {vdd}
van a_n 0 {vdd - x1_swing}
vcm cm 0 {vdd - x1_swing / 2}
iref vdd iref {x1_iref}
xbias iref vbn vdd 0 ectile_bias
vsteer vdd_s 0 {vdd}
vbal vdd_b 0 {vdd}
xs a a_n y_s y_n_s vbn vdd_s 0 ectile_cmlbuf_1
xb cm cm y_b y_n_b vbn vdd_b 0 ectile_cmlbuf_1
