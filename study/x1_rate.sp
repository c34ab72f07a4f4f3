x1 rate, PRBS7 at 10 Gb/s through a chain of three X1 on the schematic, ss and tt
* The chain of benches/x1_tran.sp (x1_rate.cir) with cw of wiring on each of
* its six output nodes.  The schematic has no wiring of its own, so at ss
* the eye of the extracted X1 lies between the runs at 1 fF and 2 fF.  This circuit
* is the ss corner; the control section then sources x1_rate_tt.cir and runs
* tt at 2 fF only, which keeps the deck under a minute.
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.temp 125
.include ../sizing/x1_params.spi
.param vdd=1.08
.include x1_rate.cir

.control
set num_threads=1
set corners = ( ss tt )
set wires = ( 1 1.5 2 )
let k = 1
while k <= 2
  set c = $corners[$&k]
  if k = 2
    source $inputdir/x1_rate_tt.cir
    set wires = ( 2 )
  end
  foreach wire $wires
    alterparam cw = {$wire}f
    reset
    tran 1p 26.6n
    let eye = v(y) - v(y_n)
    meas tran edge_in when v(bit)=0 rise=1 td=13.7n > /dev/null
    meas tran edge_out when eye=0 rise=1 td=13.7n > /dev/null
    meas tran charge integ i(vx1) from=13.7n to=26.4n > /dev/null
    * Carry the scalars as shell variables, since linearize starts a new plot.
    let delay = edge_out - edge_in
    let swing_dc = abs(eye[0])
    let energy_fj = -charge * vdd_v / bits * 1e15
    set delay = "$&delay"
    set swing_dc = "$&swing_dc"
    set energy_fj = "$&energy_fj"
    linearize eye
    let delay = $delay
    let swing_dc = $swing_dc
    let energy_fj = $energy_fj
    let worst = swing_dc
    let n = 0
    while n < bits
      let at = start + n * period + period / 2 + period / 10 + delay
      let index = floor(at / (time[1] - time[0]) + 0.5)
      let here = abs(eye[index])
      if here < worst
        let worst = here
      end
      let n = n + 1
    end
    let ratio = worst / swing_dc
    let delay_ps = delay * 1e12
    echo "rate_cw_{$wire}f_swing_ratio_10g_$c = $&ratio"
    echo "rate_cw_{$wire}f_dc_swing_v_$c = $&swing_dc"
    echo "rate_cw_{$wire}f_delay_ps_$c = $&delay_ps"
    echo "rate_cw_{$wire}f_energy_fj_$c = $&energy_fj"
  end
  let k = k + 1
end
.endc
.end
