* vdda_decay : VDDA decay from 3.3 V to 0 with the core rail up and low

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0
.param v_core=1.55

* Gear integration, as in vdda_dip
.option method=gear

* -----------------------------------------------------------------------------
* stimulus
* -----------------------------------------------------------------------------

* VDDA up in 10 us, held to 60 us, then down to 0 V in 1 ms
vvdda  vdda      0 pwl(0 0 10u 3.3 60u 3.3 1060u 0)
vvcore vcore_src 0 pwl(0 0 15u 0 25u {v_core})
vvref   vref_src   0 dc 1.0
vtest   test_cmd   0 dc 0
vfollow follow_cmd 0 dc 0
vforce  force_cmd  0 dc 0

* breakpoint combs
* Each pulse of equal levels puts a breakpoint every comb seconds for the
* window that starts 1 us before its edge, and none elsewhere. Edges at 1 s
* lie beyond the run.
.param comb=5n window=2u edge1=1 edge2=1 edge3=1
vcomb1 comb1 0 pulse(0 0 {edge1-1u} {comb} {comb} {comb} {4*comb} {window/(4*comb)})
vcomb2 comb2 0 pulse(0 0 {edge2-1u} {comb} {comb} {comb} {4*comb} {window/(4*comb)})
vcomb3 comb3 0 pulse(0 0 {edge3-1u} {comb} {comb} {comb} {4*comb} {window/(4*comb)})
rcomb1 comb1 0 1meg
rcomb2 comb2 0 1meg
rcomb3 comb3 0 1meg

.control
set num_threads=1
save rst_n tm_rst_n vdda xdut.xout.ready xdut.xout.enable
set failed = 0

* TM_RST_N points left out around READY's fall, as in vdda_dip
let tm_window = 50n

* -----------------------------------------------------------------------------
* latch edges
* -----------------------------------------------------------------------------
* READY and the blanking run on VDDA alone, so one short run at 200 ns steps
* locates READY's rise, the end of its blanking and READY's fall for both
* decays, which then run with those edges combed. READY falls by 250 us.
* Away from the combs the decays take steps of up to 200 ns, which keeps a
* run under 4 CPU minutes.
tran 10n 260u 0 200n
let ready_up = -1
let enable_up = -1
let ready_down = -1
let ready_gap  = v(xdut.xout.ready) - v(vdda) / 2
let enable_gap = v(xdut.xout.enable) - v(vdda) / 2
meas tran ready_up   when ready_gap=0 rise=1 from=5u
meas tran enable_up  when enable_gap=0 rise=1 from=$&ready_up
meas tran ready_down when ready_gap=0 fall=1 from=55u
if (ready_up lt 0) | (enable_up lt 0) | (ready_down lt 0)
  echo "error: READY's edges were not found"
  set failed = 1
end
set ready_at  = "$&ready_up"
set enable_at = "$&enable_up"
set fall_at   = "$&ready_down"
alterparam edge1 = $&ready_up
alterparam edge2 = $&enable_up
alterparam edge3 = $&ready_down
reset

* -----------------------------------------------------------------------------
* decay, core rail at 1.55 V
* -----------------------------------------------------------------------------
tran 10n 1100u 0 200n
let ready_up = -1
let enable_up = -1
let ready_gap  = v(xdut.xout.ready) - v(vdda) / 2
let enable_gap = v(xdut.xout.enable) - v(vdda) / 2
meas tran ready_up  when ready_gap=0 rise=1 from=5u
meas tran enable_up when enable_gap=0 rise=1 from=$&ready_up
if (abs(ready_up - ($ready_at)) gt 0.9u) | (abs(enable_up - ($enable_at)) gt 0.9u)
  echo "error: READY's rise or its blanking moved out of its comb at 1.55 V"
end
meas tran rst_max max v(rst_n) from=10u to=1100u
let ready_gap = v(xdut.xout.ready) - v(vdda) / 2
let ready_fall = -1
meas tran ready_fall when ready_gap=0 fall=1 from=55u
if abs(ready_fall - ($fall_at)) gt 0.9u
  echo "error: READY's fall moved out of its comb"
end
let edge = (time gt ready_fall - tm_window) & (time lt ready_fall + tm_window)
let low = ((v(xdut.xout.ready) lt 0.9 * v(vdda)) | (v(vdda) lt 1.0)) & (edge eq 0)
let tm_low = v(tm_rst_n) * low - 10 * (1 - low)
let tm_max = vecmax(tm_low)
if mean(low) = 0
  echo "error: READY never low in the decay at 1.55 V"
  set failed = 1
end
echo "decay_155_rst_max_v = $&rst_max"
echo "decay_155_tm_max_v = $&tm_max"

* -----------------------------------------------------------------------------
* decay, core rail at 1.8 V
* -----------------------------------------------------------------------------
* The VDDA level at assertion is where RST_N falls below half of VDDA. Its
* sentinel of -1 V stays if the crossing is not found.
* With the core rail at 1.8 V the latch is cleared from 25 us, and TM_RST_N
* counts only while READY is low, so READY's rise needs no comb here.
alterparam v_core = 1.8
alterparam edge1 = 1
alterparam edge2 = 1
reset
tran 10n 1100u 0 200n
meas tran rst_before min v(rst_n) from=50u to=60u
let gap = v(rst_n) - v(vdda) / 2
let assert_vdda = -1
meas tran assert_vdda find v(vdda) when gap=0 fall=1 from=60u to=1040u
if assert_vdda < 0
  echo "error: RST_N not asserted in the decay at 1.8 V"
  set failed = 1
end
let ready_gap = v(xdut.xout.ready) - v(vdda) / 2
let ready_fall = -1
meas tran ready_fall when ready_gap=0 fall=1 from=55u
if abs(ready_fall - ($fall_at)) gt 0.9u
  echo "error: READY's fall moved out of its comb"
end
let edge = (time gt ready_fall - tm_window) & (time lt ready_fall + tm_window)
let low = ((v(xdut.xout.ready) lt 0.9 * v(vdda)) | (v(vdda) lt 1.0)) & (edge eq 0)
let tm_low = v(tm_rst_n) * low - 10 * (1 - low)
let tm_max = vecmax(tm_low)
if mean(low) = 0
  echo "error: READY never low in the decay at 1.8 V"
  set failed = 1
end
let tm_fall = -1
let tm_from = max(ready_fall - 1u, 55u)
meas tran tm_fall when v(tm_rst_n)=0.9 fall=1 from=$&tm_from
if (ready_fall < 0) | (tm_fall < 0)
  echo "error: READY or TM_RST_N did not fall in the decay at 1.8 V"
  set failed = 1
end
let tm_delay = (tm_fall - ready_fall) * 1e9
echo "decay_18_rst_before_min_v = $&rst_before"
echo "decay_18_assert_vdda_v = $&assert_vdda"
echo "decay_18_tm_max_v = $&tm_max"
echo "decay_18_tm_delay_ns = $&tm_delay"

if $failed = 1
  echo "error: a measure did not find its event"
end
.endc
.end
