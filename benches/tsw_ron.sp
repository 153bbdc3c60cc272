* tsw_ron : on-resistance of TG3 across the follower's output range
* FOLLOW comes from a level shifter fed at VCORE, as in the top, so the gates
* see the shifter's own levels. OUT is swept while 10 uA is drawn from PAD.

.include cells/hacbor_ls.spice

* supplies, reference, follow command
vvdda   vdda      0 dc {vdd}
vvcore  vcore_src 0 dc {vcore}
vvref   vref_src  0 dc 1.0
rvref   vref_src  vref   10k
rfollow vcore_src follow 1k

xls_follow vdda 0 follow follow_h follow_hb hacbor_ls
xdut       vdda 0 vref vref_int inn out pad follow_h follow_hb ext_on ext_onb
+ int_on int_onb refout refoutb hacbor_tsw

* reference gates open in follower mode, VREF_INT behind its 450 kOhm
rext_on  ext_on   0    1k
rext_onb ext_onb  vdda 1k
rint_on  int_on   0    1k
rint_onb int_onb  vdda 1k
rrefout  refout   0    1k
rrefoutb refoutb  vdda 1k
vvref_int vref_int_src 0 dc 1.0
rvref_int vref_int_src vref_int 450k

* amplifier output, its input gate and the pad
vout  out 0   dc 1.0
ipad  pad 0   dc 10u
cinn  inn 0   10f
cpad  pad 0   5p

.control
set num_threads=1
dc vout 0.8 1.3 0.005
let ron = (v(out) - v(pad)) / 10u
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)

* Seed the measure with a value it cannot return, because a measure that
* misses its event keeps the value it had.
let ron_mid = -1
meas dc ron_mid find ron at=1.0
let follow_v = v(follow_h)[0]
let followb_v = v(follow_hb)[0]
echo "follow_h_v = $&follow_v"
echo "follow_hb_v = $&followb_v"
if ron_mid > 0 and ron_min > 0
  let pole_mhz = 1 / (2 * pi * ron_max * 5p) / 1e6
  echo "ron_1v0_ohm = $&ron_mid"
  echo "ron_max_ohm = $&ron_max"
  echo "pad_pole_mhz = $&pole_mhz"
else
  echo "error: TG3 does not conduct across 0.8 to 1.3 V"
end
.endc
.end
