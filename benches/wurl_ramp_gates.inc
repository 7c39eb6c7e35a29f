* wurl_ramp_gates.inc
* ============================================================================
* wurl_ramp_gates.inc  -  front end with the sequencer as kit cells
* ============================================================================

.include $ROOT/build/synth/wurl_ramp_seq_gates.spice

.subckt wurl_ramp_gates VDDA VDDD VSS clk rst_n start trim0 trim1 trim2 trim3 trim4
+ done busy overflow early_trip

* input cells
xin_clk   clk_i   clk   VDDD VSS sg13g2_buf_1
xin_rstn  rstn_i  rst_n VDDD VSS sg13g2_buf_1
xin_start start_i start VDDD VSS sg13g2_buf_1
xin_cmp   cmp_i   cmp   VDDD VSS sg13g2_buf_1
xin_t0    trim0_i trim0 VDDD VSS sg13g2_buf_1
xin_t1    trim1_i trim1 VDDD VSS sg13g2_buf_1
xin_t2    trim2_i trim2 VDDD VSS sg13g2_buf_1
xin_t3    trim3_i trim3 VDDD VSS sg13g2_buf_1
xin_t4    trim4_i trim4 VDDD VSS sg13g2_buf_1

* synthesised sequencer
xseq clk_i rstn_i start_i cmp_i ramp_rst
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10
+ done busy overflow early_trip VDDD VSS wurl_ramp_seq_gates

* reset driver and front end
xout_rst rst ramp_rst VDDD VSS sg13g2_buf_2
xafe VDDA VDDD VSS rst trim0_i trim1_i trim2_i trim3_i trim4_i cmp wurl_ramp_afe
.ends wurl_ramp_gates
