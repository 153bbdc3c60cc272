* vdda_dip : VDDA dip to 2.4 V with the core rail up and low

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0
.param v_core=1.8
.param v_top={vdd} t_fall=1u v_low=2.4 t_low=20u v_end={vdd}
.param t_dip=60u

* Trapezoidal steps ring on READY's return from the dip, and at ss, -40 C
* and 3.6 V the ringing flipped the forced latch and released RST_N with
* READY. Gear integration does not ring there.
.option method=gear

* -----------------------------------------------------------------------------
* stimulus
* -----------------------------------------------------------------------------

* VDDA up in 10 us and held to t_dip, then down to v_low in t_fall, held
* there for t_low and back to v_end in 1 us
vvdda  vdda      0 pwl(0 0 10u {v_top} {t_dip} {v_top} {t_dip+t_fall} {v_low}
+ {t_dip+t_fall+t_low} {v_low} {t_dip+1u+t_fall+t_low} {v_end})
vvcore vcore_src 0 pwl(0 0 15u 0 25u {v_core})
vvref   vref_src   0 dc 1.0
vtest   test_cmd   0 dc 0
vfollow follow_cmd 0 dc 0
vforce  force_cmd  0 dc 0

.control
set num_threads=1
save rst_n tm_rst_n vdda xdut.xout.ready
set failed = 0

* TM_RST_N points left out after each READY edge
let tm_window = 50n

* -----------------------------------------------------------------------------
* dip, core rail at 1.8 V
* -----------------------------------------------------------------------------
* The dip runs at a 5 ns maximum step, because at 50 ns the hold latch
* can flip falsely when READY returns. READY counts as low below nine tenths
* of VDDA, and at any level while VDDA is below 1.0 V, where the bias cannot
* run. TM_RST_N follows READY through the shifter by a few gate delays, so
* tm_window on either side of each READY edge (at half of VDDA) is left out
* and the delay is printed as a figure of its own, negative where TM_RST_N
* falls first. The sentinel of -10 V drops the other points from the
* maximum. After READY returns, the latch holds TM_RST_N low until it
* releases RST_N.
tran 1n 150u 0 5n
meas tran rst_before min v(rst_n) from=50u to=60u
meas tran rst_dip min v(rst_n) from=60u to=82u
meas tran rst_back min v(rst_n) from=120u to=150u
let ready_gap = v(xdut.xout.ready) - v(vdda) / 2
let ready_fall = -1
let ready_rise = -1
meas tran ready_fall when ready_gap=0 fall=1 from=55u
let ready_from = max(ready_fall, 55u)
meas tran ready_rise when ready_gap=0 rise=1 from=$&ready_from
let edge_fall = (time gt ready_fall - tm_window) & (time lt ready_fall + tm_window)
let edge_rise = (time gt ready_rise - tm_window) & (time lt ready_rise + tm_window)
let edge = edge_fall | edge_rise
let low = ((v(xdut.xout.ready) lt 0.9 * v(vdda)) | (v(vdda) lt 1.0)) & (edge eq 0)
let tm_low = v(tm_rst_n) * low - 10 * (1 - low)
let tm_max = vecmax(tm_low)
if mean(low) = 0
  echo "error: READY never low in the dip at 1.8 V"
  set failed = 1
end
let tm_fall = -1
let tm_from = max(ready_fall - 1u, 55u)
meas tran tm_fall when v(tm_rst_n)=0.9 fall=1 from=$&tm_from
if (ready_fall < 0) | (tm_fall < 0)
  echo "error: READY or TM_RST_N did not fall in the dip at 1.8 V"
  set failed = 1
end
let tm_delay = (tm_fall - ready_fall) * 1e9
echo "dip_18_rst_before_min_v = $&rst_before"
echo "dip_18_rst_dip_min_v = $&rst_dip"
echo "dip_18_rst_back_min_v = $&rst_back"
let rst_gap = v(rst_n) - v(vdda) / 2
let released = -1
let hold_max = -1
meas tran released when rst_gap=0 rise=1 from=$&ready_from
if (ready_rise < 0) | (released < ready_rise + 2 * tm_window)
  echo "error: READY did not return, or RST_N was released with it, in the dip at 1.8 V"
  set failed = 1
else
  let hold_from = ready_rise + tm_window
  let hold_to = released - tm_window
  meas tran hold_max max v(tm_rst_n) from=$&hold_from to=$&hold_to
end
let release_us = (released - ready_rise) * 1e6
echo "dip_18_tm_max_v = $&tm_max"
echo "dip_18_tm_hold_max_v = $&hold_max"
echo "dip_18_release_us = $&release_us"
echo "dip_18_tm_delay_ns = $&tm_delay"

* -----------------------------------------------------------------------------
* dip, core rail at 1.55 V
* -----------------------------------------------------------------------------
* RST_N is read from the end of the VDDA ramp, where reset is asserted, to the
* end of the run.
alterparam v_core = 1.55
reset
tran 1n 150u 0 5n
meas tran rst_max max v(rst_n) from=10u to=150u
let ready_gap = v(xdut.xout.ready) - v(vdda) / 2
let ready_fall = -1
let ready_rise = -1
meas tran ready_fall when ready_gap=0 fall=1 from=55u
let ready_from = max(ready_fall, 55u)
meas tran ready_rise when ready_gap=0 rise=1 from=$&ready_from
let edge_fall = (time gt ready_fall - tm_window) & (time lt ready_fall + tm_window)
let edge_rise = (time gt ready_rise - tm_window) & (time lt ready_rise + tm_window)
let edge = edge_fall | edge_rise
let low = ((v(xdut.xout.ready) lt 0.9 * v(vdda)) | (v(vdda) lt 1.0)) & (edge eq 0)
let tm_low = v(tm_rst_n) * low - 10 * (1 - low)
let tm_max = vecmax(tm_low)
if mean(low) = 0
  echo "error: READY never low in the dip at 1.55 V"
  set failed = 1
end
echo "dip_155_rst_max_v = $&rst_max"
echo "dip_155_tm_max_v = $&tm_max"

if $failed = 1
  echo "error: a measure did not find its event"
end
.endc
.end
