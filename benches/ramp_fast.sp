* ramp_fast : core rail from 0 to 1.8 V in 10 us with VDDA up

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0

vvdda  vdda      0 pwl(0 0 10u {vdd})
vvcore vcore_src 0 pwl(0 0 20u 0 30u 1.8)
vvref   vref_src   0 dc 1.0
vtest   test_cmd   0 dc 0
vfollow follow_cmd 0 dc 0
vforce  force_cmd  0 dc 0
vhalf   half       0 dc {vdd/2}

.control
set num_threads=1
* Trapezoidal steps of 10 ns left RST_N alternating 0.2 V about VDDA after
* release. Gear integration does not ring there.
option method=gear
save rst_n vcore half

* The hold latch can flip between two long steps as READY rises, so the step
* is held to 5 ns over the whole ramp.
tran 2n 45u 0 5n
meas tran t_15 when v(vcore)=1.5 rise=1
meas tran held max v(rst_n) from=0 to=$&t_15
meas tran t_release when v(rst_n)=v(half) rise=1 from=20u
meas tran release find v(vcore) when v(rst_n)=v(half) rise=1 from=20u
let release_us = (t_release - 20u) * 1e6
echo "held_v = $&held"
echo "release_us = $&release_us"
echo "release_v = $&release"

* curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ramp_fast_curves.txt v(vcore) v(rst_n)
.endc
.end
