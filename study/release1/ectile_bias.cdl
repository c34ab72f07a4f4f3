* Release 1 copy: git show 9faf8a1:cdl/ectile_bias.cdl, unchanged below this line.
* ectile_bias: bias reference, IREF into an nMOS whose drains hang from its
* gate through a series resistor, and a filter resistor to VBN
.SUBCKT ectile_bias IREF VBN VDD VSS
*.PININFO IREF:I VBN:O VDD:B VSS:B
* mirror device, the tail's length and unit finger
XMD D IREF VSS VSS sg13_lv_nmos w=20.25u l=0.3u ng=5
* series and filter resistors
XRS IREF D VSS rppd w=0.5u l=1.5u
XRF IREF VBN VSS rppd w=0.5u l=1.5u
.ENDS
