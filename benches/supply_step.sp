* supply_step : bias and amplifier currents against a 100 mV drop of VDDA
* The blocks are wired as in hacbor_core with the amplifier closed as the
* test follower, so every mirror output of the amplifier sits in its working
* range. The amplifier takes VDDA through its own 0 V ammeter, and carries
* the tail and the second-stage load. The bias current is read as the drop
* across the beta-multiplier resistor.

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1

* supplies, reference, controls
vvdda  vdda      0 dc {vdd}
vamp   vdda      vdda_amp dc 0
vvcore vcore_src 0 dc 1.62
rvcore vcore_src vcore 10
vvref  vref_src  0 dc 1.0
rvref  vref_src  vref 10k
rtest   vcore_src test   1k
rfollow vcore_src follow 1k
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
xbias      vdda 0 vbp vbpc vbn bias_ok hacbor_bias
xbgr       vdda 0 vbp vref_int bgr_ok hacbor_bgr
xamp       vdda_amp 0 tap inn cmp follow_h vbp vbpc hacbor_amp
xtsw       vdda 0 vref vref_int inn cmp pad follow_h follow_hb ext_on ext_onb int_on
+ int_onb refout_h refout_hb hacbor_tsw
xvmon      vdda 0 vmon_ref vbp vdda_ok hacbor_vmon
xout       vdda 0 vcore vref cmp test_h force_h vbp vbpc vbn bias_ok vdda_ok rst_n hyst
+ tm_rst_n ref_sel bgr_ok follow_h ext_on ext_onb int_on int_onb vref_int vmon_ref
+ hacbor_out

* loads and top-level wire estimates
cpad   pad      0 5p
crst   rst_n    0 1p
ctm    tm_rst_n 0 20f
cw_tap tap      0 15f
cw_inn inn      0 10f
cw_cmp cmp      0 10f

* the lowered supply level, read by the control block
vlow   low      0 dc {vdd-0.1}

.control
set num_threads=1
op
let level_low  = v(low)
let level_high = v(low) + 0.1

* the sweep ends at both levels
dc vvdda $&level_low $&level_high 0.05
let last      = length(v(low)) - 1
let bias_low  = v(xbias.nr)[0]
let bias_high = v(xbias.nr)[last]
let amp_low   = i(vamp)[0]
let amp_high  = i(vamp)[last]
let span      = v(vdda)[last] - v(vdda)[0]
echo "step_v = $&span"

let bias_shift_pct = abs(bias_high - bias_low) / bias_high * 100
let amp_shift_pct  = abs(amp_high - amp_low) / amp_high * 100
let bias_mv = bias_high * 1000
let amp_ua  = amp_high * 1e6
echo "bias_mv = $&bias_mv"
echo "amp_ua = $&amp_ua"
echo "bias_shift_pct = $&bias_shift_pct"
echo "amp_shift_pct = $&amp_shift_pct"
.endc
.end
