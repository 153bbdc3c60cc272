* resp : reset assertion after a 1.70 to 1.55 V core-rail step

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0
.param t_core=0
.csparam t_core={t_core}

* power-up, settle at 1.70 V, step down with a 10 ns edge at 50 us plus
* t_core, the core rail's delay
vvdda  vdda      0 pwl(0 0 10u {vdd})
vvcore vcore_src 0 pwl(0 0 {15u+t_core} 0 {25u+t_core} 1.8 {35u+t_core} 1.8 {40u+t_core} 1.70
+ {50u+t_core} 1.70 {50.01u+t_core} 1.55)
vvref   vref_src   0 dc 1.0
vtest   test_cmd   0 dc 0
vfollow follow_cmd 0 dc 0
vforce  force_cmd  0 dc 0
vhalf   half       0 dc {vdd/2}

.control
set num_threads=1
save rst_n vcore half xdut.xamp.stage1

* The hold latch sees READY rise and the trip, and can flip between two long
* steps, so the step is held to 5 ns over the whole run.
let t_settled = 45u + t_core
let t_step = 50u + t_core
let t_stop = 55u + t_core
tran 1n $&t_stop 0 5n
meas tran held_hi min v(rst_n) from=$&t_settled to=$&t_step
meas tran t_assert when v(rst_n)=v(half) fall=1 from=$&t_step
meas tran stage1_low min v(xdut.xamp.stage1) from=$&t_settled to=$&t_stop
meas tran stage1_high max v(xdut.xamp.stage1) from=$&t_settled to=$&t_stop
let delay = (t_assert - t_step) * 1e6
let swing = stage1_high - stage1_low
echo "stage1_swing_v = $&swing"
echo "released_v = $&held_hi"
echo "delay_us = $&delay"
.endc
.end
