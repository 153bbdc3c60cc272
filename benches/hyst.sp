* hyst : falling and rising thresholds at trim code 1000b
* One coarse pass down and up finds both trips, then a second pass crosses
* each at 0.1 mV/us. The second pass runs twice, the second time with both
* trips combed.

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

* breakpoint combs
* Each pulse of equal levels puts a breakpoint every comb seconds for the
* window that starts 1 us before its edge, and none elsewhere. Edges at 1 s
* lie beyond the run.
.param comb=5n window=2u edge1=1 edge2=1
vcomb1 comb1 0 pulse(0 0 {edge1-1u} {comb} {comb} {comb} {4*comb} {window/(4*comb)})
vcomb2 comb2 0 pulse(0 0 {edge2-1u} {comb} {comb} {comb} {4*comb} {window/(4*comb)})
rcomb1 comb1 0 1meg
rcomb2 comb2 0 1meg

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

* fine, 0.1 mV/us, first to locate the trips
tran 10n 305u 0 100n
meas tran fall_located when v(rst_n)=v(half) fall=1 from=45u
meas tran rise_located when v(rst_n)=v(half) rise=1 from=45u
set fall_at = "$&fall_located"
set rise_at = "$&rise_located"
alterparam edge1 = $&fall_located
alterparam edge2 = $&rise_located
reset

* fine again, both trips combed
tran 10n 305u 0 100n
let t_fall = -1
let t_rise = -1
meas tran t_fall when v(rst_n)=v(half) fall=1 from=45u
meas tran t_rise when v(rst_n)=v(half) rise=1 from=45u
meas tran fall_fine find v(vcore) when v(rst_n)=v(half) fall=1 from=45u
meas tran rise_fine find v(vcore) when v(rst_n)=v(half) rise=1 from=45u
if (abs(t_fall - ($fall_at)) gt 0.9u) | (abs(t_rise - ($rise_at)) gt 0.9u)
  echo "error: a trip moved out of its comb"
end
let hyst = (rise_fine - fall_fine) * 1000
echo "fall_v = $&fall_fine"
echo "rise_v = $&rise_fine"
echo "hyst_mv = $&hyst"
.endc
.end
