* hyst : falling and rising thresholds at trim code 1000b
* One coarse pass down and up finds both trips, then a second pass crosses
* each at 0.1 mV/us.

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0
.param f_hi=1.70 f_lo=1.50 t_f=40u r_lo=1.55 r_hi=1.75 t_r=40u

* power-up, falling ramp, rising ramp
vvdda  vdda      0 pwl(0 0 10u {vdd})
vvcore vcore_src 0 pwl(0 0 15u 0 25u 1.8 35u 1.8 40u {f_hi} 45u {f_hi} {45u+t_f} {f_lo}
+ {50u+t_f} {f_lo} {55u+t_f} {r_lo} {60u+t_f} {r_lo} {60u+t_f+t_r} {r_hi})
vvref   vref_src   0 dc 1.0
vtest   test_cmd   0 dc 0
vfollow follow_cmd 0 dc 0
vforce  force_cmd  0 dc 0
vhalf   half       0 dc {vdd/2}

.control
set num_threads=1
save rst_n vcore half

* coarse, 5 mV/us
tran 10n 145u 0 100n
meas tran fall_coarse find v(vcore) when v(rst_n)=v(half) fall=1 from=45u
meas tran rise_coarse find v(vcore) when v(rst_n)=v(half) rise=1 from=45u
echo "fall_coarse_v = $&fall_coarse"
echo "rise_coarse_v = $&rise_coarse"
let a = fall_coarse + 0.008
let b = fall_coarse - 0.004
let c = rise_coarse - 0.008
let d = rise_coarse + 0.004
alterparam f_hi = $&a
alterparam f_lo = $&b
alterparam r_lo = $&c
alterparam r_hi = $&d
alterparam t_f = 120u
alterparam t_r = 120u
reset

* fine, 0.1 mV/us
tran 10n 305u 0 100n
meas tran fall_fine find v(vcore) when v(rst_n)=v(half) fall=1 from=45u
meas tran rise_fine find v(vcore) when v(rst_n)=v(half) rise=1 from=45u
let hyst = (rise_fine - fall_fine) * 1000
echo "fall_v = $&fall_fine"
echo "rise_v = $&rise_fine"
echo "hyst_mv = $&hyst"
.endc
.end
