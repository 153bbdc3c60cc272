* thr : falling threshold at trim code 1000b
* A coarse ramp finds the trip, then a 0.1 mV/us ramp crosses it again so the
* bench lag stays under 1 mV.

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0
.param v_hi=1.70 v_lo=1.50 t_fall=40u

* power-up, then the falling ramp
vvdda  vdda      0 pwl(0 0 10u {vdd})
vvcore vcore_src 0 pwl(0 0 15u 0 25u 1.8 35u 1.8 40u {v_hi} 45u {v_hi} {45u+t_fall} {v_lo})
vvref  vref_src  0 dc 1.0
vtest   test_cmd   0 dc 0
vfollow follow_cmd 0 dc 0
vforce  force_cmd  0 dc 0
vhalf   half       0 dc {vdd/2}

.control
set num_threads=1
save rst_n vcore half

* coarse, 5 mV/us
tran 10n 85u 0 100n
meas tran v_coarse find v(vcore) when v(rst_n)=v(half) fall=1 from=45u
echo "coarse_v = $&v_coarse"
let v_start = v_coarse + 0.008
let v_stop  = v_coarse - 0.004
alterparam v_hi = $&v_start
alterparam v_lo = $&v_stop
alterparam t_fall = 120u
reset

* fine, 0.1 mV/us
tran 10n 165u 0 100n
meas tran v_fine find v(vcore) when v(rst_n)=v(half) fall=1 from=45u
echo "fall_v = $&v_fine"
.endc
.end
