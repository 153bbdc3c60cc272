* bias_startup : drawn bias start-up after a 10 us VDDA ramp
* The bias current is read as the drop across the beta-multiplier resistor at
* nr. The bias feeds the amplifier and the output stage as in hacbor_core, in
* normal mode with the untrimmed code.

.include cells/hacbor_amp.spice
.include cells/hacbor_out.spice
.include cells/hacbor_vmon.spice
.include cells/hacbor_bgr.spice
.include cells/hacbor_tsw.spice
.include cells/hacbor_ls.spice
.include cells/hacbor_divider.spice
.include cells/hacbor_hyst.spice

* supplies, reference, controls
vvdda   vdda      0 pwl(0 0 10u {vdd})
vvcore  vcore_src 0 dc {vcore}
rvcore  vcore_src vcore 10
vvref   vref_src  0 dc 1.0
rvref   vref_src  vref  10k
rtest   0         test   1k
rfollow 0         follow 1k
rforce  0         force  1k
rrefout 0         refout 1k
rrefsel 0         ref_sel 1k
rtrim0  0         trim0  1k
rtrim1  0         trim1  1k
rtrim2  0         trim2  1k
rtrim3  vcore_src trim3  1k

* blocks as in the top
xls_test   vdda 0 test   test_h   test_hb   hacbor_ls
xls_follow vdda 0 follow follow_h follow_hb hacbor_ls
xls_force  vdda 0 force  force_h  force_hb  hacbor_ls
xls_refout vdda 0 refout refout_h refout_hb hacbor_ls
xdivider   vcore 0 tap hseg trim0 trim1 trim2 trim3 hacbor_divider
xhyst      hseg hyst 0 hacbor_hyst
xdut       vdda 0 vbp vbpc vbn bias_ok hacbor_bias
xbgr       vdda 0 vbp vref_int bgr_ok hacbor_bgr
xamp       vdda 0 tap inn cmp follow_h vbp vbpc hacbor_amp
xtsw       vdda 0 vref vref_int inn cmp pad follow_h follow_hb ext_on ext_onb int_on
+ int_onb refout_h refout_hb hacbor_tsw
xvmon      vdda 0 vmon_ref vbp vdda_ok hacbor_vmon
xout       vdda 0 vcore vref cmp test_h force_h vbp vbpc vbn bias_ok vdda_ok rst_n hyst
+ tm_rst_n ref_sel bgr_ok follow_h ext_on ext_onb int_on int_onb vref_int vmon_ref
+ hacbor_out

* loads and top-level wire estimates
cpad        pad      0 5p
crst        rst_n    0 1p
ctm         tm_rst_n 0 20f
cw_tap      tap      0 15f
cw_inn      inn      0 10f
cw_cmp      cmp      0 10f
cw_vbp      vbp      0 20f
cw_vbpc     vbpc     0 20f
cw_vbn      vbn      0 10f
cw_hyst     hyst     0 10f
cw_follow_h follow_h 0 15f
cw_test_h   test_h   0 10f
cw_force_h  force_h  0 10f
cw_bias_ok  bias_ok  0 5f
cw_vdda_ok  vdda_ok  0 5f

.control
set num_threads=1
save vdda xdut.nr bias_ok
tran 5n 50u 0 20n

* settling of the bias current
let final = -1
meas tran final avg v(xdut.nr) from=45u to=50u
if final <= 0
  echo "error: no final bias current"
  quit 1
end
let outside = abs(v(xdut.nr) - final) gt (0.02 * final)
let settle = vecmax(time * outside) * 1e6
let final_mv = final * 1000

* BIAS_OK at half the rail
let ok_margin = v(bias_ok) - v(vdda) / 2
let t_ok = -1
meas tran t_ok when ok_margin=0 rise=last
let ok_end = ok_margin[length(ok_margin) - 1]
if t_ok < 0
  echo "error: BIAS_OK never rises"
  quit 1
end
if ok_end < 0
  echo "error: BIAS_OK is low at the end"
  quit 1
end
let ok_us = t_ok * 1e6

echo "resistor_mv = $&final_mv"
echo "bias_ok_us = $&ok_us"
echo "settle_us = $&settle"
.endc
.end
