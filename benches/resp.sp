* resp : reset assertion after a 1.70 to 1.55 V core-rail step

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0

* power-up, settle at 1.70 V, step down with a 10 ns edge at 50 us
vvdda  vdda      0 pwl(0 0 10u {vdd})
vvcore vcore_src 0 pwl(0 0 15u 0 25u 1.8 35u 1.8 40u 1.70 50u 1.70 50.01u 1.55)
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
tran 1n 55u 0 5n
meas tran held_hi min v(rst_n) from=45u to=50u
meas tran t_assert when v(rst_n)=v(half) fall=1 from=50u
meas tran stage1_low min v(xdut.xamp.stage1) from=45u to=55u
meas tran stage1_high max v(xdut.xamp.stage1) from=45u to=55u
let delay = (t_assert - 50u) * 1e6
let swing = stage1_high - stage1_low
echo "stage1_swing_v = $&swing"
echo "released_v = $&held_hi"
echo "delay_us = $&delay"
.endc
.end
