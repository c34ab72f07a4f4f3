tail current against VDS about the X1 operating point
* The X1 of cdl/ectile_cmlbuf_1.cdl on ectile_bias gives the tail's VDS
* steered and at balance.  Copies of the tail at three widths (2, 1 and
* 1/2 times the X1's, so half, once and twice its density) and at the
* lengths of the sweep, each gate set so that it carries I_T at the cell's
* steered VDS, as the replica sets VBN; their current at the balance VDS
* over that at the steered VDS is what the tail keeps at balance.
.include ../sizing/x1_params.spi
.param tail_l={x1_tail_l}

* CORNERS
* A .lib section read inside a subckt stays local to it, so both corners
* sit in one circuit and the control section reads each at its temperature.
.subckt tt
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include tail.cir
.ends
.subckt ss
.param vdd=1.08
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.include tail.cir
.ends

* I_T in A and the X1 tail density in uA/um, for the control section
vit it 0 {x1_it}
vjt jt 0 {x1_it / x1_tail_w}
xtt tt
xss ss

.control
set num_threads=1
set corners = ( tt ss )
set temps = ( 25 125 )
* the sweep's lengths in um; 0 is the X1's own
set lengths = ( 0 0.13 0.2 0.3 )
* the copies' widths as multiples of the X1 tail's
set widths = ( 2 1 0.5 )
let k = 1
while k <= 2
  set c = $corners[$&k]
  foreach length $lengths
    if $length = 0
      alterparam tail_l = {x1_tail_l}
      set ln = x1
    else
      alterparam tail_l = {$length}u
      set ln = l$length
    end
    reset
    option temp=$temps[$&k]
    * CELL ON ITS BIAS
    op
    let vds_s = v(x{$c}.xs.tail)
    let vds_b = v(x{$c}.xb.tail)
    let it = v(it)
    let jt = v(jt)
    if $length = 0
      let i_s = @n.x{$c}.n.xs.xmt.nsg13_lv_nmos[ids]
      let i_b = @n.x{$c}.n.xb.xmt.nsg13_lv_nmos[ids]
      let r_s = i_s / it
      let r_b = i_b / it
      let r_bs = i_b / i_s
      let vbn = v(x{$c}.vbn)
      let vdsat = @n.x{$c}.n.xs.xmt.nsg13_lv_nmos[vdss]
      echo "tail_cell_vbn_$c = $&vbn"
      echo "tail_cell_vds_steered_$c = $&vds_s"
      echo "tail_cell_vds_balance_$c = $&vds_b"
      echo "tail_cell_vdsat_steered_$c = $&vdsat"
      echo "tail_cell_ratio_steered_$c = $&r_s"
      echo "tail_cell_ratio_balance_$c = $&r_b"
      echo "tail_cell_balance_over_steered_$c = $&r_bs"
    end
    set vds_s = $&vds_s
    set vds_b = $&vds_b
    set jt = $&jt
    set it = $&it
    * GATES THAT CARRY I_T AT THE STEERED VDS
    alter @v.x{$c}.vds_s[dc] = $vds_s
    dc v.x{$c}.vg 0.2 1.0 0.0005
    foreach j 1 2 3
      let cur = i(v.x{$c}.vk$j)
      meas dc vg find v(x{$c}.g) when cur=$it > /dev/null
      alter @v.x{$c}.vgc{$j}[dc] = $&vg
    end
    * CURRENT AGAINST VDS
    dc v.x{$c}.vd 0.02 0.4 0.002
    foreach j 1 2 3
      set f = $widths[$j]
      let dens = $jt / $f
      let dn = floor(dens + 0.5)
      set dn = $&dn
      let cur = i(v.x{$c}.vc$j)
      meas dc i_s find cur at=$vds_s > /dev/null
      meas dc i_b find cur at=$vds_b > /dev/null
      let vg = v(x{$c}.gc$j)[0]
      let ua_s = i_s * 1e6
      let ua_b = i_b * 1e6
      let r_b = i_b / i_s
      echo "tail_{$ln}_j{$dn}_vgs_$c = $&vg"
      echo "tail_{$ln}_j{$dn}_ua_steered_$c = $&ua_s"
      echo "tail_{$ln}_j{$dn}_ua_balance_$c = $&ua_b"
      echo "tail_{$ln}_j{$dn}_ratio_$c = $&r_b"
    end
  end
  let k = k + 1
end
.endc
.end
