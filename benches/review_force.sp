* review_force : forced trip inside the hysteresis band with TEST low

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0

vvdda  vdda      0 pwl(0 0 10u {vdd})
vvcore vcore_src 0 pwl(0 0 15u 0 25u 1.8 35u 1.8 40u 1.64)
vvref   vref_src   0 dc 1.0
vtest   test_cmd   0 dc 0
vfollow follow_cmd 0 dc 0
vforce  force_cmd  0 pwl(0 0 50u 0 50.01u 1 55u 1 55.01u 0)
vhalf   half       0 dc {vdd/2}

.control
set num_threads=1
save rst_n half

* The hold latch sees READY's rise and the FORCE edges, so the step is
* held to 5 ns over the whole run.
tran 5n 65u 0 5n
meas tran before min v(rst_n) from=45u to=50u
meas tran forced max v(rst_n) from=50.5u to=55u
meas tran t_back when v(rst_n)=v(half) rise=1 from=55u
meas tran after min v(rst_n) from=58u to=65u
let recover = (t_back - 55u) * 1e6
echo "before_min_v = $&before"
echo "forced_max_v = $&forced"
echo "recover_us = $&recover"
echo "after_min_v = $&after"
.endc
.end
