f_A of sg13_lv_nmos against current density
* Available bandwidth f_A ("10-40GHz design in SiGe-BiCMOS and Si-CMOS",
* Section II.B): the 3-dB bandwidth of a differential pair of the X1 pair
* device driven by an ideal voltage source, output unloaded, its load R_L
* per side set at each density for 20 dB of low-frequency gain.
* J is the tail current over one side's width, as J_op of the X1, so each
* side carries J W / 2 at balance. The gates sit at the drains' DC level
* (VDG 0), as along a chain of such pairs. The ideal tail takes no headroom,
* so the pair's source may fall to ground and no lower. Where the 20 dB drop
* R_L J W / 2 does not fit between VDD and that gate level, the load returns
* to an ideal supply above VDD (top). The supply figures take R_L from VDD
* with the source at ground: the highest gain VDD allows, and f_A at it.
.include ../sizing/x1_params.spi

* CORNERS
* A .lib section read inside a subckt stays local to it, so both corners
* sit in one circuit and the control section reads each at its temperature.
.subckt tt jset cm top
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include fa.cir
.ends
.subckt ss jset cm top
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.include fa.cir
.ends

* per corner: density in uA/um, gate level, load return
vjtt jtt 0 70
vcmtt cmtt 0 0.9
vtoptt toptt 0 1.2
vcmss cmss 0 0.8
vtopss topss 0 1.08
vjss jss 0 70
* X1 pair width in um, for the control section
vw w 0 {x1_pair_w/1u}
* X1 density J_op in uA/um
vjop jop 0 {x1_it/x1_pair_w}
xtt jtt cmtt toptt tt
xss jss cmss topss ss

.control
set num_threads=1
set corners = ( tt ss )
set temps = ( 25 125 )
set vdds = ( 1.2 1.08 )
* Each analysis opens a new plot and hides the vectors of the last, so every
* figure kept across analyses is a variable.
op
let x = v(w)
set w = $&x
let x = v(jop)
set jop = $&x
* 20 dB of differential gain
set a20 = 10
* densities 10 to 300 uA/um in steps of 5, then J_op
set nj = 59
set k = 1
while $k <= 2
  set c = $corners[$k]
  option temp=$temps[$k]
  set vdd = $vdds[$k]
  set p = n.x{$c}.n.xp.nsg13_lv_nmos
  set dv = n.x{$c}.n.xd.nsg13_lv_nmos
  set fa_max = ""
  set fa_jmax = ""
  set au_max = ""
  set au_jmax = ""
  set i = 1
  while $i <= $nj + 1
    if $i > $nj
      set j = $jop
    else
      let x = 5 * $i + 5
      set j = $&x
    end
    alter vj{$c} dc = $j
    * current per side in A
    let x = $j * $w / 2 * 1e-6
    set ih = $&x
    op
    let x = v(x{$c}.g0)
    set vgs0 = $&x
    let x = $a20 / @{$dv}[gm]
    set rl = $&x
    * R_L FOR 20 DB
    * Each step takes gds from the last gain and gm from the pair device;
    * a point that does not settle in 20 steps prints an empty value.
    set n = 0
    set settled = 0
    while $n < 20
      let cm = $vdd - $rl * $ih
      if cm < $vgs0
        let cm = $vgs0
      end
      let top = cm + $rl * $ih
      alter vcm{$c} dc = $&cm
      alter vtop{$c} dc = $&top
      alter @r.x{$c}.rlp[resistance] = $rl
      alter @r.x{$c}.rln[resistance] = $rl
      ac lin 1 1e5 1e5
      let a = mag(v(x{$c}.dn) - v(x{$c}.dp))
      if abs(a - $a20) < 1e-4
        set settled = 1
        break
      end
      let gdse = @{$p}[gm] / a - 1 / $rl
      let den = @{$p}[gm] - $a20 * gdse
      if den <= 0
        break
      end
      let x = $a20 / den
      set rl = $&x
      let x = $n + 1
      set n = $&x
    end
    if $settled = 0
      echo "fa_unsettled_at_{$j}_$c = "
    end
    let x = $rl * $ih
    set drop20 = $&x
    let x = $vgs0 + $drop20
    if x < $vdd
      let x = $vdd
    end
    set top = $&x
    * 3-DB BANDWIDTH AT 20 DB
    ac dec 50 1e6 1e12
    let g = mag(v(x{$c}.dn) - v(x{$c}.dp))
    let g3 = g[0] / sqrt(2)
    meas ac f3 when g=$&g3 fall=1 > /dev/null
    let x = f3 / 1e9
    set fa = $&x
    * GAIN THE SUPPLY ALLOWS
    * source at ground, load from VDD
    let x = $vdd - $vgs0
    set dropmax = $&x
    if $dropmax <= 0
      echo "fa_no_headroom_at_{$j}_$c = "
    end
    let x = $dropmax / $ih
    set rlu = $&x
    alter vcm{$c} dc = $vgs0
    alter vtop{$c} dc = $vdd
    alter @r.x{$c}.rlp[resistance] = $rlu
    alter @r.x{$c}.rln[resistance] = $rlu
    ac lin 1 1e5 1e5
    let x = 20 * log10(mag(v(x{$c}.dn) - v(x{$c}.dp)))
    set audb = $&x
    if $i = 1
      set fa_max = $fa
      set fa_jmax = $j
      set au_max = $audb
      set au_jmax = $j
    end
    if $i <= $nj
      if $fa > $fa_max
        set fa_max = $fa
        set fa_jmax = $j
      end
      if $audb > $au_max
        set au_max = $audb
        set au_jmax = $j
      end
      foreach jx 25 50 100 150 200 300
        if $j = $jx
          echo "fa_ghz_at_{$jx}_$c = $fa"
          echo "fa_supply_gain_db_at_{$jx}_$c = $audb"
        end
      end
    else
      ac dec 50 1e6 1e12
      let g = mag(v(x{$c}.dn) - v(x{$c}.dp))
      let g3 = g[0] / sqrt(2)
      meas ac f3 when g=$&g3 fall=1 > /dev/null
      let x = f3 / 1e9
      set fau = $&x
      echo "fa_at_jop_ghz_$c = $fa"
      echo "fa_rl_jop_ohm_$c = $rl"
      echo "fa_drop_jop_v_$c = $drop20"
      echo "fa_top_jop_v_$c = $top"
      echo "fa_vgs0_jop_v_$c = $vgs0"
      echo "fa_supply_gain_db_jop_$c = $audb"
      echo "fa_supply_rl_jop_ohm_$c = $rlu"
      echo "fa_supply_fa_jop_ghz_$c = $fau"
      * Section IV: a chain of such pairs carries data up to about f_A
      echo "fa_rate_gbps_jop_$c = $fa"
    end
    let x = $i + 1
    set i = $&x
  end
  echo "fa_max_ghz_$c = $fa_max"
  echo "fa_j_max_$c = $fa_jmax"
  echo "fa_supply_gain_db_max_$c = $au_max"
  echo "fa_supply_j_gain_max_$c = $au_jmax"
  let x = $k + 1
  set k = $&x
end
.endc
.end
