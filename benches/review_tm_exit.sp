* review_tm_exit : leave the follower with the clock stopped, then brown out

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0

* test mode 40 to 60 us at 1.8 V, both controls fall together at 60 us,
* step 1.70 to 1.55 V at 75 us
vvdda  vdda      0 pwl(0 0 10u {vdd})
vvcore vcore_src 0 pwl(0 0 15u 0 25u 1.8 70u 1.8 72u 1.70 75u 1.70 75.01u 1.55)
vvref   vref_src   0 dc 1.0
vtest   test_cmd   0 pwl(0 0 40u 0 40.01u 1 60u 1 60.01u 0)
vfollow follow_cmd 0 pwl(0 0 42u 0 42.01u 1 60u 1 60.01u 0)
vforce  force_cmd  0 dc 0
vhalf   half       0 dc {vdd/2}

.control
set num_threads=1
save rst_n vcore half pad

* The hold latch sees READY's rise, the TEST and FOLLOW edges and the step, so the step is
* held to 5 ns over the whole run.
tran 5n 80u 0 5n
meas tran pad_v avg v(pad) from=55u to=60u
meas tran exit_min min v(rst_n) from=35u to=72u
meas tran t_assert when v(rst_n)=v(half) fall=1 from=75u
let delay = (t_assert - 75u) * 1e6
echo "follower_pad_v = $&pad_v"
echo "exit_rst_min_v = $&exit_min"
echo "step_delay_us = $&delay"
.endc
.end
