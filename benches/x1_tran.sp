x1_tran: PRBS7 at 10 Gb/s through ectile_cmlbuf_1, driven by an X1 and loaded by an X1 input
* The eye is sampled at the bit centres of the second pattern, placed by the
* delay of one rising edge from the source to the cell under test.  The
* smallest |Y - Y_N| there, over the DC value before the pattern, is the
* rate figure; for outputs that move alike it equals the single-ended ratio.
* Over the same second pattern the bench prints the least supply current of
* the cell under test over its DC value (tail_dip_ratio), which dips where
* the input crosses balance and the tail's drain falls (review 4, F1), and
* the peak to peak of VBN in mV, with one bias cell serving all three X1.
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
vx1 vdd_x1 0 {vdd}
iref vdd iref {x1_iref}
xbias iref vbn vdd 0 ectile_bias

* SOURCE, DRIVER, CELL, LOAD
ba a 0 v = {vdd - x1_swing / 2} + {x1_swing / 2} * v(bit)
ban a_n 0 v = {vdd - x1_swing / 2} - {x1_swing / 2} * v(bit)
xdriver a a_n b b_n vbn vdd 0 ectile_cmlbuf_1
xdut b b_n y y_n vbn vdd_x1 0 ectile_cmlbuf_1
xload y y_n z z_n vbn vdd 0 ectile_cmlbuf_1

.control
set num_threads=1
tran 1p 26.6n
let eye = v(y) - v(y_n)
meas tran edge_in when v(bit)=0 rise=1 td=13.7n
meas tran edge_out when eye=0 rise=1 td=13.7n
meas tran charge integ i(vx1) from=13.7n to=26.4n
* supply current is negative into vx1, so its least magnitude is its max
meas tran supply_least max i(vx1) from=13.7n to=26.4n
meas tran vbn_pp pp v(vbn) from=13.7n to=26.4n
* Carry the scalars as shell variables, since linearize starts a new plot.
let delay = edge_out - edge_in
let swing_dc = abs(eye[0])
let energy_fj = -charge * vdd_v / bits * 1e15
set delay = "$&delay"
set swing_dc = "$&swing_dc"
set energy_fj = "$&energy_fj"
let tail_dip_ratio = supply_least / i(vx1)[0]
let vbn_ripple_mv = vbn_pp * 1000
echo "tail_dip_ratio = $&tail_dip_ratio"
echo "vbn_ripple_mv = $&vbn_ripple_mv"
linearize eye
let delay = $delay
let swing_dc = $swing_dc
let energy_fj = $energy_fj
let worst = swing_dc
let k = 0
while k < bits
  let at = start + k * period + period / 2 + period / 10 + delay
  let index = floor(at / (time[1] - time[0]) + 0.5)
  let here = abs(eye[index])
  if here < worst
    let worst = here
  end
  let k = k + 1
end
let swing_ratio_10g = worst / swing_dc
let delay_ps = delay * 1e12
echo "swing_ratio_10g = $&swing_ratio_10g"
echo "dc_swing_v = $&swing_dc"
echo "delay_ps = $&delay_ps"
echo "energy_fj = $&energy_fj"
.endc
.end
