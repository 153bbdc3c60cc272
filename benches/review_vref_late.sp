* review_vref_late : VREF rising over 1 ms with the core rail below threshold

.include cells/hacbor_core.spice
.include benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0
.param v_rest=1.19 vdda_run={vdd}

vvdda  vdda      0 pwl(0 0 10u {vdda_run})
vvcore vcore_src 0 pwl(0 0 15u 0 20u {v_rest})
vvref   vref_src   0 pwl(0 0 30u 0 1030u 1.0)
vtest   test_cmd   0 dc 0
vfollow follow_cmd 0 dc 0
vforce  force_cmd  0 dc 0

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
save rst_n tm_rst_n vref vdda xdut.xout.ready xdut.xout.enable

* Each case first locates READY's rise and the end of its blanking at 500 ns
* steps, then runs again with both edges combed. The figures come from the
* second run. A case in which READY never rises has no comb.

* -----------------------------------------------------------------------------
* core rail at 1.19 V
* -----------------------------------------------------------------------------
tran 50n 1060u 0 500n
let ready_up = -1
let enable_up = -1
let ready_gap  = v(xdut.xout.ready) - v(vdda) / 2
let enable_gap = v(xdut.xout.enable) - v(vdda) / 2
meas tran ready_top max ready_gap from=10u to=1060u
if ready_top gt 0
  meas tran ready_up  when ready_gap=0 rise=1 from=10u
  meas tran enable_up when enable_gap=0 rise=1 from=$&ready_up
end
set ready_at  = "$&ready_up"
set enable_at = "$&enable_up"
if ready_up gt 0
  alterparam edge1 = $&ready_up
end
if enable_up gt 0
  alterparam edge2 = $&enable_up
end
reset
tran 50n 1060u 0 500n
let ready_up = -1
let enable_up = -1
let ready_gap  = v(xdut.xout.ready) - v(vdda) / 2
let enable_gap = v(xdut.xout.enable) - v(vdda) / 2
meas tran ready_top max ready_gap from=10u to=1060u
if ready_top gt 0
  meas tran ready_up  when ready_gap=0 rise=1 from=10u
  meas tran enable_up when enable_gap=0 rise=1 from=$&ready_up
end
if (abs(ready_up - ($ready_at)) gt 0.9u) | (abs(enable_up - ($enable_at)) gt 0.9u)
  echo "error: READY or the blanking moved out of its comb"
end
meas tran held max v(rst_n) from=0 to=1060u
meas tran tm_held max v(tm_rst_n) from=25u to=1060u
echo "held_v = $&held"
echo "tm_held_v = $&tm_held"

* -----------------------------------------------------------------------------
* core rail at 1.45 V
* -----------------------------------------------------------------------------
alterparam v_rest = 1.45
alterparam edge1 = 1
alterparam edge2 = 1
reset
tran 50n 1060u 0 500n
let ready_up = -1
let enable_up = -1
let ready_gap  = v(xdut.xout.ready) - v(vdda) / 2
let enable_gap = v(xdut.xout.enable) - v(vdda) / 2
meas tran ready_top max ready_gap from=10u to=1060u
if ready_top gt 0
  meas tran ready_up  when ready_gap=0 rise=1 from=10u
  meas tran enable_up when enable_gap=0 rise=1 from=$&ready_up
end
set ready_at  = "$&ready_up"
set enable_at = "$&enable_up"
if ready_up gt 0
  alterparam edge1 = $&ready_up
end
if enable_up gt 0
  alterparam edge2 = $&enable_up
end
reset
tran 50n 1060u 0 500n
let ready_up = -1
let enable_up = -1
let ready_gap  = v(xdut.xout.ready) - v(vdda) / 2
let enable_gap = v(xdut.xout.enable) - v(vdda) / 2
meas tran ready_top max ready_gap from=10u to=1060u
if ready_top gt 0
  meas tran ready_up  when ready_gap=0 rise=1 from=10u
  meas tran enable_up when enable_gap=0 rise=1 from=$&ready_up
end
if (abs(ready_up - ($ready_at)) gt 0.9u) | (abs(enable_up - ($enable_at)) gt 0.9u)
  echo "error: READY or the blanking moved out of its comb"
end
meas tran held_145 max v(rst_n) from=0 to=1060u
echo "held_145_v = $&held_145"

* -----------------------------------------------------------------------------
* VDDA held below the monitor's trip, core rail up
* -----------------------------------------------------------------------------
alterparam v_rest = 1.8
alterparam vdda_run = 2.6
alterparam edge1 = 1
alterparam edge2 = 1
reset
tran 50n 1060u 0 500n
let ready_up = -1
let enable_up = -1
let ready_gap  = v(xdut.xout.ready) - v(vdda) / 2
let enable_gap = v(xdut.xout.enable) - v(vdda) / 2
meas tran ready_top max ready_gap from=10u to=1060u
if ready_top gt 0
  meas tran ready_up  when ready_gap=0 rise=1 from=10u
  meas tran enable_up when enable_gap=0 rise=1 from=$&ready_up
end
set ready_at  = "$&ready_up"
set enable_at = "$&enable_up"
if ready_up gt 0
  alterparam edge1 = $&ready_up
end
if enable_up gt 0
  alterparam edge2 = $&enable_up
end
reset
tran 50n 1060u 0 500n
let ready_up = -1
let enable_up = -1
let ready_gap  = v(xdut.xout.ready) - v(vdda) / 2
let enable_gap = v(xdut.xout.enable) - v(vdda) / 2
meas tran ready_top max ready_gap from=10u to=1060u
if ready_top gt 0
  meas tran ready_up  when ready_gap=0 rise=1 from=10u
  meas tran enable_up when enable_gap=0 rise=1 from=$&ready_up
end
if (abs(ready_up - ($ready_at)) gt 0.9u) | (abs(enable_up - ($enable_at)) gt 0.9u)
  echo "error: READY or the blanking moved out of its comb"
end
meas tran held_low_vdda max v(rst_n) from=0 to=1060u
echo "held_low_vdda_v = $&held_low_vdda"
.endc
.end
