* A study copy whose amplifier width names a misspelt parameter
.subckt ectile_bias_open IREF VBN REF REP REPG VDD VSS
XA1 VDD REPG AMPS VSS sg13_lv_nmos w={bias_amp_finger_wdth * bias_amp_fingers} l={bias_amp_length} ng={bias_amp_fingers}
.ends
