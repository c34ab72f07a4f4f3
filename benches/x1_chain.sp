x1_chain: steering of the seventh X1 in a chain driven by the stated swing
* A cell in a library chain sees the swing of the cell before it, not the
* stated swing; after seven cells the swing has settled (review 2, case 1).
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../sizing/x1_params.spi
.include ../cdl/ectile_bias.cdl
.include ../cdl/ectile_cmlbuf_1.cdl
.param vdd=1.2
.csparam vdd_v={vdd}

vdd vdd 0 {vdd}
iref vdd iref {x1_iref}
xbias iref vbn vdd 0 ectile_bias
va a0 0 {vdd}
van an0 0 {vdd - x1_swing}
x1 a0 an0 a1 an1 vbn vdd 0 ectile_cmlbuf_1
x2 a1 an1 a2 an2 vbn vdd 0 ectile_cmlbuf_1
x3 a2 an2 a3 an3 vbn vdd 0 ectile_cmlbuf_1
x4 a3 an3 a4 an4 vbn vdd 0 ectile_cmlbuf_1
x5 a4 an4 a5 an5 vbn vdd 0 ectile_cmlbuf_1
x6 a5 an5 a6 an6 vbn vdd 0 ectile_cmlbuf_1
x7 a6 an6 a7 an7 vbn vdd 0 ectile_cmlbuf_1

.control
set num_threads=1
op
* stage 7 is driven high on A: its A_N side (Y_N) carries the tail
let high = vdd_v - v(a7)
let low = vdd_v - v(an7)
let steer = 100 * low / (low + high)
let swing = v(a7) - v(an7)
echo "steer_pct = $&steer"
echo "swing_v = $&swing"
.endc
.end
