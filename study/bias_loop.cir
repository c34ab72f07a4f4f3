* Replica loop of ectile_bias opened at XA1's gate: REP reaches XA1's gate
* (REPG) through lbreak, a short at DC and open in AC, and the AC source
* drives REPG through cinject.  A second amplifier of bias_copy.cir with
* its gate on REP, fed by copies of IREF and REF, keeps on REP the load
* XA1's gate puts there; its output is a node of its own.  VBN carries
* buffers, steered, supplied from VDD.
.include ../cdl/ectile_cmlbuf_1.cdl
.include ../cdl/ectile_cmlbuf_2.cdl
.include ../cdl/ectile_cmlbuf_4.cdl
.include ../cdl/ectile_cmlbuf_8.cdl
.include bias_copy.cir
.subckt loop_bench vdd a a_n vbn rep repg iref ref
ib vdd iref {x1_iref}
xbias iref vbn ref rep repg vdd 0 ectile_bias_open
lbreak rep repg 1k
cinject repg inject 1
vinject inject 0 dc 0 ac 1
eiref iref_copy 0 iref 0 1
eref ref_copy 0 ref 0 1
xload iref_copy rep ref_copy vbn_copy vdd 0 bias_amp
.ends
.subckt row_of_8 a a_n vbn vdd
x1 a a_n y1 y1_n vbn vdd 0 ectile_cmlbuf_1
x2 a a_n y2 y2_n vbn vdd 0 ectile_cmlbuf_1
x3 a a_n y3 y3_n vbn vdd 0 ectile_cmlbuf_1
x4 a a_n y4 y4_n vbn vdd 0 ectile_cmlbuf_1
x5 a a_n y5 y5_n vbn vdd 0 ectile_cmlbuf_1
x6 a a_n y6 y6_n vbn vdd 0 ectile_cmlbuf_1
x7 a a_n y7 y7_n vbn vdd 0 ectile_cmlbuf_1
x8 a a_n y8 y8_n vbn vdd 0 ectile_cmlbuf_1
.ends
* The buffers that ectile_array_2_4_8 puts on its bias cell's VBN: X2, X4
* and X8, fourteen X1 tails
.subckt row_of_x8 a a_n vbn vdd
x2 a a_n y2 y2_n vbn vdd 0 ectile_cmlbuf_2
x4 a a_n y4 y4_n vbn vdd 0 ectile_cmlbuf_4
x8 a a_n y8 y8_n vbn vdd 0 ectile_cmlbuf_8
.ends
vdd vdd 0 {vdd}
va a 0 {vdd}
van a_n 0 {vdd - x1_swing}
* least load: one X1 on VBN
xleast vdd a a_n vbn1 rep1 repg1 iref1 ref1 loop_bench
x1 a a_n y y_n vbn1 vdd 0 ectile_cmlbuf_1
* greatest load: the densest row one bias cell serves
xmost vdd a a_n vbn8 rep8 repg8 iref8 ref8 loop_bench
xrow a a_n vbn8 vdd row_of_8
* the X8 row: ectile_array_2_4_8's buffers
xx8row vdd a a_n vbn14 rep14 repg14 iref14 ref14 loop_bench
xrowx8 a a_n vbn14 vdd row_of_x8
* CLOSED CELLS
* ectile_bias of the CDL at each load, an AC current into VBN for the
* closed loop's impedance there
ibc1 vdd irefc1 {x1_iref}
xcell1 irefc1 vbnc1 vdd 0 ectile_bias
xc1 a a_n yc yc_n vbnc1 vdd 0 ectile_cmlbuf_1
iz1 0 vbnc1 dc 0 ac 1
ibc8 vdd irefc8 {x1_iref}
xcell8 irefc8 vbnc8 vdd 0 ectile_bias
xrowc a a_n vbnc8 vdd row_of_8
iz8 0 vbnc8 dc 0 ac 1
ibc14 vdd irefc14 {x1_iref}
xcell14 irefc14 vbnc14 vdd 0 ectile_bias
xrowc14 a a_n vbnc14 vdd row_of_x8
iz14 0 vbnc14 dc 0 ac 1
