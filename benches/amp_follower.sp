* amp_follower : drawn amplifier as the test-mode follower into the pad
* The blocks around the amplifier are the schematics of the top. TG2's side of
* INN reaches the amplifier through 1 GH and the test signal enters through
* 1 F, which opens the loop for AC only.

.include cells/hacbor_bias.spice
.include cells/hacbor_tsw.spice
.include cells/hacbor_ls.spice
.include cells/hacbor_divider.spice
.include cells/hacbor_hyst.spice
.include cells/hacbor_out.spice
.include cells/hacbor_vmon.spice
.include cells/hacbor_bgr.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1

* supplies, reference, controls
vvdda   vdda      0 dc {vdd}
vvcore  vcore_src 0 dc 1.62
rvcore  vcore_src vcore  10
vvref   vref_src  0 dc 1.0
rvref   vref_src  vref   10k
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
xdut       vdda 0 tap inn_amp cmp follow_h vbp vbpc hacbor_amp
xtsw       vdda 0 vref vref_int inn_fb cmp pad follow_h follow_hb ext_on ext_onb int_on
+ int_onb refout_h refout_hb hacbor_tsw
xvmon      vdda 0 vmon_ref vbp vdda_ok hacbor_vmon
xout       vdda 0 vcore vref cmp test_h force_h vbp vbpc vbn bias_ok vdda_ok rst_n hyst
+ tm_rst_n ref_sel bgr_ok follow_h ext_on ext_onb int_on int_onb vref_int vmon_ref
+ hacbor_out

* loop opening
lbreak inn_fb inn_amp 1G
cinj   inj    inn_amp 1
vinj   inj    0       dc 0 ac 1

* pad, outputs and top-level wire estimates
cpad        pad      0 5p
crst        rst_n    0 1p
ctm         tm_rst_n 0 20f
cw_tap      tap      0 15f
cw_inn      inn_amp  0 10f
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
op
let offset = (v(pad) - v(tap)) * 1000
let pad_dc = v(pad)
echo "pad_v = $&pad_dc"
echo "offset_mv = $&offset"

ac dec 40 10 1g
let loop = -v(inn_fb) / v(inn_amp)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi

* Seed every measure with a value it cannot return, because a measure that
* misses its event keeps the value it had.
let dc_gain = -1000
let ugf = -1
let phase_ugf = 1000
meas ac dc_gain find loop_db at=10
meas ac ugf when loop_db=0 fall=1
if ugf > 0
  meas ac phase_ugf find loop_deg at=$&ugf
end
if dc_gain > 0 and ugf > 0 and phase_ugf < 360
  let pm = 180 + phase_ugf
  let ugf_mhz = ugf / 1e6
  echo "dc_gain_db = $&dc_gain"
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm"
else
  echo "error: the loop gain has no unity crossing or no positive DC gain"
end
.endc
.end
