eye along a chain of eight X1, Release 1 and Release 2a, PRBS7 at 10 Gb/s, ss and tt
* chain.cir for each release in a wrapper of its own: Release 2a from
* cdl/ and sizing/x1_params.spi, Release 1 from the copies in release1/
* (git 9faf8a1).  Every output node carries cw of wiring.  The eye of cell
* k is the least |Y - Y_N| of the second pattern, sign checked against the
* bit, at the best sampling phase (2 ps steps over a bit), over its DC
* swing before the pattern.  This circuit is the ss corner; the control
* section then sources chain_tt.cir, so that each transient carries one
* corner only.
.include ../sizing/x1_params.spi
.include ../benches/prbs7_10g.inc
.param cw=1f
.csparam period=100p
.csparam bits=127
.csparam start=13.7n

* RELEASES
.subckt release2 bit
.param vdd=1.08
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.include ../cdl/ectile_bias.cdl
.include ../cdl/ectile_cmlbuf_1.cdl
.include chain.cir
.ends
.subckt release1 bit
.param vdd=1.08
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.include release1/x1_params.spi
.include release1/ectile_bias.cdl
.include release1/ectile_cmlbuf_1.cdl
.include chain.cir
.ends

* supply in V, for the control section
vsupply supply 0 1.08
xr1 bit release1
xr2 bit release2

.control
set num_threads=1
set corners = ( ss tt )
set temps = ( 125 25 )
set wires = ( 1 1.5 )
set stages = ( 2 4 8 )
foreach k 1 2
  set c = $corners[$k]
  if $k = 2
    source $inputdir/chain_tt.cir
  end
  foreach wire $wires
    alterparam cw = {$wire}f
    reset
    option temp=$temps[$k]
    tran 1p 27n
    set tranplot = $curplot
    meas tran edge_in when v(bit)=0 rise=1 td=13.7n > /dev/null
    * bits from the pattern's start to the edge that edge_in times
    let m = floor((edge_in - start) / period)
    let vdd_v = v(supply)[0]
    foreach r 1 2
      setplot $tranplot
      meas tran charge integ i(v.xr{$r}.vcell2) from=13.7n to=26.4n > /dev/null
      let energy_fj = -charge * vdd_v / bits * 1e15
      echo "chain_r{$r}_cw_{$wire}f_cell2_energy_fj_$c = $&energy_fj"
      foreach s $stages
        setplot $tranplot
        let eye = v(xr{$r}.a{$s}) - v(xr{$r}.an{$s})
        let b = v(bit)
        meas tran edge_out when eye=0 rise=1 td=$&edge_in > /dev/null
        * Carry the scalars as shell variables, since linearize starts a new plot.
        let delay = edge_out - edge_in
        let swing_dc = abs(eye[0])
        set out = "$&edge_out"
        set delay = "$&delay"
        set swing_dc = "$&swing_dc"
        set m = "$&m"
        linearize b eye
        let dt = time[1] - time[0]
        let last = length(time) - 1
        * SIGN OF EACH BIT
        * read at the bit's centre at the source
        let sign = vector(bits)
        let n = 0
        while n < bits
          let index = floor((start + n * period + period / 2) / dt + 0.5)
          let sign[n] = 2 * (b[index] gt 0) - 1
          let n = n + 1
        end
        * PRBS7 holds 64 ones and 63 zeros; any other count is a misread pattern.
        let misread = abs(mean(sign) * bits - 1) gt 0.5
        * BEST SAMPLING PHASE
        * phases after the output's crossing, 2 ps apart over one bit
        let best = -1e3
        let best_phase = 0
        let short = 0
        let p = 1
        while p < 50
          let phase = p * period / 50
          let worst = 1e3
          let n = 0
          while n < bits
            let index = floor(($out + (n - $m) * period + phase) / dt + 0.5)
            if index > last
              let short = 1
              break
            end
            let here = eye[index] * sign[n]
            if here < worst
              let worst = here
            end
            let n = n + 1
          end
          if worst > best
            let best = worst
            let best_phase = phase
          end
          let p = p + 1
        end
        let ratio = best / $swing_dc
        let delay_ps = $delay * 1e12
        let phase_ps = best_phase * 1e12
        * A pattern that runs past the transient has no eye.
        if short or misread
          echo "chain_r{$r}_cw_{$wire}f_cell{$s}_eye_ratio_$c = "
        else
          echo "chain_r{$r}_cw_{$wire}f_cell{$s}_eye_ratio_$c = $&ratio"
        end
        echo "chain_r{$r}_cw_{$wire}f_cell{$s}_dc_swing_v_$c = $swing_dc"
        echo "chain_r{$r}_cw_{$wire}f_cell{$s}_delay_ps_$c = $&delay_ps"
        echo "chain_r{$r}_cw_{$wire}f_cell{$s}_phase_ps_$c = $&phase_ps"
        destroy $curplot
      end
    end
  end
end
.endc
.end
