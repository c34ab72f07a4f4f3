* Study copy of ectile_bias (cdl/ectile_bias.cdl) in two parts, the
* replica core and the amplifier, so that a deck can open the replica loop
* at XA1's gate.  ectile_bias_open joins them with XA1's gate on its own
* port REPG; closed (REPG on REP) it is the cell.  tests/study.test holds
* ectile_bias_open, flattened, to the CDL device by device, with XA1's gate
* the one difference.  Sizes from sizing/x1_params.spi and
* study/bias_params.spi; the number of rppd segments in series is written
* out, and the test holds it too.

* REPLICA CORE
* IREF diode, the reference's mirror copy and its loads, the replica (a
* share of the X1) and the VBN decoupling
.subckt bias_core IREF REF REP VBN VDD VSS
XMD IREF IREF VSS VSS sg13_lv_nmos w={bias_mirror_finger_width * bias_mirror_fingers} l={bias_mirror_length} ng={bias_mirror_fingers}
XMR REF IREF VSS VSS sg13_lv_nmos w={bias_mirror_finger_width * bias_mirror_fingers} l={bias_mirror_length} ng={bias_mirror_fingers}
XRR1 VDD R1 VSS rppd w={x1_load_w} l={x1_load_l}
XRR2 R1 R2 VSS rppd w={x1_load_w} l={x1_load_l}
XRR3 R2 R3 VSS rppd w={x1_load_w} l={x1_load_l}
XRR4 R3 R4 VSS rppd w={x1_load_w} l={x1_load_l}
XRR5 R4 R5 VSS rppd w={x1_load_w} l={x1_load_l}
XRR6 R5 R6 VSS rppd w={x1_load_w} l={x1_load_l}
XRR7 R6 R7 VSS rppd w={x1_load_w} l={x1_load_l}
XRR8 R7 REF VSS rppd w={x1_load_w} l={x1_load_l}
XRL1 VDD Q1 VSS rppd w={x1_load_w} l={x1_load_l}
XRL2 Q1 Q2 VSS rppd w={x1_load_w} l={x1_load_l}
XRL3 Q2 Q3 VSS rppd w={x1_load_w} l={x1_load_l}
XRL4 Q3 Q4 VSS rppd w={x1_load_w} l={x1_load_l}
XRL5 Q4 Q5 VSS rppd w={x1_load_w} l={x1_load_l}
XRL6 Q5 Q6 VSS rppd w={x1_load_w} l={x1_load_l}
XRL7 Q6 Q7 VSS rppd w={x1_load_w} l={x1_load_l}
XRL8 Q7 REP VSS rppd w={x1_load_w} l={x1_load_l}
XPON REP VDD RT VSS sg13_lv_nmos w={bias_replica_pair_w} l={x1_pair_l} ng=1
XPOFF VDD REF RT VSS sg13_lv_nmos w={bias_replica_pair_w} l={x1_pair_l} ng=1
XTR RT VBN VSS VSS sg13_lv_nmos w={x1_tail_w / x1_tail_ng * bias_replica_tail_ng} l={x1_tail_l} ng={bias_replica_tail_ng}
XDC VSS VBN VSS VSS sg13_lv_nmos w={bias_decap_width} l={bias_decap_length} ng=1
.ends

* AMPLIFIER
* nMOS pair with its rppd load and its tail, a mirror copy beside an rppd;
* INP is XA1's gate, REP in the cell
.subckt bias_amp IREF INP REF VBN VDD VSS
XMT AMPS IREF VSS VSS sg13_lv_nmos w={bias_mirror_finger_width * bias_amp_tail_mirror_fingers} l={bias_mirror_length} ng={bias_amp_tail_mirror_fingers}
XA1 VDD INP AMPS VSS sg13_lv_nmos w={bias_amp_finger_width * bias_amp_fingers} l={bias_amp_length} ng={bias_amp_fingers}
XA2 VBN REF AMPS VSS sg13_lv_nmos w={bias_amp_finger_width * bias_amp_fingers} l={bias_amp_length} ng={bias_amp_fingers}
XRA1 VDD A1 VSS rppd w={x1_load_w} l={bias_amp_load_segment_length}
XRA2 A1 A2 VSS rppd w={x1_load_w} l={bias_amp_load_segment_length}
XRA3 A2 A3 VSS rppd w={x1_load_w} l={bias_amp_load_segment_length}
XRA4 A3 A4 VSS rppd w={x1_load_w} l={bias_amp_load_segment_length}
XRA5 A4 A5 VSS rppd w={x1_load_w} l={bias_amp_load_segment_length}
XRA6 A5 A6 VSS rppd w={x1_load_w} l={bias_amp_load_segment_length}
XRA7 A6 A7 VSS rppd w={x1_load_w} l={bias_amp_load_segment_length}
XRA8 A7 VBN VSS rppd w={x1_load_w} l={bias_amp_load_segment_length}
XRT1 AMPS T1 VSS rppd w={x1_load_w} l={bias_amp_tail_segment_length}
XRT2 T1 VSS VSS rppd w={x1_load_w} l={bias_amp_tail_segment_length}
.ends

* OPEN BIAS CELL
.subckt ectile_bias_open IREF VBN REF REP REPG VDD VSS
XCORE IREF REF REP VBN VDD VSS bias_core
XAMP IREF REPG REF VBN VDD VSS bias_amp
.ends
