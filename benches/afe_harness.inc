* afe_harness.inc
* ============================================================================
* afe_harness.inc  -  front end with its logic drivers and load
* ============================================================================

* ----------------------------------------------------------------------------
* Front end as the macro sees it
* ----------------------------------------------------------------------------
* rst and the trim code reach the front end through kit cells on VDDD, and
* the comparator drives one kit cell, as in the macro. rst_in and the trim
* inputs are driven by the bench through 1 kOhm into their lines below.

.subckt afe_harness VDDA VDDD VSS rst_in trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 cmp_out
xdrv_rst rst     rst_in   VDDD VSS sg13g2_buf_2
xdrv_t0  trim0   trim_in0 VDDD VSS sg13g2_buf_1
xdrv_t1  trim1   trim_in1 VDDD VSS sg13g2_buf_1
xdrv_t2  trim2   trim_in2 VDDD VSS sg13g2_buf_1
xdrv_t3  trim3   trim_in3 VDDD VSS sg13g2_buf_1
xdrv_t4  trim4   trim_in4 VDDD VSS sg13g2_buf_1
xafe VDDA VDDD VSS rst trim0 trim1 trim2 trim3 trim4 cmp wurl_ramp_afe
xload cmp_out cmp VDDD VSS sg13g2_buf_1

* pin lines
xw_rst_in rst_in   VSS cparasitic c=20f
xw_trim0  trim_in0 VSS cparasitic c=20f
xw_trim1  trim_in1 VSS cparasitic c=20f
xw_trim2  trim_in2 VSS cparasitic c=20f
xw_trim3  trim_in3 VSS cparasitic c=20f
xw_trim4  trim_in4 VSS cparasitic c=20f
.ends afe_harness
