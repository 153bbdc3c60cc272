* =============================================================================
* hacbor_core.spice : HACBOR analog top with test-mode inputs
* =============================================================================
.subckt hacbor_core vdda vssa vcore vref test follow force trim0 trim1 trim2 trim3
+ pad rst_n tm_rst_n

* core-rail controls to VDDA
xls_test   vdda vssa test   test_h   test_hb   hacbor_ls
xls_follow vdda vssa follow follow_h follow_hb hacbor_ls
xls_force  vdda vssa force  force_h  force_hb  hacbor_ls

* threshold
xdivider vcore vssa tap hseg trim0 trim1 trim2 trim3 hacbor_divider
xhyst    hseg hyst vssa hacbor_hyst

* bias and comparator
xbias vdda vssa vbp vbpc vbn bias_ok hacbor_bias
xamp  vdda vssa tap inn cmp follow_h vbp vbpc hacbor_amp
xtsw  vdda vssa vref inn cmp pad follow_h follow_hb hacbor_tsw

* VDDA monitor
xvmon vdda vssa vref vbp vdda_ok hacbor_vmon

* reset logic
xout vdda vssa vcore vref cmp test_h force_h vbp vbpc vbn bias_ok vdda_ok rst_n hyst
+ tm_rst_n hacbor_out

* wire load estimates between blocks
cw_tap      tap      vssa 15f
cw_inn      inn      vssa 10f
cw_cmp      cmp      vssa 10f
cw_vbp      vbp      vssa 20f
cw_vbpc     vbpc     vssa 20f
cw_vbn      vbn      vssa 10f
cw_hyst     hyst     vssa 10f
cw_follow_h follow_h vssa 15f
cw_test_h   test_h   vssa 10f
cw_force_h  force_h  vssa 10f
cw_bias_ok  bias_ok  vssa 5f
cw_vdda_ok  vdda_ok  vssa 5f
.ends hacbor_core
