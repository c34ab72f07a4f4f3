bias_dc: ectile_bias at its reference current
* The IREF source needs headroom below VDD, and VBN must equal the diode
* node at DC, since the filter resistor carries no current.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../sizing/x1_params.spi
.include ../cdl/ectile_bias.cdl
.param vdd=1.2

vdd vdd 0 {vdd}
iref vdd iref {x1_iref}
xbias iref vbn vdd 0 ectile_bias
* the gates of four X1 tails on VBN
cgates vbn 0 200f

.control
set num_threads=1
op
let headroom = v(vdd) - v(iref)
let offset = abs(v(vbn) - v(iref)) * 1000
echo "iref_headroom_v = $&headroom"
echo "vbn_offset_mv = $&offset"
echo "vbn_v = $&v(vbn)"
.endc
.end
