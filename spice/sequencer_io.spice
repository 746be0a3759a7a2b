* ============================================================================
* sequencer_io.spice    Kit output buffers of the sequencer
* ============================================================================

* Each sequencer output leaves its flip-flop through one of these buffers,
* so every logic input of an analog block sees a kit cell's edge.
.subckt sequencer_io vdig vss
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_up d_sc1 d_sc2 d_chop d_run
+ code7 code6 code5 code4 code3 code2 code1 code0 up sc1 sc2 chop run

xb_code7 code7 d_code7 vdig vss sg13g2_buf_1
xb_code6 code6 d_code6 vdig vss sg13g2_buf_1
xb_code5 code5 d_code5 vdig vss sg13g2_buf_1
xb_code4 code4 d_code4 vdig vss sg13g2_buf_1
xb_code3 code3 d_code3 vdig vss sg13g2_buf_1
xb_code2 code2 d_code2 vdig vss sg13g2_buf_1
xb_code1 code1 d_code1 vdig vss sg13g2_buf_1
xb_code0 code0 d_code0 vdig vss sg13g2_buf_1
xb_up    up    d_up    vdig vss sg13g2_buf_2
xb_sc1   sc1   d_sc1   vdig vss sg13g2_buf_1
xb_sc2   sc2   d_sc2   vdig vss sg13g2_buf_1
xb_chop  chop  d_chop  vdig vss sg13g2_buf_1
xb_run   run   d_run   vdig vss sg13g2_buf_1

.ends sequencer_io
