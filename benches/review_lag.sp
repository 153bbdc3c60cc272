* review_lag : falling threshold at 1 mV/us against 0.1 mV/us

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0
.param v_hi=1.66 v_lo=1.58 t_fall=80u

vvdda  vdda      0 pwl(0 0 10u {vdd})
vvcore vcore_src 0 pwl(0 0 15u 0 25u 1.8 35u 1.8 40u {v_hi} 45u {v_hi} {45u+t_fall} {v_lo})
vvref   vref_src   0 dc 1.0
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

* Each ramp runs first to locate its trip, then again with the trip combed.

* 1 mV/us
tran 10n 130u 0 100n
meas tran fast_located when v(rst_n)=v(half) fall=1 from=45u
set trip_at = "$&fast_located"
alterparam edge1 = $&fast_located
reset
tran 10n 130u 0 100n
let t_trip = -1
meas tran t_trip when v(rst_n)=v(half) fall=1 from=45u
meas tran v_fast find v(vcore) when v(rst_n)=v(half) fall=1 from=45u
if abs(t_trip - ($trip_at)) gt 0.9u
  echo "error: the 1 mV/us trip moved out of its comb"
end
let v_start = v_fast + 0.008
let v_stop  = v_fast - 0.004
alterparam v_hi = $&v_start
alterparam v_lo = $&v_stop
alterparam t_fall = 120u
alterparam edge1 = 1
echo "fall_1mv_v = $&v_fast"
set fast = "$&v_fast"
reset

* 0.1 mV/us
tran 10n 165u 0 100n
meas tran slow_located when v(rst_n)=v(half) fall=1 from=45u
set trip_at = "$&slow_located"
alterparam edge1 = $&slow_located
reset
tran 10n 165u 0 100n
let t_trip = -1
meas tran t_trip when v(rst_n)=v(half) fall=1 from=45u
meas tran v_slow find v(vcore) when v(rst_n)=v(half) fall=1 from=45u
if abs(t_trip - ($trip_at)) gt 0.9u
  echo "error: the 0.1 mV/us trip moved out of its comb"
end
let lag = (v_slow - $fast) * 1000
echo "fall_01mv_v = $&v_slow"
echo "lag_mv = $&lag"
.endc
.end
