eye along a chain of eight X1 at tt, the circuit of chain.sp
* Sourced by the control section of chain.sp after its ss runs.
.include ../sizing/x1_params.spi
.include ../benches/prbs7_10g.inc
.param cw=1f
.csparam period=100p
.csparam bits=127
.csparam start=13.7n

* RELEASES
.subckt release2 bit
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cdl/ectile_bias.cdl
.include ../cdl/ectile_cmlbuf_1.cdl
.include chain.cir
.ends
.subckt release1 bit
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include release1/x1_params.spi
.include release1/ectile_bias.cdl
.include release1/ectile_cmlbuf_1.cdl
.include chain.cir
.ends

* supply in V, for the control section
vsupply supply 0 1.2
xr1 bit release1
xr2 bit release2
.end
