* bgr_startup : bandgap start-up, VDDA dips, BGR_OK trip and its fail-safe
* The bandgap runs on the bias, loaded as in bgr_dc. Two transients:
*   fast: VDDA 0 to {vdd} in 10 us, settled by 60 us, then a dip to 2.5 V
*         with 5 us edges and 20 us at the bottom;
*   slow: VDDA 0 to {vdd} in 1 ms, a dip to 2.5 V and back at the same
*         slope (50 us at the bottom), then a decay to 0 V in 1 ms.
* In the decay VREF_INT is held against the VDDA monitor's tap while BGR_OK
* is high and VDDA is below the bottom of its range, 2.7 V.
* "Settled" is VREF_INT within 1 % of its final value and BGR_OK above half
* of VDDA. The start-up current is read in the unit resistor xrsu in series
* with the start-up branch. The step is bounded near every edge (20 ns in the
* fast run, 200 ns in the slow one, where VDDA moves 0.7 mV a step).

.param ta=10u tb=60u tc=65u td=85u te=90u tf=150u tg=151u vend={vdd}
vvdda  vdda     0 pwl(0 0 {ta} {vdd} {tb} {vdd} {tc} 2.5 {td} 2.5 {te} {vdd} {tf} {vdd} {tg} {vend})
vmon   vdda     vdda_bgr dc 0

xbias  vdda     0 vbp vbpc vbn bias_ok hacbor_bias
xdut   vdda_bgr 0 vbp vref_int bgr_ok hacbor_bgr

vmtail mtail    0 dc 1.8
xmon   mdrain   vref_int mtail mtail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
rmdr   mdrain   0 1meg
csw    vref_int 0 0.1p
xnext_p next bgr_ok vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnext_n next bgr_ok 0    0    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_bgr_ok bgr_ok 0 5f
cw_vbp     vbp     0 20f
cw_vbpc    vbpc    0 20f
cw_vbn     vbn     0 10f

.control
set num_threads=1
set failed = 0
save vdda vref_int bgr_ok xdut.b xdut.e8 @r.xdut.xrsu.rbody[i]

* -----------------------------------------------------------------------------
* fast: 10 us ramp
* -----------------------------------------------------------------------------
tran 5n 150u 0 20n
let r0 = v(xdut.b) - v(xdut.e8)
let isu = abs(@r.xdut.xrsu.rbody[i]) * 1e9
meas tran final avg v(vref_int) from=50u to=60u
meas tran r0_fin avg r0 from=50u to=60u
let t30 = -1
meas tran t30 when v(vdda)=3.0 rise=1
let bad = (abs(v(vref_int) - final) gt (0.01 * final)) | (v(bgr_ok) lt (v(vdda) / 2))
let before = time lt 60u
let t_set = vecmax(time * bad * before)
let settle = (t_set - t30) * 1e6
if t30 < 0
  echo "error: VDDA never reached 3.0 V"
  set failed = 1
end
meas tran isu_10 max isu from=55u to=60u
let r0_10 = r0_fin * 1000
echo "vref_final_10us_v = $&final"
echo "settle_10us_us = $&settle"
echo "r0_10us_mv = $&r0_10"
echo "startup_off_10us_na = $&isu_10"

* fast dip: settled again after VDDA is back above 3.0 V
let t_back = -1
meas tran t_back when v(vdda)=3.0 rise=1 from=85u
let after = time gt 60u
let t_set2 = vecmax(time * bad * after)
let dip_settle = (t_set2 - t_back) * 1e6
if t_set2 < t_back
  let dip_settle = 0
end
meas tran r0_dip_fin avg r0 from=140u to=150u
meas tran r0_dip_min min r0 from=65u to=85u
meas tran isu_dipf max isu from=140u to=150u
let r0_df = r0_dip_fin * 1000
let r0_dm = r0_dip_min * 1000
echo "dip_fast_settle_us = $&dip_settle"
echo "r0_dip_fast_mv = $&r0_df"
echo "r0_dip_fast_bottom_mv = $&r0_dm"
echo "startup_off_dip_fast_na = $&isu_dipf"
set fin10 = $&final

* -----------------------------------------------------------------------------
* slow: 1 ms ramp, a dip to 2.5 V at the same slope, a 1 ms decay
* -----------------------------------------------------------------------------
meas tran vdd_m avg v(vdda) from=50u to=60u
let td = (vdd_m - 2.5) / vdd_m * 1m
let t1 = 1.2m
let t2 = t1 + td
let t3 = t2 + 50u
let t4 = t3 + td
let t5 = t4 + 200u
let t6 = t5 + 1m
alterparam ta = 1m
alterparam tb = $&t1
alterparam tc = $&t2
alterparam td = $&t3
alterparam te = $&t4
alterparam tf = $&t5
alterparam tg = $&t6
alterparam vend = 0
* the times cross the reset as variables
set t1 = $&t1
set t2 = $&t2
set t3 = $&t3
set t5 = $&t5
let t5a = t5 - 100u
set t5a = $&t5a
reset
let tstop = t6 + 10u
set tstop = $&tstop
save vdda vref_int bgr_ok xdut.b xdut.e8 @r.xdut.xrsu.rbody[i]
tran 50n $tstop 0 200n
let r0 = v(xdut.b) - v(xdut.e8)
let isu = abs(@r.xdut.xrsu.rbody[i]) * 1e9
meas tran final avg v(vref_int) from=1.1m to=1.2m
meas tran r0_fin avg r0 from=1.1m to=1.2m
let bad = (abs(v(vref_int) - final) gt (0.01 * final)) | (v(bgr_ok) lt (v(vdda) / 2))
* ramp: the VDDA level at the last unsettled instant before the dip
let w1 = time lt 1.2m
let t_set = vecmax(time * bad * w1)
meas tran set_1ms find v(vdda) at=$&t_set
meas tran isu_1 max isu from=1.1m to=1.2m
let r0_1 = r0_fin * 1000
echo "vref_final_1ms_v = $&final"
echo "settled_vdda_1ms_v = $&set_1ms"
echo "r0_1ms_mv = $&r0_1"
echo "startup_off_1ms_na = $&isu_1"

* BGR_OK's trip on the ramp, as VDDA and as the drop across R0
let okh = v(bgr_ok) - v(vdda) / 2
let t_ok = -1
meas tran t_ok when okh=0 rise=last to=1.2m
if t_ok < 0
  echo "error: BGR_OK never rose on the 1 ms ramp"
  set failed = 1
else
  meas tran trip_vdda find v(vdda) at=$&t_ok
  meas tran trip_r0 find r0 at=$&t_ok
  let trip_r0_mv = trip_r0 * 1000
  let trip_frac = trip_r0 / r0_fin
  echo "trip_vdda_v = $&trip_vdda"
  echo "trip_r0_mv = $&trip_r0_mv"
  echo "trip_r0_of_final = $&trip_frac"
end

* dip: the VDDA level at the last unsettled instant of the dip and return
let w2 = (time gt $t1) & (time lt $t5)
let t_set2 = vecmax(time * bad * w2)
let dip_v = 2.5
if t_set2 > 0
  meas tran dip_v find v(vdda) at=$&t_set2
end
meas tran r0_dip avg r0 from=$t5a to=$t5
meas tran r0_dip_min min r0 from=$t2 to=$t3
meas tran isu_d max isu from=$t5a to=$t5
let r0_d = r0_dip * 1000
let r0_dmin = r0_dip_min * 1000
echo "dip_settled_vdda_v = $&dip_v"
echo "r0_dip_mv = $&r0_d"
echo "r0_dip_bottom_mv = $&r0_dmin"
echo "startup_off_dip_na = $&isu_d"

* decay: while BGR_OK is high, VREF_INT must stay above the VDDA monitor's
* tap (20 of 56 units), so that the monitor reads VDDA as low
let w3 = time gt $t5
let okd = v(bgr_ok) - v(vdda) / 2
let t_okf = -1
meas tran t_okf when okd=0 fall=1 from=$t5
let watched = w3 * (okd gt 0) * (v(vdda) lt 2.7)
let room = (v(vref_int) - v(vdda) * 20 / 56) * 1000
let masked = room * watched + (1 - watched) * 1000
let margin = vecmin(masked)
let ok_fall_vdda = 0
if t_okf > 0
  meas tran ok_fall_vdda find v(vdda) at=$&t_okf
end
echo "decay_ok_fall_vdda_v = $&ok_fall_vdda"
echo "decay_monitor_margin_mv = $&margin"

if $failed = 1
  echo "error: a measure did not find its event"
end
.endc
.end
