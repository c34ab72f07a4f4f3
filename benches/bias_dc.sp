bias_dc: ectile_bias at its reference current, beside a steered X1
* The amplifier sets VBN so that the replica's drain (REP) meets the
* reference (REF), a copy of IREF through four loads.  Its error REP - REF
* is printed in mV and as a share of the reference drop VDD - REF; that
* share is what the replica's current, and so the tail current, falls short
* (a negative share is current over).  One X1 on VBN is steered by the
* stated swing (A high), so its ON drain (Y_N) and tail node are printed
* beside the replica's drain and tail node at the same VBN (review 4, F2).
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../sizing/x1_params.spi
.include ../cdl/ectile_bias.cdl
.include ../cdl/ectile_cmlbuf_1.cdl
.param vdd=1.2

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref vdd iref {x1_iref}
xbias iref vbn vdd 0 ectile_bias

* ONE X1, STEERED
va a 0 {vdd}
van a_n 0 {vdd - x1_swing}
xdut a a_n y y_n vbn vdd 0 ectile_cmlbuf_1

.control
set num_threads=1
op
let headroom = v(vdd) - v(iref)
let rep = v(xbias.rep)
let ref = v(xbias.ref)
let error_mv = (rep - ref) * 1000
let error_pct = 100 * (rep - ref) / (v(vdd) - ref)
let on_drain = v(y_n)
let replica_to_cell_mv = (rep - on_drain) * 1000
let replica_tail = v(xbias.rt)
let tail_node = v(xdut.tail)
let amp_source = v(xbias.amps)
echo "iref_headroom_v = $&headroom"
echo "amp_error_pct = $&error_pct"
echo "amp_error_mv = $&error_mv"
echo "ref_v = $&ref"
echo "rep_v = $&rep"
echo "on_drain_v = $&on_drain"
echo "replica_to_cell_mv = $&replica_to_cell_mv"
echo "replica_tail_v = $&replica_tail"
echo "tail_node_v = $&tail_node"
echo "amp_source_v = $&amp_source"
echo "vbn_v = $&v(vbn)"
.endc
.end
