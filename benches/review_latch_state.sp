* review_latch_state : VDDA power-up with the hold latch preset either way
* The run starts with uic at VDDA = 1.2 V, where the logic already switches,
* so each preset state is real before READY can force the tripped state.

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0
.param q_start=0 qb_start=1.2 v_rest=1.5

vvdda  vdda      0 pwl(0 1.2 10u {vdd})
vvcore vcore_src 0 dc {v_rest}
vvref   vref_src   0 dc 1.0
vtest   test_cmd   0 dc 0
vfollow follow_cmd 0 dc 0
vforce  force_cmd  0 dc 0
vhalf   half       0 dc {vdd/2}
.ic v(xdut.xout.q)={q_start} v(xdut.xout.q_b)={qb_start}

.control
set num_threads=1
save rst_n half xdut.bias_ok xdut.xout.q

* The hold latch sees READY's rise from its preset state, so every run
* holds the step to 5 ns.

* core rail at 1.5 V, latch preset released
tran 5n 40u 0 5n uic
meas tran held_released max v(rst_n) from=0 to=40u
echo "preset_released_held_v = $&held_released"

* core rail at 1.5 V, latch preset tripped
alterparam q_start = 1.2
alterparam qb_start = 0
reset
tran 5n 40u 0 5n uic
meas tran held_tripped max v(rst_n) from=0 to=40u
echo "preset_tripped_held_v = $&held_tripped"

* core rail at 1.8 V, latch preset released: release waits for the blanking
alterparam q_start = 0
alterparam qb_start = 1.2
alterparam v_rest = 1.8
reset
tran 5n 40u 0 5n uic
meas tran t_ready when v(xdut.bias_ok)=v(half) rise=1
meas tran t_release when v(rst_n)=v(half) rise=1
let wait = (t_release - t_ready) * 1e6
echo "release_after_ready_us = $&wait"
.endc
.end
