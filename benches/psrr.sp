* psrr : falling-threshold shift under 300 mV pp at 1 MHz on VDDA

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0
.param v_hi=1.70 v_lo=1.50 t_fall=40u rip_amp=0

* power-up, ripple on VDDA from 35 us, falling ramp
vvdda  vdda_dc   0 pwl(0 0 10u {vdd})
vrip   vdda      vdda_dc sin(0 {rip_amp} 1meg 35u)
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

* coarse, 5 mV/us, quiet supply
tran 10n 85u 0 100n
meas tran v_coarse find v(vcore) when v(rst_n)=v(half) fall=1 from=45u
let v_start = v_coarse + 0.008
let v_stop  = v_coarse - 0.008
alterparam v_hi = $&v_start
alterparam v_lo = $&v_stop
alterparam t_fall = 160u
reset

* Each fine ramp runs first to locate its trip, then again with the trip
* combed.

* fine, quiet supply
tran 10n 205u 0 50n
meas tran quiet_located when v(rst_n)=v(half) fall=1 from=45u
set trip_at = "$&quiet_located"
alterparam edge1 = $&quiet_located
reset
tran 10n 205u 0 50n
let t_trip = -1
meas tran t_trip when v(rst_n)=v(half) fall=1 from=45u
meas tran v_quiet find v(vcore) when v(rst_n)=v(half) fall=1 from=45u
if abs(t_trip - ($trip_at)) gt 0.9u
  echo "error: the quiet trip moved out of its comb"
end
echo "quiet_v = $&v_quiet"
set quiet = "$&v_quiet"
alterparam rip_amp = 0.15
alterparam edge1 = 1
reset

* fine, 300 mV pp on VDDA
tran 10n 205u 0 20n
meas tran ripple_located when v(rst_n)=v(half) fall=1 from=45u
set trip_at = "$&ripple_located"
alterparam edge1 = $&ripple_located
reset
tran 10n 205u 0 20n
let t_trip = -1
meas tran t_trip when v(rst_n)=v(half) fall=1 from=45u
meas tran v_ripple find v(vcore) when v(rst_n)=v(half) fall=1 from=45u
if abs(t_trip - ($trip_at)) gt 0.9u
  echo "error: the trip under ripple moved out of its comb"
end
let shift = (v_ripple - $quiet) * 1000
echo "ripple_v = $&v_ripple"
echo "shift_mv = $&shift"
.endc
.end
