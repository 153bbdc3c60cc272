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

.control
set num_threads=1
save rst_n tm_rst_n vcore vdda half xdut.bias_ok

* VDDA ramp of 10 us
tran 5n 200u 0 50n
meas tran t_ok when v(xdut.bias_ok)=1.0 rise=1
meas tran tm_before max v(tm_rst_n) from=0 to=$&t_ok
meas tran tm_ready min v(tm_rst_n) from=85u to=90u
meas tran rst_ready min v(rst_n) from=85u to=90u
meas tran t_assert when v(rst_n)=v(half) fall=1 from=100u
meas tran tm_drop max v(tm_rst_n) from=136u to=151u
meas tran rst_back min v(rst_n) from=190u to=200u
let delay = (t_assert - 100u) * 1e6
let ok_us = t_ok * 1e6
echo "ready_us = $&ok_us"
echo "tm_before_max_v = $&tm_before"
echo "tm_ready_min_v = $&tm_ready"
echo "rst_ready_min_v = $&rst_ready"
echo "step_delay_us = $&delay"
echo "tm_drop_max_v = $&tm_drop"
echo "rst_back_min_v = $&rst_back"

* VDDA ramp of 1 ms
alterparam t_vdda = 1m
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
