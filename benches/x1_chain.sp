x1_chain: a chain of eight ectile_cmlbuf_1 on PRBS7 at 10 Gb/s, fed by one ectile_bias
* The source drives the first X1 with the stated swing, and an X1 input
* loads the eighth (review 4, F3).  Before the pattern, the operating point
* gives the steering of the seventh X1, which sees the swing of the cell
* before it rather than the stated swing (review 2, case 1).  The transient
* writes Y - Y_N of the 2nd, 4th and 8th X1 on a 1 ps grid to
* chain_eye.txt and the pattern's timing to chain_pattern.txt, which
* benches/chain_eye.tcl reads (post step) for the eye at the best phase.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../sizing/x1_params.spi
.include ../cdl/ectile_bias.cdl
.include ../cdl/ectile_cmlbuf_1.cdl
.include prbs7_10g.inc
.param vdd=1.2
.csparam vdd_v={vdd}
.csparam period=100p
.csparam bits=127
.csparam start=13.7n

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref vdd iref {x1_iref}
xbias iref vbn vdd 0 ectile_bias

* SOURCE, EIGHT X1, LOAD
ba a0 0 v = {vdd - x1_swing / 2} + {x1_swing / 2} * v(bit)
ban an0 0 v = {vdd - x1_swing / 2} - {x1_swing / 2} * v(bit)
x1 a0 an0 a1 an1 vbn vdd 0 ectile_cmlbuf_1
x2 a1 an1 a2 an2 vbn vdd 0 ectile_cmlbuf_1
x3 a2 an2 a3 an3 vbn vdd 0 ectile_cmlbuf_1
x4 a3 an3 a4 an4 vbn vdd 0 ectile_cmlbuf_1
x5 a4 an4 a5 an5 vbn vdd 0 ectile_cmlbuf_1
x6 a5 an5 a6 an6 vbn vdd 0 ectile_cmlbuf_1
x7 a6 an6 a7 an7 vbn vdd 0 ectile_cmlbuf_1
x8 a7 an7 a8 an8 vbn vdd 0 ectile_cmlbuf_1
xload a8 an8 a9 an9 vbn vdd 0 ectile_cmlbuf_1

.control
set num_threads=1
* STEERING AT DC
* The source holds bit -1 before the pattern, so A is low in every X1 and
* the seventh X1's A_N side (Y, net a7) carries the tail.
op
let on = vdd_v - v(a7)
let off = vdd_v - v(an7)
let steer = 100 * on / (on + off)
let swing = v(an7) - v(a7)
echo "steer_pct = $&steer"
echo "swing_v = $&swing"
* EYE
tran 1p 26.6n
let eye2 = v(a2) - v(an2)
let eye4 = v(a4) - v(an4)
let eye8 = v(a8) - v(an8)
linearize eye2 eye4 eye8
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata chain_eye.txt eye2 eye4 eye8
echo "start = $&start" > chain_pattern.txt
echo "period = $&period" >> chain_pattern.txt
echo "bits = $&bits" >> chain_pattern.txt
.endc
.end
