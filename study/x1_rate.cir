* Chain of benches/x1_tran.sp: an ideal source at the stated swing drives a
* driver X1, the X1 under test and a load X1, each output node with cw of
* wiring; cells from the CDL, IREF from the params.
.include ../benches/prbs7_10g.inc
.include ../cdl/ectile_bias.cdl
.include ../cdl/ectile_cmlbuf_1.cdl
.param cw=2f
.csparam vdd_v={vdd}
.csparam period=100p
.csparam bits=127
.csparam start=13.7n

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vx1 vdd_x1 0 {vdd}
iref vdd iref {x1_iref}
xbias iref vbn vdd 0 ectile_bias

* SOURCE, DRIVER, CELL, LOAD
ba a 0 v = {vdd - x1_swing / 2} + {x1_swing / 2} * v(bit)
ban a_n 0 v = {vdd - x1_swing / 2} - {x1_swing / 2} * v(bit)
xdriver a a_n b b_n vbn vdd 0 ectile_cmlbuf_1
xdut b b_n y y_n vbn vdd_x1 0 ectile_cmlbuf_1
xload y y_n z z_n vbn vdd 0 ectile_cmlbuf_1

* WIRING
cb b 0 {cw}
cbn b_n 0 {cw}
cy y 0 {cw}
cyn y_n 0 {cw}
cz z 0 {cw}
czn z_n 0 {cw}
