* Sizes of ectile_bias that sizing/x1_params.spi does not carry, from the
* bias dict of sizing/x1.tcl (key bias_KEY, widths and lengths in um).
* tests/study.test holds each line to sizing/x1.tcl; once
* sizing/spice_params.tcl exports them this file goes.
.param bias_replica_share=4
.param bias_mirror_finger_width=2.0u
.param bias_mirror_length=1.0u
.param bias_mirror_fingers=2
.param bias_amp_finger_width=2.0u
.param bias_amp_length=0.5u
.param bias_amp_fingers=2
.param bias_amp_load_segments=8
.param bias_amp_load_segment_length=4.26u
.param bias_amp_tail_mirror_fingers=2
.param bias_amp_tail_segments=2
.param bias_amp_tail_segment_length=3.86u
.param bias_decap_width=2.0u
.param bias_decap_length=2.0u
