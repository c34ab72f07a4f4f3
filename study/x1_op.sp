x1 operating point on ectile_bias
* The X1 of cdl/ectile_cmlbuf_1.cdl on the swing replica of
* cdl/ectile_bias.cdl, steered and at balance: the tail's VDS, VDSAT and
* current over x1_tail_ratio x IREF, the steering and swing, and beside
* them the replica's nodes: its drain REP against the cell's ON drain, its
* tail node RT against the cell's steered tail VDS, the reference REF, the
* replica's current over its share of I_T, IREF's headroom under VDD, and
* the current of IREF's copy in the reference over IREF.
.include ../sizing/x1_params.spi

* CORNERS
* A .lib section read inside a subckt stays local to it, so both corners
* sit in one circuit and the control section reads each at its temperature.
.subckt tt
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include x1_op.cir
.ends
.subckt ss
.param vdd=1.08
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.include x1_op.cir
.ends

* tail current the replica sets, x1_tail_ratio x IREF, in A, and the
* X1's tail over the replica's
vit it 0 {x1_tail_ratio * x1_iref}
vshare rshare 0 {x1_tail_ng / bias_replica_tail_ng}
xtt tt
xss ss

.control
set num_threads=1
set corners = ( tt ss )
set temps = ( 25 125 )
foreach k 1 2
  set c = $corners[$k]
  option temp=$temps[$k]
  op
  let it = v(it)
  foreach x s b
    set t = n.x{$c}.n.x{$x}.xmt.nsg13_lv_nmos
    set on = n.x{$c}.n.x{$x}.xma.nsg13_lv_nmos
    set off = n.x{$c}.n.x{$x}.xman.nsg13_lv_nmos
    let vds = v(x{$c}.x{$x}.tail)
    let vdsat = @{$t}[vdss]
    let ratio = @{$t}[ids] / it
    let share = 100 * @{$on}[ids] / (@{$on}[ids] + @{$off}[ids])
    let swing = v(x{$c}.y_{$x}) - v(x{$c}.y_n_{$x})
    echo "op_{$x}_tail_vds_$c = $&vds"
    echo "op_{$x}_tail_vdsat_$c = $&vdsat"
    echo "op_{$x}_tail_ratio_$c = $&ratio"
    echo "op_{$x}_steer_pct_$c = $&share"
    echo "op_{$x}_swing_v_$c = $&swing"
  end
  let vbn = v(x{$c}.vbn)
  let on_drain = v(x{$c}.y_n_s)
  let rep = v(x{$c}.xbias.rep)
  let rt = v(x{$c}.xbias.rt)
  let ref = v(x{$c}.xbias.ref)
  let headroom = v(x{$c}.vdd) - v(x{$c}.iref)
  let replica_ratio = v(rshare) * @n.x{$c}.n.xbias.xtr.nsg13_lv_nmos[ids] / it
  echo "op_vbn_v_$c = $&vbn"
  echo "op_cell_on_drain_v_$c = $&on_drain"
  echo "op_replica_drain_v_$c = $&rep"
  echo "op_reference_v_$c = $&ref"
  echo "op_replica_tail_vds_$c = $&rt"
  echo "op_replica_tail_ratio_$c = $&replica_ratio"
  echo "op_iref_headroom_v_$c = $&headroom"
  let copy_ratio = @n.x{$c}.n.xbias.xmr.nsg13_lv_nmos[ids] / @n.x{$c}.n.xbias.xmd.nsg13_lv_nmos[ids]
  echo "op_reference_copy_ratio_$c = $&copy_ratio"
end
.endc
.end
