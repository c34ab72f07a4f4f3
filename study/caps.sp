eq. 2 inputs of the X1 pair
* The X1 cell of the CDL on ectile_bias (steering.cir).
* C_GS, C_GD and C_DB per um of width of the ON device fully steered (at
* J_op), read from the PSP operating point: C_GS = [cgs] + [cgsol],
* C_GD = [cgd] + [cgdol], C_DB = [cjd] + [cbd].  A_V = gm R_L with gm at
* balance and R_L from the ON side's load drop.  tau of eq. 2 at the X1 size,
* k = 1, C_INT = 0 (no extracted wiring here), R_G from eq. 3 with the
* corner's rsh_rsil and one pc per gate bar (R_CONT 15 ohm, Magic extract).
.include ../sizing/x1_params.spi

* CORNERS
* A .lib section read inside a subckt stays local to it, so both corners
* sit in one circuit and the control section reads each at its temperature.
.subckt tt vid
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
vrsh rsh 0 {rsh_rsil}
.include steering.cir
.ends
.subckt ss vid
.param vdd=1.08
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
vrsh rsh 0 {rsh_rsil}
.include steering.cir
.ends

vid vid 0 0
* stated swing in V, I_T in A, pair width, finger width and length in um,
* fingers, for the control section
vsw sw 0 {x1_swing}
vit it 0 {x1_it}
vw w 0 {x1_pair_w/1u}
vwf wf 0 {x1_pair_w/x1_pair_ng/1u}
vl l 0 {x1_pair_l/1u}
vng ng 0 {x1_pair_ng}
xtt vid tt
xss vid ss

.control
set num_threads=1
set corners = ( tt ss )
set temps = ( 25 125 )
* pc contact resistance, ihp-sg13g2-extract.tech "contact pc 15000" (mohm)
let rcont = 15
* contacts per gate bar side: one pc joins both fingers of a side
let ncont_nf = 1
let k = 1
while k <= 2
  set c = $corners[$&k]
  option temp=$temps[$&k]
  set m = n.x{$c}.n.xbuf.xma.nsg13_lv_nmos
  * gm at balance
  alter vid = 0
  op
  let gm = @{$m}[gm] * 1e3
  echo "caps_gm_balance_ms_$c = $&gm"
  set gm = $&gm
  * ON device fully steered: A at VDD, A_N one swing below
  alter vid = v(sw)
  op
  let w = v(w)
  let cgs = @{$m}[cgs] + @{$m}[cgsol]
  let cgd = @{$m}[cgd] + @{$m}[cgdol]
  let cdb = @{$m}[cjd] + @{$m}[cbd]
  let cgs_um = cgs / w * 1e15
  let cgd_um = cgd / w * 1e15
  let cdb_um = cdb / w * 1e15
  let rl = (v(x{$c}.vdd) - v(x{$c}.y_n)) / @{$m}[ids]
  let av = $gm * 1e-3 * rl
  let rg = v(x{$c}.rsh) * v(wf) / (3 * v(ng) * v(l)) + rcont / ncont_nf
  let s = v(sw)
  let it = v(it)
  let tau_out = s * cgd / it + s * cdb / it
  let tau_in = (1 + rg / rl) * s * (cgs + (1 + av) * cgd) / it
  let tau = (tau_out + tau_in) * 1e12
  let tau_out = tau_out * 1e12
  let tau_in = tau_in * 1e12
  echo "caps_cgs_ff_um_$c = $&cgs_um"
  echo "caps_cgd_ff_um_$c = $&cgd_um"
  echo "caps_cdb_ff_um_$c = $&cdb_um"
  echo "caps_rl_ohm_$c = $&rl"
  echo "caps_av_$c = $&av"
  echo "caps_rg_ohm_$c = $&rg"
  echo "caps_tau_out_ps_$c = $&tau_out"
  echo "caps_tau_in_ps_$c = $&tau_in"
  echo "caps_tau_ps_$c = $&tau"
  let k = k + 1
end
.endc
.end
