* review_vref_ok : VREF level at which a released core rail lets RST_N go
* VREF rises at 1 mV/us. The 3 us blanking and the lag of the VREF_OK
* comparator put the reading about 13 mV above the static trip at tt.

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0

vvdda  vdda      0 pwl(0 0 10u {vdd})
vvcore vcore_src 0 pwl(0 0 15u 0 25u 1.8)
vvref   vref_src   0 pwl(0 0 30u 0 1030u 1.0)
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
save rst_n vref half vdda xdut.xout.ready xdut.xout.enable

* locate READY's rise and the end of its blanking
tran 50n 1040u 0 200n
let ready_up = -1
let enable_up = -1
let ready_gap  = v(xdut.xout.ready) - v(vdda) / 2
let enable_gap = v(xdut.xout.enable) - v(vdda) / 2
meas tran ready_up  when ready_gap=0 rise=1 from=10u
meas tran enable_up when enable_gap=0 rise=1 from=$&ready_up
set ready_at  = "$&ready_up"
set enable_at = "$&enable_up"
alterparam edge1 = $&ready_up
alterparam edge2 = $&enable_up
reset

* release with both edges combed
tran 50n 1040u 0 200n
let ready_up = -1
let enable_up = -1
let ready_gap  = v(xdut.xout.ready) - v(vdda) / 2
let enable_gap = v(xdut.xout.enable) - v(vdda) / 2
meas tran ready_up  when ready_gap=0 rise=1 from=10u
meas tran enable_up when enable_gap=0 rise=1 from=$&ready_up
meas tran vref_release find v(vref) when v(rst_n)=v(half) rise=1
if (abs(ready_up - ($ready_at)) gt 0.9u) | (abs(enable_up - ($enable_at)) gt 0.9u)
  echo "error: READY or the blanking moved out of its comb"
end
echo "vref_release_v = $&vref_release"
.endc
.end
