tail ratio over mismatch and its parts, against gate area
* Three X1 of the CDL on ectile_bias (tail_mc.cir): A high, A low and at
* balance.  The tail ratio is each X1's current over x1_tail_ratio x IREF.
* MONTE CARLO: the kit's mismatch sections, as signoff's mismatch rows use
* them, 30 fixed seeds (setseed 1 to 30, each followed by mc_source); mean,
* sigma and mean less or plus 3 sigma of the greater and lesser steered
* ratio and of the ratio at balance.
* PARTS: the nominal sections, each device moved by one sigma of each of
* the kit's mismatch terms in turn (MOS: delvto and factuo scaled by the
* gate area, w and l; rppd: nsmm_rsh, nsmm_w, nsmm_l); a part's sigma is
* the root sum of squares of its devices' moves, the total that of all
* parts.  Candidates scale the gate area of a part at the same W/L (width,
* length and fingers times s, area times s^2) by alter on the nominal
* circuit.
.include ../sizing/x1_params.spi
* delvto, factuo, w and l sigmas of the kit (A_VT in V um, A_U in um)
.include sg13g2_moslv_mismatch.lib
.csparam mm_vt={sg13g2_lv_nmos_delvto_mm}
.csparam mm_u={sg13g2_lv_nmos_factuo_mm}
.csparam mm_dw={sg13g2_lv_nmos_dw_mm}
.csparam mm_dl={sg13g2_lv_nmos_dl_mm}
.csparam tail_a={x1_tail_ratio * x1_iref}

* CORNERS
* A .lib section read inside a subckt stays local to it, so every corner
* sits in one circuit and the control section reads each at its
* temperature.  mc_source draws the mismatch sections afresh.  The parts
* run on the nominal circuit of tail_mc_parts.cir, which the control
* section sources after the samples.
.subckt tt_mismatch
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.include tail_mc.cir
.ends
.subckt ss_mismatch
.param vdd=1.08
.lib cornerMOSlv.lib mos_ss_mismatch
.lib cornerRES.lib res_wcs_mismatch
.include tail_mc.cir
.ends

xtt_mismatch tt_mismatch
xss_mismatch ss_mismatch

.control
set num_threads=1
set corners = ( tt ss )
set temps = ( 25 125 )
* Vectors made before the first analysis sit in the const plot, where
* every later plot and mc_source still find them.
let samples = 30
let tt_high = vector(30)
let tt_low = vector(30)
let tt_balance = vector(30)
let ss_high = vector(30)
let ss_low = vector(30)
let ss_balance = vector(30)
let seed = 1

* MONTE CARLO
while seed <= samples
  setseed $&seed
  mc_source
  foreach k 1 2
    set c = $corners[$k]
    option temp=$temps[$k]
    op
    let {$c}_high[seed - 1] = -i(v.x{$c}_mismatch.vh) / tail_a
    let {$c}_low[seed - 1] = -i(v.x{$c}_mismatch.vl) / tail_a
    let {$c}_balance[seed - 1] = -i(v.x{$c}_mismatch.vb) / tail_a
    destroy all
  end
  let seed = seed + 1
end
source $inputdir/tail_mc_stats.cir

* PARTS
source $inputdir/tail_mc_parts.cir
setplot const
let j = 1
let i = 1
let t = 1
let part_high = vector(8)
let part_balance = vector(8)
* Each device with the index of its part in part_names.  XDC, VBN's gate
* capacitor, carries no DC current and is left out.
set part_names = ( cell_tail cell_pair replica_tail replica_pair amplifier mirror bias_rppd cell_rppd )
set mos = ( xh.xmt xl.xmt xb.xmt xh.xma xh.xman xl.xma xl.xman xb.xma xb.xman xbias.xtr xbias.xpon xbias.xpoff xbias.xa1 xbias.xa2 xbias.xmd xbias.xmr xbias.xmt )
set mos_parts = ( 1 1 1 2 2 2 2 2 2 3 4 4 5 5 6 6 6 )
set rppd = ( xbias.xrr1 xbias.xrr2 xbias.xrr3 xbias.xrr4 xbias.xrr5 xbias.xrr6 xbias.xrr7 xbias.xrr8 xbias.xrl1 xbias.xrl2 xbias.xrl3 xbias.xrl4 xbias.xrl5 xbias.xrl6 xbias.xrl7 xbias.xrl8 xbias.xra1 xbias.xra2 xbias.xra3 xbias.xra4 xbias.xra5 xbias.xra6 xbias.xra7 xbias.xra8 xbias.xrt1 xbias.xrt2 xh.xrn1 xh.xrn2 xh.xrp1 xh.xrp2 xl.xrn1 xl.xrn2 xl.xrp1 xl.xrp2 xb.xrn1 xb.xrn2 xb.xrp1 xb.xrp2 )
set rppd_parts = ( 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 8 8 8 8 8 8 8 8 8 8 8 8 )
set mos_terms = ( delvto factuo w l )
* Candidates and the scale s of each group in them (area s^2): the tail
* with its replica copy, the IREF mirror with its copies, the amplifier.
set candidates = ( as_built tail_area_2 tail_area_4 mirror_area_4 amplifier_area_4 )
set tail_scales = ( 1 1.5 2 1 1 )
set mirror_scales = ( 1 1 1 2 1 )
set amplifier_scales = ( 1 1 1 1 2 )
set scaled = ( xh.xmt xl.xmt xb.xmt xbias.xtr xbias.xmd xbias.xmr xbias.xmt xbias.xa1 xbias.xa2 )
* the kit's manual mismatch of each rppd, set to no deviation
foreach c tt ss
  foreach d $rppd
    set r = n.x{$c}.n.{$d}.nr1
    alter @{$r}[sw_mman] = 1
    alter @{$r}[nsmm_rsh] = 0
    alter @{$r}[nsmm_w] = 0
    alter @{$r}[nsmm_l] = 0
  end
end
foreach cand $candidates
  set tail_s = $tail_scales[$&j]
  set mirror_s = $mirror_scales[$&j]
  set amplifier_s = $amplifier_scales[$&j]
  set scaled_s = ( $tail_s $tail_s $tail_s $tail_s $mirror_s $mirror_s $mirror_s $amplifier_s $amplifier_s )
  foreach k 1 2
    set c = $corners[$k]
    option temp=$temps[$k]
    * SCALE
    let i = 1
    foreach d $scaled
      set s = $scaled_s[$&i]
      set m = n.x{$c}.n.{$d}.nsg13_lv_nmos
      let wv = @{$m}[w] * $s
      let lv = @{$m}[l] * $s
      let nv = @{$m}[nf] * $s
      alter @{$m}[w] = $&wv
      alter @{$m}[l] = $&lv
      alter @{$m}[nf] = $&nv
      let i = i + 1
    end
    op
    let high = -i(v.x{$c}.vh) / tail_a
    let balance = -i(v.x{$c}.vb) / tail_a
    set high0 = $&high
    set balance0 = $&balance
    destroy all
    if $k = 1
      set m = n.xtt.n.xh.xmt.nsg13_lv_nmos
      let area = @{$m}[w] * @{$m}[l] * 1e12
      echo "{$cand}_tail_area_um2 = $&area"
      set m = n.xtt.n.xbias.xtr.nsg13_lv_nmos
      let area = @{$m}[w] * @{$m}[l] * 1e12
      echo "{$cand}_replica_tail_area_um2 = $&area"
      set m = n.xtt.n.xbias.xmr.nsg13_lv_nmos
      let area = @{$m}[w] * @{$m}[l] * 1e12
      echo "{$cand}_mirror_area_um2 = $&area"
      set m = n.xtt.n.xbias.xa1.nsg13_lv_nmos
      let area = @{$m}[w] * @{$m}[l] * 1e12
      echo "{$cand}_amplifier_area_um2 = $&area"
    end
    echo "{$cand}_ratio_steered_$c = $high0"
    echo "{$cand}_ratio_balance_$c = $balance0"
    let part_high = 0 * part_high
    let part_balance = 0 * part_balance
    * MOS DEVICES, each term one sigma in turn
    let i = 1
    foreach d $mos
      set p = $mos_parts[$&i]
      set m = n.x{$c}.n.{$d}.nsg13_lv_nmos
      let wv = @{$m}[w]
      let lv = @{$m}[l]
      set wn = $&wv
      set ln = $&lv
      let area = $wn * $ln * 1e12
      let vt_move = mm_vt / sqrt(area)
      let u_move = 1 + mm_u / sqrt(area)
      let w_move = $wn + mm_dw
      let l_move = $ln + mm_dl
      set moves = ( $&vt_move $&u_move $&w_move $&l_move )
      set rests = ( 0 1 $wn $ln )
      let t = 1
      foreach term $mos_terms
        alter @{$m}[$term] = $moves[$&t]
        op
        let part_high[$p - 1] = part_high[$p - 1] + (-i(v.x{$c}.vh) / tail_a - $high0)^2
        let part_balance[$p - 1] = part_balance[$p - 1] + (-i(v.x{$c}.vb) / tail_a - $balance0)^2
        destroy all
        alter @{$m}[$term] = $rests[$&t]
        let t = t + 1
      end
      let i = i + 1
    end
    * RPPD DEVICES, each term one standard deviation in turn
    let i = 1
    foreach d $rppd
      set p = $rppd_parts[$&i]
      set r = n.x{$c}.n.{$d}.nr1
      foreach term nsmm_rsh nsmm_w nsmm_l
        alter @{$r}[$term] = 1
        op
        let part_high[$p - 1] = part_high[$p - 1] + (-i(v.x{$c}.vh) / tail_a - $high0)^2
        let part_balance[$p - 1] = part_balance[$p - 1] + (-i(v.x{$c}.vb) / tail_a - $balance0)^2
        destroy all
        alter @{$r}[$term] = 0
      end
      let i = i + 1
    end
    let i = 1
    foreach part $part_names
      let sh = sqrt(part_high[i - 1])
      let sb = sqrt(part_balance[i - 1])
      echo "{$cand}_{$part}_sigma_steered_$c = $&sh"
      echo "{$cand}_{$part}_sigma_balance_$c = $&sb"
      let i = i + 1
    end
    let sh = sqrt(mean(part_high) * 8)
    let sb = sqrt(mean(part_balance) * 8)
    let plus3 = $high0 + 3 * sh
    let minus3 = $balance0 - 3 * sb
    echo "{$cand}_sigma_steered_$c = $&sh"
    echo "{$cand}_sigma_balance_$c = $&sb"
    echo "{$cand}_steered_plus3_$c = $&plus3"
    echo "{$cand}_balance_minus3_$c = $&minus3"
    * UNSCALE
    let i = 1
    foreach d $scaled
      set s = $scaled_s[$&i]
      set m = n.x{$c}.n.{$d}.nsg13_lv_nmos
      let wv = @{$m}[w] / $s
      let lv = @{$m}[l] / $s
      let nv = @{$m}[nf] / $s
      alter @{$m}[w] = $&wv
      alter @{$m}[l] = $&lv
      alter @{$m}[nf] = $&nv
      let i = i + 1
    end
  end
  let j = j + 1
end
.endc
.end
