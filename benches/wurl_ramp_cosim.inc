* wurl_ramp_cosim.inc
* ============================================================================
* wurl_ramp_cosim.inc  -  front end with the sequencer in Icarus
* ============================================================================

* ----------------------------------------------------------------------------
* Macro with its logic shell
* ----------------------------------------------------------------------------
* Every bridge meets a kit standard cell at transistor level, never an
* analog block. Bridge delays are 1 ps so that count and trip time are
* compared at the cell pins.
*
* The input bridge has no band between its thresholds. A band makes the
* bridge put out X on the clock edge, and Icarus takes 0-X-1 as two rising
* edges, so the counter ran ahead wherever a time point fell in the band.

.subckt wurl_ramp_cosim VDDA VDDD VSS clk rst_n start trim0 trim1 trim2 trim3 trim4
+ done busy overflow early_trip
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10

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

* bridges into the sequencer
ain [clk_i rstn_i start_i cmp_i] [clk_d rstn_d start_d cmp_d] to_logic
.model to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p

* sequencer
aseq [clk_d rstn_d start_d cmp_d]
+ [ramp_rst_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d done_d busy_d overflow_d early_trip_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wurl_ramp_seq.vvp"]

* bridges out of the sequencer
aout [ramp_rst_d done_d busy_d overflow_d early_trip_d c0_d c1_d c2_d c3_d c4_d c5_d c6_d c7_d c8_d c9_d c10_d]
+ [ramp_rst_x done busy overflow early_trip count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p

* reset driver
xout_rst  rst ramp_rst_x VDDD VSS sg13g2_buf_2

* front end
xafe VDDA VDDD VSS rst trim0_i trim1_i trim2_i trim3_i trim4_i cmp wurl_ramp_afe
.ends wurl_ramp_cosim
