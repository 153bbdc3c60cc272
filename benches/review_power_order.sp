* review_power_order : core rail first, VDDA late, then dropped for 20 us

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0
.param t_vdda=10u

* VCORE up at 10 us, VDDA from 20 us, step test at 90 us after VDDA is up,
* VDDA drop at 20 us after the ramp end + 100 us
vvdda  vdda      0 pwl(0 0 20u 0 {20u+t_vdda} {vdd} {120u+t_vdda} {vdd} {121u+t_vdda} 0
+ {141u+t_vdda} 0 {151u+t_vdda} {vdd})
vvcore vcore_src 0 pwl(0 0 10u {vcore} {80u+t_vdda} {vcore} {82u+t_vdda} 1.70 {90u+t_vdda} 1.70
+ {90.01u+t_vdda} 1.55 {95u+t_vdda} 1.55 {96u+t_vdda} {vcore})
vvref   vref_src   0 dc 1.0
vtest   test_cmd   0 dc 0
vfollow follow_cmd 0 dc 0
vforce  force_cmd  0 dc 0
vhalf   half       0 dc {vdd/2}

* breakpoint combs
* Each pulse of equal levels puts a breakpoint every comb seconds for the
* window that starts 1 us before its edge, and none elsewhere. Edges at 1 s
* lie beyond the run.
.param comb=5n window=2u edge1=1 edge2=1 edge3=1 edge4=1 edge5=1 edge6=1
vcomb1 comb1 0 pulse(0 0 {edge1-1u} {comb} {comb} {comb} {4*comb} {window/(4*comb)})
vcomb2 comb2 0 pulse(0 0 {edge2-1u} {comb} {comb} {comb} {4*comb} {window/(4*comb)})
vcomb3 comb3 0 pulse(0 0 {edge3-1u} {comb} {comb} {comb} {4*comb} {window/(4*comb)})
vcomb4 comb4 0 pulse(0 0 {edge4-1u} {comb} {comb} {comb} {4*comb} {window/(4*comb)})
vcomb5 comb5 0 pulse(0 0 {edge5-1u} {comb} {comb} {comb} {4*comb} {window/(4*comb)})
vcomb6 comb6 0 pulse(0 0 {edge6-1u} {comb} {comb} {comb} {4*comb} {window/(4*comb)})
rcomb1 comb1 0 1meg
rcomb2 comb2 0 1meg
rcomb3 comb3 0 1meg
rcomb4 comb4 0 1meg
rcomb5 comb5 0 1meg
rcomb6 comb6 0 1meg

.control
set num_threads=1
save rst_n tm_rst_n vcore vdda half xdut.bias_ok xdut.xout.ready xdut.xout.enable

* VDDA ramp of 10 us, first at 50 ns steps to locate READY's rises and the
* ends of their blanking. READY's return is looked for once VDDA is back
* above 1.2 V, because both sit near 0 V while VDDA is off.
tran 5n 200u 0 50n
let edges = vector(4) - 1
let ready_gap  = v(xdut.xout.ready) - v(vdda) / 2
let enable_gap = v(xdut.xout.enable) - v(vdda) / 2
meas tran ready_up   when ready_gap=0 rise=1 from=20u
meas tran enable_up  when enable_gap=0 rise=1 from=$&ready_up
meas tran ready_back when ready_gap=0 rise=1 from=155u
meas tran enable_back when enable_gap=0 rise=1 from=$&ready_back
let edges[0] = ready_up
let edges[1] = enable_up
let edges[2] = ready_back
let edges[3] = enable_back
set located = ( $&edges )
alterparam edge1 = $&ready_up
alterparam edge2 = $&enable_up
alterparam edge3 = $&ready_back
alterparam edge4 = $&enable_back
alterparam edge5 = 100.5u
alterparam edge6 = 130.5u
reset

* the same with those edges, the step at 100 us and the VDDA drop at 130 us
* combed
tran 5n 200u 0 50n
let ready_gap  = v(xdut.xout.ready) - v(vdda) / 2
let enable_gap = v(xdut.xout.enable) - v(vdda) / 2
let edges = vector(4) - 1
meas tran ready_up   when ready_gap=0 rise=1 from=20u
meas tran enable_up  when enable_gap=0 rise=1 from=$&ready_up
meas tran ready_back when ready_gap=0 rise=1 from=155u
meas tran enable_back when enable_gap=0 rise=1 from=$&ready_back
let edges[0] = ready_up
let edges[1] = enable_up
let edges[2] = ready_back
let edges[3] = enable_back
let first = vector(4)
let index = 0
foreach edge $located
  let first[index] = $edge
  let index = index + 1
end
if vecmax(abs(edges - first)) gt 0.9u
  echo "error: READY or a blanking moved out of its comb"
end
meas tran t_ok when v(xdut.bias_ok)=1.0 rise=1
meas tran tm_before max v(tm_rst_n) from=0 to=$&t_ok
meas tran tm_ready min v(tm_rst_n) from=85u to=90u
meas tran rst_ready min v(rst_n) from=85u to=90u
meas tran t_assert when v(rst_n)=v(half) fall=1 from=100u
meas tran tm_drop max v(tm_rst_n) from=136u to=151u
meas tran rst_back min v(rst_n) from=190u to=200u
let delay = (t_assert - 100u) * 1e6
if t_assert gt 101.5u
  echo "error: RST_N fell after the comb of the step"
end
let ok_us = t_ok * 1e6
echo "ready_us = $&ok_us"
echo "tm_before_max_v = $&tm_before"
echo "tm_ready_min_v = $&tm_ready"
echo "rst_ready_min_v = $&rst_ready"
echo "step_delay_us = $&delay"
echo "tm_drop_max_v = $&tm_drop"
echo "rst_back_min_v = $&rst_back"

* VDDA ramp of 1 ms
* Its figures end at BIAS_OK, before READY can rise, so this run has no comb.
alterparam t_vdda = 1m
alterparam edge1 = 1
alterparam edge2 = 1
alterparam edge3 = 1
alterparam edge4 = 1
alterparam edge5 = 1
alterparam edge6 = 1
reset
tran 50n 1060u 0 500n
meas tran t_ok_slow when v(xdut.bias_ok)=1.0 rise=1
meas tran tm_slow max v(tm_rst_n) from=0 to=$&t_ok_slow
meas tran rst_slow max v(rst_n) from=0 to=$&t_ok_slow
let ok_slow_us = t_ok_slow * 1e6
echo "slow_ready_us = $&ok_slow_us"
echo "slow_tm_before_max_v = $&tm_slow"
echo "slow_rst_before_max_v = $&rst_slow"
.endc
.end
