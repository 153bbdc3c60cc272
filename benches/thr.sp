* thr : falling threshold at trim code 1000b
* A coarse ramp finds the trip, then a 0.1 mV/us ramp crosses it again so the
* bench lag stays under 1 mV. The fine ramp runs twice, the second time with
* its trip combed.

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

* breakpoint comb
* A pulse of equal levels puts a breakpoint every comb seconds for the window
* that starts 1 us before its edge, and none elsewhere. An edge at 1 s lies
* beyond the run.
.param comb=5n window=2u edge1=1
vcomb1 comb1 0 pulse(0 0 {edge1-1u} {comb} {comb} {comb} {4*comb} {window/(4*comb)})
rcomb1 comb1 0 1meg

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

* fine, 0.1 mV/us, first to locate the trip
tran 10n 165u 0 100n
meas tran t_located when v(rst_n)=v(half) fall=1 from=45u
set trip_at = "$&t_located"
alterparam edge1 = $&t_located
reset

* fine again, the trip combed
tran 10n 165u 0 100n
let t_trip = -1
meas tran t_trip when v(rst_n)=v(half) fall=1 from=45u
meas tran v_fine find v(vcore) when v(rst_n)=v(half) fall=1 from=45u
if abs(t_trip - ($trip_at)) gt 0.9u
  echo "error: the trip moved out of its comb"
end
echo "fall_v = $&v_fine"
.endc
.end
