* X1 cell of the CDL on ectile_bias; inputs about the output common mode
* VDD - S/2, apart by vid
.include ../cdl/ectile_bias.cdl
.include ../cdl/ectile_cmlbuf_1.cdl
vdd vdd 0 {vdd}
vcm cm 0 {vdd - x1_swing / 2}
ea a cm vid 0 0.5
ean a_n cm vid 0 -0.5
iref vdd iref {x1_iref}
xbias iref vbn vdd 0 ectile_bias
xbuf a a_n y y_n vbn vdd 0 ectile_cmlbuf_1
