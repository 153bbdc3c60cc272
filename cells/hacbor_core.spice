* =============================================================================
* hacbor_core.spice : HACBOR analog top with test-mode inputs
* =============================================================================
.subckt hacbor_core vdda vssa vcore vref test follow force trim0 trim1 trim2 trim3
+ pad rst_n tm_rst_n ref_sel refout

* core-rail controls to VDDA
xls_test   vdda vssa test   test_h   test_hb   hacbor_ls
xls_follow vdda vssa follow follow_h follow_hb hacbor_ls
xls_force  vdda vssa force  force_h  force_hb  hacbor_ls
xls_refout vdda vssa refout refout_h refout_hb hacbor_ls

* threshold
xdivider vcore vssa tap hseg trim0 trim1 trim2 trim3 hacbor_divider
xhyst    hseg hyst vssa hacbor_hyst

* bias, reference and comparator
xbias vdda vssa vbp vbpc vbn bias_ok hacbor_bias
xbgr  vdda vssa vbp vref_int bgr_ok hacbor_bgr
xamp  vdda vssa tap inn cmp follow_h vbp vbpc hacbor_amp
xtsw  vdda vssa vref vref_int inn cmp pad follow_h follow_hb ext_on ext_onb int_on
+ int_onb refout_h refout_hb hacbor_tsw

* VDDA monitor, on the reference that REF_SEL selects
xvmon vdda vssa vmon_ref vbp vdda_ok hacbor_vmon

* reset logic
xout vdda vssa vcore vref cmp test_h force_h vbp vbpc vbn bias_ok vdda_ok rst_n hyst
+ tm_rst_n ref_sel bgr_ok follow_h ext_on ext_onb int_on int_onb vref_int vmon_ref
+ hacbor_out

* wire load estimates between blocks
cw_tap      tap      vssa 15f
cw_inn      inn      vssa 10f
cw_cmp      cmp      vssa 10f
cw_vbp      vbp      vssa 25f
cw_vbpc     vbpc     vssa 20f
cw_vbn      vbn      vssa 10f
cw_vref_int vref_int vssa 20f
cw_hyst     hyst     vssa 10f
cw_follow_h follow_h vssa 20f
cw_test_h   test_h   vssa 10f
cw_force_h  force_h  vssa 10f
cw_refout_h refout_h vssa 10f
cw_ext_on   ext_on   vssa 10f
cw_ext_onb  ext_onb  vssa 10f
cw_int_on   int_on   vssa 10f
cw_int_onb  int_onb  vssa 10f
cw_bias_ok  bias_ok  vssa 5f
cw_bgr_ok   bgr_ok   vssa 5f
cw_vdda_ok  vdda_ok  vssa 5f
.ends hacbor_core
