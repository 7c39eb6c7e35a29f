* wurl_ramp_afe.spice
* ============================================================================
* wurl_ramp_afe.spice  -  analog front end, leaves joined with wire loads
* ============================================================================

* ----------------------------------------------------------------------------
* Front end with the core loop open
* ----------------------------------------------------------------------------
* ota_out and vbp stay separate here so that the loop bench can break the
* core's loop with every gate of the vbp line still on it.

.subckt wurl_ramp_afe_open VDDA VDDD VSS rst trim0 trim1 trim2 trim3 trim4 cmp ota_out vbp
xcore       vdda_f VSS vbp vbpc ota_out                              ptat_core
xref        vdda_f VSS vbp vbpc vbe                                  vbe_ref
xramp       vdda_f VDDD VSS vbp vbpc rst trim0 trim1 trim2 trim3 trim4 ramp ramp_gen
xcomparator vdda_f vddd_c VSS vbp vbpc ramp vbe cmp                  comparator

* filtered analog rail
* Every block sits on vdda_f, so each source and well biased from vbp and
* vbpc sees the same rail and the filter's drop stays out of their gate drive.
* The 10 kOhm and 2.2 pF put the corner near 7 MHz, which takes 50 MHz ripple
* between VDDA and VSS down about tenfold.
xr_rail  VDDA   vdda_f VSS rppd     w=1e-6  l=38e-6 m=1 b=0
xc_rail1 vdda_f VSS        cap_cmim w=27e-6 l=27e-6 m=1
xc_rail2 vdda_f VSS        cap_cmim w=27e-6 l=27e-6 m=1

* filtered VDDD of the comparator's second stage
* The first output inverter's threshold follows VDDD while y, held mostly by
* capacitance to VSS, does not, so each VDDD ripple edge could set the trip.
* 10 kOhm and 2.2 pF take 50 MHz ripple down about tenfold. At the operating
* point the drop is below 1 mV at every corner.
xr_dig   VDDD   vddd_c VSS rppd     w=1e-6  l=38e-6 m=1 b=0
xc_dig1  vddd_c VSS        cap_cmim w=27e-6 l=27e-6 m=1
xc_dig2  vddd_c VSS        cap_cmim w=27e-6 l=27e-6 m=1

* estimated wire loads
* The drawn core's extraction holds its own nets, ota_out among them, so
* only the lines between the blocks are estimated here.
xw_vbp   vbp   VSS cparasitic c=60f
xw_vbpc  vbpc  VSS cparasitic c=60f
xw_ramp  ramp  VSS cparasitic c=25f
xw_vbe   vbe   VSS cparasitic c=25f
xw_rst   rst   VSS cparasitic c=15f
xw_cmp   cmp   VSS cparasitic c=10f
* The rails run at 0.15 fF/um: vdda_f about 400 um to all four blocks,
* vddd_c about 200 um from its filter to the comparator's VDDD row.
xw_vdda_f vdda_f VSS cparasitic c=60f
xw_vddd_c vddd_c VSS cparasitic c=30f
.ends wurl_ramp_afe_open

* ----------------------------------------------------------------------------
* Front end with the loop joined
* ----------------------------------------------------------------------------

.subckt wurl_ramp_afe VDDA VDDD VSS rst trim0 trim1 trim2 trim3 trim4 cmp
xafe VDDA VDDD VSS rst trim0 trim1 trim2 trim3 trim4 cmp vbp vbp wurl_ramp_afe_open
.ends wurl_ramp_afe
