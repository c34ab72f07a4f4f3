* ectile_bias: swing replica.  An nMOS amplifier with an rppd load sets VBN
* so that a quarter-size replica of ectile_cmlbuf_1, steered by the swing,
* drops across four copies of the load what a copy of IREF drops across
* four.  The tail current is then four times IREF, and the swing is IREF
* times four loads.
.SUBCKT ectile_bias IREF VBN VDD VSS
*.PININFO IREF:I VBN:O VDD:B VSS:B
* IREF diode and its copies for the reference and the amplifier's tail
XMD IREF IREF VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMR REF IREF VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMT AMPS IREF VSS VSS sg13_lv_nmos w=4u l=1u ng=2
* reference, four loads
XRR1 VDD R1 VSS rppd w=0.5u l=1.79u
XRR2 R1 R2 VSS rppd w=0.5u l=1.79u
XRR3 R2 R3 VSS rppd w=0.5u l=1.79u
XRR4 R3 R4 VSS rppd w=0.5u l=1.79u
XRR5 R4 R5 VSS rppd w=0.5u l=1.79u
XRR6 R5 R6 VSS rppd w=0.5u l=1.79u
XRR7 R6 R7 VSS rppd w=0.5u l=1.79u
XRR8 R7 REF VSS rppd w=0.5u l=1.79u
* amplifier, replica drain on the left, reference on the right
XA1 VDD REP AMPS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XA2 VBN REF AMPS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XRA1 VDD A1 VSS rppd w=0.5u l=4.26u
XRA2 A1 A2 VSS rppd w=0.5u l=4.26u
XRA3 A2 A3 VSS rppd w=0.5u l=4.26u
XRA4 A3 A4 VSS rppd w=0.5u l=4.26u
XRA5 A4 A5 VSS rppd w=0.5u l=4.26u
XRA6 A5 A6 VSS rppd w=0.5u l=4.26u
XRA7 A6 A7 VSS rppd w=0.5u l=4.26u
XRA8 A7 VBN VSS rppd w=0.5u l=4.26u
* amplifier tail resistor beside the mirror copy
XRT1 AMPS T1 VSS rppd w=0.5u l=3.86u
XRT2 T1 VSS VSS rppd w=0.5u l=3.86u
* replica, a quarter of the X1: four loads, one pair finger a side, a
* quarter of the tail
XRL1 VDD Q1 VSS rppd w=0.5u l=1.79u
XRL2 Q1 Q2 VSS rppd w=0.5u l=1.79u
XRL3 Q2 Q3 VSS rppd w=0.5u l=1.79u
XRL4 Q3 Q4 VSS rppd w=0.5u l=1.79u
XRL5 Q4 Q5 VSS rppd w=0.5u l=1.79u
XRL6 Q5 Q6 VSS rppd w=0.5u l=1.79u
XRL7 Q6 Q7 VSS rppd w=0.5u l=1.79u
XRL8 Q7 REP VSS rppd w=0.5u l=1.79u
XPON REP VDD RT VSS sg13_lv_nmos w=0.59u l=0.13u ng=1
XPOFF VDD REF RT VSS sg13_lv_nmos w=0.59u l=0.13u ng=1
XTR RT VBN VSS VSS sg13_lv_nmos w=5u l=0.3u ng=2
* VBN decoupling
XDC VSS VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
.ENDS
